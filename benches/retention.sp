retention: stored high read after 10 us with the clock stopped
.include ../cells/bagel_store.spice

vdd vdd 0 {vdd}
vvwl vwl 0 {vwl}
vbench vbench 0 {vdd}
vclk clk_source 0 pwl(0.000n {vdd*0} 9.950n {vdd*0} 10.050n {vdd*1} 14.950n {vdd*1} 15.050n {vdd*0} 19.950n {vdd*0} 20.050n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0} 29.950n {vdd*0} 30.050n {vdd*1} 34.950n {vdd*1} 35.050n {vdd*0} 39.950n {vdd*0} 40.050n {vdd*1} 44.950n {vdd*1} 45.050n {vdd*0} 49.950n {vdd*0} 50.050n {vdd*1} 54.950n {vdd*1} 55.050n {vdd*0} 159.950n {vdd*0} 160.050n {vdd*1} 164.950n {vdd*1} 165.050n {vdd*0} 169.950n {vdd*0} 170.050n {vdd*1} 174.950n {vdd*1} 175.050n {vdd*0} 179.950n {vdd*0} 180.050n {vdd*1} 184.950n {vdd*1} 185.050n {vdd*0} 189.950n {vdd*0} 190.050n {vdd*1} 194.950n {vdd*1} 195.050n {vdd*0} 199.950n {vdd*0} 200.050n {vdd*1} 204.950n {vdd*1} 205.050n {vdd*0} 209.950n {vdd*0} 210.050n {vdd*1} 214.950n {vdd*1} 215.050n {vdd*0} 219.950n {vdd*0} 220.050n {vdd*1} 224.950n {vdd*1} 225.050n {vdd*0} 229.950n {vdd*0} 230.050n {vdd*1} 234.950n {vdd*1} 235.050n {vdd*0} 239.950n {vdd*0} 240.050n {vdd*1} 244.950n {vdd*1} 245.050n {vdd*0} 249.950n {vdd*0} 250.050n {vdd*1} 254.950n {vdd*1} 255.050n {vdd*0} 259.950n {vdd*0} 260.050n {vdd*1} 264.950n {vdd*1} 265.050n {vdd*0} 269.950n {vdd*0} 270.050n {vdd*1} 274.950n {vdd*1} 275.050n {vdd*0} 279.950n {vdd*0} 280.050n {vdd*1} 284.950n {vdd*1} 285.050n {vdd*0} 289.950n {vdd*0} 290.050n {vdd*1} 294.950n {vdd*1} 295.050n {vdd*0} 299.950n {vdd*0} 300.050n {vdd*1} 304.950n {vdd*1} 305.050n {vdd*0} 309.950n {vdd*0} 310.050n {vdd*1} 314.950n {vdd*1} 315.050n {vdd*0} 319.950n {vdd*0} 320.050n {vdd*1} 324.950n {vdd*1} 325.050n {vdd*0} 329.950n {vdd*0} 330.050n {vdd*1} 334.950n {vdd*1} 335.050n {vdd*0} 339.950n {vdd*0} 340.050n {vdd*1} 344.950n {vdd*1} 345.050n {vdd*0} 349.950n {vdd*0} 350.050n {vdd*1} 354.950n {vdd*1} 355.050n {vdd*0} 359.950n {vdd*0} 360.050n {vdd*1} 364.950n {vdd*1} 365.050n {vdd*0} 369.950n {vdd*0} 370.050n {vdd*1} 374.950n {vdd*1} 375.050n {vdd*0} 379.950n {vdd*0} 380.050n {vdd*1} 384.950n {vdd*1} 385.050n {vdd*0} 389.950n {vdd*0} 390.050n {vdd*1} 394.950n {vdd*1} 395.050n {vdd*0} 399.950n {vdd*0} 400.050n {vdd*1} 404.950n {vdd*1} 405.050n {vdd*0} 409.950n {vdd*0} 410.050n {vdd*1} 414.950n {vdd*1} 415.050n {vdd*0} 419.950n {vdd*0} 420.050n {vdd*1} 424.950n {vdd*1} 425.050n {vdd*0} 429.950n {vdd*0} 430.050n {vdd*1} 434.950n {vdd*1} 435.050n {vdd*0} 439.950n {vdd*0} 440.050n {vdd*1} 444.950n {vdd*1} 445.050n {vdd*0} 449.950n {vdd*0} 450.050n {vdd*1} 454.950n {vdd*1} 455.050n {vdd*0} 10459.950n {vdd*0} 10460.050n {vdd*1} 10464.950n {vdd*1} 10465.050n {vdd*0} 10469.950n {vdd*0} 10470.050n {vdd*1} 10474.950n {vdd*1} 10475.050n {vdd*0} 10479.950n {vdd*0} 10480.050n {vdd*1} 10484.950n {vdd*1} 10485.050n {vdd*0} 10489.950n {vdd*0} 10490.050n {vdd*1} 10494.950n {vdd*1} 10495.050n {vdd*0} 10499.950n {vdd*0} 10500.050n {vdd*1} 10504.950n {vdd*1} 10505.050n {vdd*0})
rclk clk_source clk 50
cwclk clk 0 17f
rclk_user clk_source clk_user 50
vpd pd_source 0 pwl(0.000n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0})
rpd pd_source pd 50
cwpd pd 0 17f
vce ce_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 10450.150n {vdd*0} 10450.250n {vdd*1} 10470.150n {vdd*1} 10470.250n {vdd*0})
rce ce_source ce 50
cwce ce 0 17f
vwe we_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0})
rwe we_source we 50
cwwe we 0 17f
va0 a0_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 10460.150n {vdd*0} 10460.250n {vdd*1} 10470.150n {vdd*1} 10470.250n {vdd*0})
ra0 a0_source a0 50
cwa0 a0 0 17f
va1 a1_source 0 pwl(0.000n {vdd*0})
ra1 a1_source a1 50
cwa1 a1 0 17f
va2 a2_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 10450.150n {vdd*0} 10450.250n {vdd*1} 10470.150n {vdd*1} 10470.250n {vdd*0})
ra2 a2_source a2 50
cwa2 a2 0 17f
va3 a3_source 0 pwl(0.000n {vdd*0})
ra3 a3_source a3 50
cwa3 a3 0 17f
vd0 d0_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd0 d0_source d0 50
cwd0 d0 0 17f
vd1 d1_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd1 d1_source d1 50
cwd1 d1 0 17f
vd2 d2_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd2 d2_source d2 50
cwd2 d2 0 17f
vd3 d3_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd3 d3_source d3 50
cwd3 d3 0 17f
vd4 d4_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd4 d4_source d4 50
cwd4 d4 0 17f
vd5 d5_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd5 d5_source d5 50
cwd5 d5 0 17f
vd6 d6_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd6 d6_source d6 50
cwd6 d6 0 17f
vd7 d7_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd7 d7_source d7 50
cwd7 d7 0 17f
vd8 d8_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd8 d8_source d8 50
cwd8 d8 0 17f
vd9 d9_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd9 d9_source d9 50
cwd9 d9 0 17f
vd10 d10_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd10 d10_source d10 50
cwd10 d10 0 17f
vd11 d11_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd11 d11_source d11 50
cwd11 d11 0 17f
vd12 d12_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd12 d12_source d12 50
cwd12 d12 0 17f
vd13 d13_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd13 d13_source d13 50
cwd13 d13 0 17f
vd14 d14_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
rd14 d14_source d14 50
cwd14 d14 0 17f
vd15 d15_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 40.150n {vdd*1} 40.250n {vdd*0})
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
save v(vbench) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7) v(captured8) v(captured9) v(captured10) v(captured11) v(captured12) v(captured13) v(captured14) v(captured15)
tran 0.500n 10503.0n 0 20n
linearize
let hold_max_v = 0
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl0)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl0)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl0)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl0)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl1)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl1)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl1)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl1)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl2)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl2)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl2)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl2)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl3)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl3)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl3)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl3)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl4)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl4)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl4)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl4)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl5)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl5)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl5)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl5)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl6)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl6)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl6)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl6)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl7)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl7)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl7)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl7)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl8)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl8)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl8)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl8)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl9)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl9)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl9)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl9)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl10)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl10)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl10)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl10)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl11)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl11)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl11)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl11)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl12)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl12)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl12)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl12)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl13)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl13)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl13)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl13)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl14)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl14)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl14)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl14)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl15)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wwl15)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wwl15)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wwl15)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl0)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl0)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl0)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl0)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl1)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl1)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl1)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl1)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl2)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl2)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl2)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl2)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl3)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl3)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl3)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl3)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl4)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl4)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl4)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl4)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl5)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl5)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl5)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl5)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl6)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl6)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl6)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl6)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl7)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl7)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl7)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl7)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl8)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl8)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl8)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl8)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl9)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl9)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl9)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl9)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl10)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl10)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl10)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl10)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl11)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl11)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl11)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl11)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl12)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl12)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl12)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl12)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl13)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl13)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl13)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl13)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl14)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl14)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl14)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl14)[920,20920]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl15)[120,320]) gt hold_max_v) * (vecmax(v(xdut.wbl15)[120,320]) - hold_max_v)
let hold_max_v = hold_max_v + (vecmax(v(xdut.wbl15)[920,20920]) gt hold_max_v) * (vecmax(v(xdut.wbl15)[920,20920]) - hold_max_v)
let errors = 0
let errors = errors + (v(captured0)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured1)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured2)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured3)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured4)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured5)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured6)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured7)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured8)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured9)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured10)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured11)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured12)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured13)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured14)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured15)[20944] lt v(vbench)[20944]/2)
let errors = errors + (v(captured0)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured1)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured2)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured3)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured4)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured5)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured6)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured7)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured8)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured9)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured10)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured11)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured12)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured13)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured14)[20964] gt v(vbench)[20964]/2)
let errors = errors + (v(captured15)[20964] gt v(vbench)[20964]/2)
print errors hold_max_v
rusage all
.endc
.end
