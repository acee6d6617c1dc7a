read_power: continuous reads at 100 MHz, every line switching
.include ../cells/bagel_store.spice

vdd vdd 0 {vdd}
vvwl vwl 0 {vwl}
vbench vbench 0 {vdd}
vclk clk_source 0 pwl(0.000n {vdd*0} 9.950n {vdd*0} 10.050n {vdd*1} 14.950n {vdd*1} 15.050n {vdd*0} 19.950n {vdd*0} 20.050n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0} 29.950n {vdd*0} 30.050n {vdd*1} 34.950n {vdd*1} 35.050n {vdd*0} 39.950n {vdd*0} 40.050n {vdd*1} 44.950n {vdd*1} 45.050n {vdd*0} 49.950n {vdd*0} 50.050n {vdd*1} 54.950n {vdd*1} 55.050n {vdd*0} 59.950n {vdd*0} 60.050n {vdd*1} 64.950n {vdd*1} 65.050n {vdd*0} 69.950n {vdd*0} 70.050n {vdd*1} 74.950n {vdd*1} 75.050n {vdd*0} 79.950n {vdd*0} 80.050n {vdd*1} 84.950n {vdd*1} 85.050n {vdd*0} 89.950n {vdd*0} 90.050n {vdd*1} 94.950n {vdd*1} 95.050n {vdd*0} 99.950n {vdd*0} 100.050n {vdd*1} 104.950n {vdd*1} 105.050n {vdd*0} 109.950n {vdd*0} 110.050n {vdd*1} 114.950n {vdd*1} 115.050n {vdd*0} 119.950n {vdd*0} 120.050n {vdd*1} 124.950n {vdd*1} 125.050n {vdd*0} 129.950n {vdd*0} 130.050n {vdd*1} 134.950n {vdd*1} 135.050n {vdd*0} 139.950n {vdd*0} 140.050n {vdd*1} 144.950n {vdd*1} 145.050n {vdd*0} 149.950n {vdd*0} 150.050n {vdd*1} 154.950n {vdd*1} 155.050n {vdd*0} 159.950n {vdd*0} 160.050n {vdd*1} 164.950n {vdd*1} 165.050n {vdd*0} 169.950n {vdd*0} 170.050n {vdd*1} 174.950n {vdd*1} 175.050n {vdd*0} 179.950n {vdd*0} 180.050n {vdd*1} 184.950n {vdd*1} 185.050n {vdd*0} 189.950n {vdd*0} 190.050n {vdd*1} 194.950n {vdd*1} 195.050n {vdd*0} 199.950n {vdd*0} 200.050n {vdd*1} 204.950n {vdd*1} 205.050n {vdd*0} 209.950n {vdd*0} 210.050n {vdd*1} 214.950n {vdd*1} 215.050n {vdd*0} 219.950n {vdd*0} 220.050n {vdd*1} 224.950n {vdd*1} 225.050n {vdd*0})
rclk clk_source clk 50
cwclk clk 0 17f
rclk_user clk_source clk_user 50
vpd pd_source 0 pwl(0.000n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0})
rpd pd_source pd 50
cwpd pd 0 17f
vce ce_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 190.150n {vdd*1} 190.250n {vdd*0})
rce ce_source ce 50
cwce ce 0 17f
vwe we_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0})
rwe we_source we 50
cwwe we 0 17f
va0 a0_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0} 50.150n {vdd*0} 50.250n {vdd*1} 60.150n {vdd*1} 60.250n {vdd*0} 70.150n {vdd*0} 70.250n {vdd*1} 80.150n {vdd*1} 80.250n {vdd*0} 90.150n {vdd*0} 90.250n {vdd*1} 100.150n {vdd*1} 100.250n {vdd*0} 110.150n {vdd*0} 110.250n {vdd*1} 120.150n {vdd*1} 120.250n {vdd*0} 130.150n {vdd*0} 130.250n {vdd*1} 140.150n {vdd*1} 140.250n {vdd*0} 150.150n {vdd*0} 150.250n {vdd*1} 160.150n {vdd*1} 160.250n {vdd*0} 170.150n {vdd*0} 170.250n {vdd*1} 180.150n {vdd*1} 180.250n {vdd*0})
ra0 a0_source a0 50
cwa0 a0 0 17f
va1 a1_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 60.150n {vdd*0} 60.250n {vdd*1} 70.150n {vdd*1} 70.250n {vdd*0} 80.150n {vdd*0} 80.250n {vdd*1} 90.150n {vdd*1} 90.250n {vdd*0} 100.150n {vdd*0} 100.250n {vdd*1} 110.150n {vdd*1} 110.250n {vdd*0} 120.150n {vdd*0} 120.250n {vdd*1} 130.150n {vdd*1} 130.250n {vdd*0} 140.150n {vdd*0} 140.250n {vdd*1} 150.150n {vdd*1} 150.250n {vdd*0} 160.150n {vdd*0} 160.250n {vdd*1} 170.150n {vdd*1} 170.250n {vdd*0} 180.150n {vdd*0} 180.250n {vdd*1} 190.150n {vdd*1} 190.250n {vdd*0})
ra1 a1_source a1 50
cwa1 a1 0 17f
va2 a2_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0} 50.150n {vdd*0} 50.250n {vdd*1} 60.150n {vdd*1} 60.250n {vdd*0} 70.150n {vdd*0} 70.250n {vdd*1} 80.150n {vdd*1} 80.250n {vdd*0} 90.150n {vdd*0} 90.250n {vdd*1} 100.150n {vdd*1} 100.250n {vdd*0} 110.150n {vdd*0} 110.250n {vdd*1} 120.150n {vdd*1} 120.250n {vdd*0} 130.150n {vdd*0} 130.250n {vdd*1} 140.150n {vdd*1} 140.250n {vdd*0} 150.150n {vdd*0} 150.250n {vdd*1} 160.150n {vdd*1} 160.250n {vdd*0} 170.150n {vdd*0} 170.250n {vdd*1} 180.150n {vdd*1} 180.250n {vdd*0})
ra2 a2_source a2 50
cwa2 a2 0 17f
va3 a3_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 60.150n {vdd*0} 60.250n {vdd*1} 70.150n {vdd*1} 70.250n {vdd*0} 80.150n {vdd*0} 80.250n {vdd*1} 90.150n {vdd*1} 90.250n {vdd*0} 100.150n {vdd*0} 100.250n {vdd*1} 110.150n {vdd*1} 110.250n {vdd*0} 120.150n {vdd*0} 120.250n {vdd*1} 130.150n {vdd*1} 130.250n {vdd*0} 140.150n {vdd*0} 140.250n {vdd*1} 150.150n {vdd*1} 150.250n {vdd*0} 160.150n {vdd*0} 160.250n {vdd*1} 170.150n {vdd*1} 170.250n {vdd*0} 180.150n {vdd*0} 180.250n {vdd*1} 190.150n {vdd*1} 190.250n {vdd*0})
ra3 a3_source a3 50
cwa3 a3 0 17f
vd0 d0_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd0 d0_source d0 50
cwd0 d0 0 17f
vd1 d1_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd1 d1_source d1 50
cwd1 d1 0 17f
vd2 d2_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd2 d2_source d2 50
cwd2 d2 0 17f
vd3 d3_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd3 d3_source d3 50
cwd3 d3 0 17f
vd4 d4_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd4 d4_source d4 50
cwd4 d4 0 17f
vd5 d5_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd5 d5_source d5 50
cwd5 d5 0 17f
vd6 d6_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd6 d6_source d6 50
cwd6 d6 0 17f
vd7 d7_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd7 d7_source d7 50
cwd7 d7 0 17f
vd8 d8_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd8 d8_source d8 50
cwd8 d8 0 17f
vd9 d9_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd9 d9_source d9 50
cwd9 d9 0 17f
vd10 d10_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd10 d10_source d10 50
cwd10 d10 0 17f
vd11 d11_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd11 d11_source d11 50
cwd11 d11 0 17f
vd12 d12_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd12 d12_source d12 50
cwd12 d12 0 17f
vd13 d13_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd13 d13_source d13 50
cwd13 d13 0 17f
vd14 d14_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd14 d14_source d14 50
cwd14 d14 0 17f
vd15 d15_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1})
rd15 d15_source d15 50
cwd15 d15 0 17f

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready vdd vwl 0 bagel_store

