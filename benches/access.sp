access: clock to data out, inputs at the setup limit
.include ../cells/bagel_store.spice

vdd vdd 0 {vdd}
vvwl vwl 0 {vwl}
vbench vbench 0 {vdd}
vclk clk_source 0 pwl(0.000n {vdd*0} 9.950n {vdd*0} 10.050n {vdd*1} 14.950n {vdd*1} 15.050n {vdd*0} 19.950n {vdd*0} 20.050n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0} 29.950n {vdd*0} 30.050n {vdd*1} 34.950n {vdd*1} 35.050n {vdd*0} 39.950n {vdd*0} 40.050n {vdd*1} 44.950n {vdd*1} 45.050n {vdd*0} 49.950n {vdd*0} 50.050n {vdd*1} 54.950n {vdd*1} 55.050n {vdd*0} 59.950n {vdd*0} 60.050n {vdd*1} 64.950n {vdd*1} 65.050n {vdd*0} 69.950n {vdd*0} 70.050n {vdd*1} 74.950n {vdd*1} 75.050n {vdd*0} 79.950n {vdd*0} 80.050n {vdd*1} 84.950n {vdd*1} 85.050n {vdd*0} 89.950n {vdd*0} 90.050n {vdd*1} 94.950n {vdd*1} 95.050n {vdd*0} 99.950n {vdd*0} 100.050n {vdd*1} 104.950n {vdd*1} 105.050n {vdd*0} 109.950n {vdd*0} 110.050n {vdd*1} 114.950n {vdd*1} 115.050n {vdd*0} 119.950n {vdd*0} 120.050n {vdd*1} 124.950n {vdd*1} 125.050n {vdd*0} 129.950n {vdd*0} 130.050n {vdd*1} 134.950n {vdd*1} 135.050n {vdd*0})
rclk clk_source clk 50
cwclk clk 0 17f
rclk_user clk_source clk_user 50
vpd pd_source 0 pwl(0.000n {vdd*1} 24.950n {vdd*1} 25.050n {vdd*0})
rpd pd_source pd 50
cwpd pd 0 17f
vce ce_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 68.450n {vdd*0} 68.550n {vdd*1} 100.150n {vdd*1} 100.250n {vdd*0})
rce ce_source ce 50
cwce ce 0 17f
vwe we_source 0 pwl(0.000n {vdd*0} 30.150n {vdd*0} 30.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0})
rwe we_source we 50
cwwe we 0 17f
va0 a0_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 78.450n {vdd*0} 78.550n {vdd*1} 88.450n {vdd*1} 88.550n {vdd*0} 98.450n {vdd*0} 98.550n {vdd*1} 100.150n {vdd*1} 100.250n {vdd*0})
ra0 a0_source a0 50
cwa0 a0 0 17f
va1 a1_source 0 pwl(0.000n {vdd*0})
ra1 a1_source a1 50
cwa1 a1 0 17f
va2 a2_source 0 pwl(0.000n {vdd*0} 40.150n {vdd*0} 40.250n {vdd*1} 50.150n {vdd*1} 50.250n {vdd*0} 78.450n {vdd*0} 78.550n {vdd*1} 88.450n {vdd*1} 88.550n {vdd*0} 98.450n {vdd*0} 98.550n {vdd*1} 100.150n {vdd*1} 100.250n {vdd*0})
ra2 a2_source a2 50
cwa2 a2 0 17f
va3 a3_source 0 pwl(0.000n {vdd*0})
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
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.rblref) v(xdut.sae) v(vdd) v(vbench) v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7) v(captured8) v(captured9) v(captured10) v(captured11) v(captured12) v(captured13) v(captured14) v(captured15)
tran 0.010n 133.0n 0 0.05n
linearize
let half = v(vdd)[0] / 2
let t_access = 0
let side = (v(q0)[8000,9000] - half) * (v(q0)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q1)[8000,9000] - half) * (v(q1)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q2)[8000,9000] - half) * (v(q2)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q3)[8000,9000] - half) * (v(q3)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q4)[8000,9000] - half) * (v(q4)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q5)[8000,9000] - half) * (v(q5)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q6)[8000,9000] - half) * (v(q6)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q7)[8000,9000] - half) * (v(q7)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q8)[8000,9000] - half) * (v(q8)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q9)[8000,9000] - half) * (v(q9)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q10)[8000,9000] - half) * (v(q10)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q11)[8000,9000] - half) * (v(q11)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q12)[8000,9000] - half) * (v(q12)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q13)[8000,9000] - half) * (v(q13)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q14)[8000,9000] - half) * (v(q14)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q15)[8000,9000] - half) * (v(q15)[8000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q0)[9000,10000] - half) * (v(q0)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q1)[9000,10000] - half) * (v(q1)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q2)[9000,10000] - half) * (v(q2)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q3)[9000,10000] - half) * (v(q3)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q4)[9000,10000] - half) * (v(q4)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q5)[9000,10000] - half) * (v(q5)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q6)[9000,10000] - half) * (v(q6)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q7)[9000,10000] - half) * (v(q7)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q8)[9000,10000] - half) * (v(q8)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q9)[9000,10000] - half) * (v(q9)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q10)[9000,10000] - half) * (v(q10)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q11)[9000,10000] - half) * (v(q11)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q12)[9000,10000] - half) * (v(q12)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q13)[9000,10000] - half) * (v(q13)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q14)[9000,10000] - half) * (v(q14)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q15)[9000,10000] - half) * (v(q15)[9000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q0)[10000,11000] - half) * (v(q0)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q1)[10000,11000] - half) * (v(q1)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q2)[10000,11000] - half) * (v(q2)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q3)[10000,11000] - half) * (v(q3)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q4)[10000,11000] - half) * (v(q4)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q5)[10000,11000] - half) * (v(q5)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q6)[10000,11000] - half) * (v(q6)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q7)[10000,11000] - half) * (v(q7)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q8)[10000,11000] - half) * (v(q8)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q9)[10000,11000] - half) * (v(q9)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q10)[10000,11000] - half) * (v(q10)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q11)[10000,11000] - half) * (v(q11)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q12)[10000,11000] - half) * (v(q12)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q13)[10000,11000] - half) * (v(q13)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q14)[10000,11000] - half) * (v(q14)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(q15)[10000,11000] - half) * (v(q15)[10000] - half)
let kept = side gt 0
let t_bit = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let t_access = t_access + (t_bit gt t_access) * (t_bit - t_access)
let side = (v(xdut.sae)[9000,9500] - half) * (v(xdut.sae)[9000] - half)
let kept = side gt 0
let t_sae = vecmax(kept * (vector(length(kept)) + 1)) * 1e-11
let at_sae = nint((9e-08 + t_sae) / 1e-11)
let dv_one = 10
let dv_zero = 10
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl0)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl0)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl1)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl1)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl2)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl2)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl3)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl3)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl4)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl4)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl5)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl5)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl6)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl6)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl7)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl7)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl8)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl8)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl9)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl9)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl10)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl10)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl11)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl11)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl12)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl12)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl13)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl13)[at_sae])) - dv_zero)
let dv_one = dv_one + ((v(xdut.rblref)[at_sae] - v(xdut.rbl14)[at_sae]) lt dv_one) * ((v(xdut.rblref)[at_sae] - v(xdut.rbl14)[at_sae]) - dv_one)
let dv_zero = dv_zero + ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl15)[at_sae])) lt dv_zero) * ((-(v(xdut.rblref)[at_sae] - v(xdut.rbl15)[at_sae])) - dv_zero)
let errors = 0
let errors = errors + (v(captured0)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured1)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured2)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured3)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured4)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured5)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured6)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured7)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured8)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured9)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured10)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured11)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured12)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured13)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured14)[8200] lt v(vbench)[8200]/2)
let errors = errors + (v(captured15)[8200] gt v(vbench)[8200]/2)
let errors = errors + (v(captured0)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured1)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured2)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured3)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured4)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured5)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured6)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured7)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured8)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured9)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured10)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured11)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured12)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured13)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured14)[9200] gt v(vbench)[9200]/2)
let errors = errors + (v(captured15)[9200] lt v(vbench)[9200]/2)
let errors = errors + (v(captured0)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured1)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured2)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured3)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured4)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured5)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured6)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured7)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured8)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured9)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured10)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured11)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured12)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured13)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured14)[10200] lt v(vbench)[10200]/2)
let errors = errors + (v(captured15)[10200] gt v(vbench)[10200]/2)
let errors = errors + (v(captured0)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured1)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured2)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured3)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured4)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured5)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured6)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured7)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured8)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured9)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured10)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured11)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured12)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured13)[11200] lt v(vbench)[11200]/2)
let errors = errors + (v(captured14)[11200] gt v(vbench)[11200]/2)
let errors = errors + (v(captured15)[11200] lt v(vbench)[11200]/2)
let t_access_ns = t_access * 1e9
let t_sae_ns = t_sae * 1e9
let dv_one_mv = dv_one * 1e3
let dv_zero_mv = dv_zero * 1e3
print t_access_ns t_sae_ns dv_one_mv dv_zero_mv errors
rusage all
.endc
.end