* user's capture register
xcapture0 captured0 captured_n0 clk_user q0 vbench vbench 0 sg13g2_dfrbp_1
cq0 q0 0 8f
xcapture1 captured1 captured_n1 clk_user q1 vbench vbench 0 sg13g2_dfrbp_1
cq1 q1 0 8f
xcapture2 captured2 captured_n2 clk_user q2 vbench vbench 0 sg13g2_dfrbp_1
cq2 q2 0 8f
xcapture3 captured3 captured_n3 clk_user q3 vbench vbench 0 sg13g2_dfrbp_1
cq3 q3 0 8f
xcapture4 captured4 captured_n4 clk_user q4 vbench vbench 0 sg13g2_dfrbp_1
cq4 q4 0 8f
xcapture5 captured5 captured_n5 clk_user q5 vbench vbench 0 sg13g2_dfrbp_1
cq5 q5 0 8f
xcapture6 captured6 captured_n6 clk_user q6 vbench vbench 0 sg13g2_dfrbp_1
cq6 q6 0 8f
xcapture7 captured7 captured_n7 clk_user q7 vbench vbench 0 sg13g2_dfrbp_1
cq7 q7 0 8f
xcapture8 captured8 captured_n8 clk_user q8 vbench vbench 0 sg13g2_dfrbp_1
cq8 q8 0 8f
xcapture9 captured9 captured_n9 clk_user q9 vbench vbench 0 sg13g2_dfrbp_1
cq9 q9 0 8f
xcapture10 captured10 captured_n10 clk_user q10 vbench vbench 0 sg13g2_dfrbp_1
cq10 q10 0 8f
xcapture11 captured11 captured_n11 clk_user q11 vbench vbench 0 sg13g2_dfrbp_1
cq11 q11 0 8f
xcapture12 captured12 captured_n12 clk_user q12 vbench vbench 0 sg13g2_dfrbp_1
cq12 q12 0 8f
xcapture13 captured13 captured_n13 clk_user q13 vbench vbench 0 sg13g2_dfrbp_1
cq13 q13 0 8f
xcapture14 captured14 captured_n14 clk_user q14 vbench vbench 0 sg13g2_dfrbp_1
cq14 q14 0 8f
xcapture15 captured15 captured_n15 clk_user q15 vbench vbench 0 sg13g2_dfrbp_1
cq15 q15 0 8f
xready ready_captured ready_captured_n clk_user ready vbench vbench 0 sg13g2_dfrbp_1

.control
set num_threads=1
save i(vdd) i(vvwl) @n.xdut.xpower.xheader.nsg13_lv_pmos[ids] v(vbench) v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7) v(captured8) v(captured9) v(captured10) v(captured11) v(captured12) v(captured13) v(captured14) v(captured15)
tran 0.050n 223.0n 0 0.2n
meas tran i_vdd avg i(vdd) from=100.00n to=200.00n
meas tran i_vwl avg i(vvwl) from=100.00n to=200.00n
meas tran i_vddp avg @n.xdut.xpower.xheader.nsg13_lv_pmos[ids] from=100.00n to=200.00n
let i_vdd_ua = -i_vdd * 1e6
let i_vddp_ua = abs(i_vddp) * 1e6
let i_vwl_ua = -i_vwl * 1e6
let i_total_ua = i_vdd_ua + i_vwl_ua
print i_total_ua i_vdd_ua i_vddp_ua i_vwl_ua
linearize
let errors = 0
let errors = errors + (v(captured0)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured1)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured2)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured3)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured4)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured5)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured6)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured7)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured8)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured9)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured10)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured11)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured12)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured13)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured14)[1440] lt v(vbench)[1440]/2)
let errors = errors + (v(captured15)[1440] gt v(vbench)[1440]/2)
let errors = errors + (v(captured0)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured1)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured2)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured3)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured4)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured5)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured6)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured7)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured8)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured9)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured10)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured11)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured12)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured13)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured14)[1640] gt v(vbench)[1640]/2)
let errors = errors + (v(captured15)[1640] lt v(vbench)[1640]/2)
let errors = errors + (v(captured0)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured1)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured2)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured3)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured4)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured5)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured6)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured7)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured8)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured9)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured10)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured11)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured12)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured13)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured14)[1840] lt v(vbench)[1840]/2)
let errors = errors + (v(captured15)[1840] gt v(vbench)[1840]/2)
let errors = errors + (v(captured0)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured1)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured2)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured3)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured4)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured5)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured6)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured7)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured8)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured9)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured10)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured11)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured12)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured13)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured14)[2040] gt v(vbench)[2040]/2)
let errors = errors + (v(captured15)[2040] lt v(vbench)[2040]/2)
let errors = errors + (v(captured0)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured1)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured2)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured3)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured4)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured5)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured6)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured7)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured8)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured9)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured10)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured11)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured12)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured13)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured14)[2240] lt v(vbench)[2240]/2)
let errors = errors + (v(captured15)[2240] gt v(vbench)[2240]/2)
let errors = errors + (v(captured0)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured1)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured2)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured3)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured4)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured5)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured6)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured7)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured8)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured9)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured10)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured11)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured12)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured13)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured14)[2440] gt v(vbench)[2440]/2)
let errors = errors + (v(captured15)[2440] lt v(vbench)[2440]/2)
let errors = errors + (v(captured0)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured1)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured2)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured3)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured4)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured5)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured6)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured7)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured8)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured9)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured10)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured11)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured12)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured13)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured14)[2640] lt v(vbench)[2640]/2)
let errors = errors + (v(captured15)[2640] gt v(vbench)[2640]/2)
let errors = errors + (v(captured0)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured1)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured2)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured3)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured4)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured5)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured6)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured7)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured8)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured9)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured10)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured11)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured12)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured13)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured14)[2840] gt v(vbench)[2840]/2)
let errors = errors + (v(captured15)[2840] lt v(vbench)[2840]/2)
let errors = errors + (v(captured0)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured1)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured2)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured3)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured4)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured5)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured6)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured7)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured8)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured9)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured10)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured11)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured12)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured13)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured14)[3040] lt v(vbench)[3040]/2)
let errors = errors + (v(captured15)[3040] gt v(vbench)[3040]/2)
let errors = errors + (v(captured0)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured1)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured2)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured3)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured4)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured5)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured6)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured7)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured8)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured9)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured10)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured11)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured12)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured13)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured14)[3240] gt v(vbench)[3240]/2)
let errors = errors + (v(captured15)[3240] lt v(vbench)[3240]/2)
let errors = errors + (v(captured0)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured1)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured2)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured3)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured4)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured5)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured6)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured7)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured8)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured9)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured10)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured11)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured12)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured13)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured14)[3440] lt v(vbench)[3440]/2)
let errors = errors + (v(captured15)[3440] gt v(vbench)[3440]/2)
let errors = errors + (v(captured0)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured1)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured2)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured3)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured4)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured5)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured6)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured7)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured8)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured9)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured10)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured11)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured12)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured13)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured14)[3640] gt v(vbench)[3640]/2)
let errors = errors + (v(captured15)[3640] lt v(vbench)[3640]/2)
let errors = errors + (v(captured0)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured1)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured2)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured3)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured4)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured5)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured6)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured7)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured8)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured9)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured10)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured11)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured12)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured13)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured14)[3840] lt v(vbench)[3840]/2)
let errors = errors + (v(captured15)[3840] gt v(vbench)[3840]/2)
let errors = errors + (v(captured0)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured1)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured2)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured3)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured4)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured5)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured6)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured7)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured8)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured9)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured10)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured11)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured12)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured13)[4040] lt v(vbench)[4040]/2)
let errors = errors + (v(captured14)[4040] gt v(vbench)[4040]/2)
let errors = errors + (v(captured15)[4040] lt v(vbench)[4040]/2)
print errors
rusage all
.endc
.end
