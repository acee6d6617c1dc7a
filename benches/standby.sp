standby: power-down current with the clock running
.include ../cells/bagel_store.spice

vdd vdd 0 {vdd}
vvwl vwl 0 {vwl}
vbench vbench 0 {vdd}
vclk clk_source 0 pwl(0.000n {vdd*0} 99.950n {vdd*0} 100.050n {vdd*1} 104.950n {vdd*1} 105.050n {vdd*0} 109.950n {vdd*0} 110.050n {vdd*1} 114.950n {vdd*1} 115.050n {vdd*0} 119.950n {vdd*0} 120.050n {vdd*1} 124.950n {vdd*1} 125.050n {vdd*0} 129.950n {vdd*0} 130.050n {vdd*1} 134.950n {vdd*1} 135.050n {vdd*0} 139.950n {vdd*0} 140.050n {vdd*1} 144.950n {vdd*1} 145.050n {vdd*0} 149.950n {vdd*0} 150.050n {vdd*1} 154.950n {vdd*1} 155.050n {vdd*0} 159.950n {vdd*0} 160.050n {vdd*1} 164.950n {vdd*1} 165.050n {vdd*0} 169.950n {vdd*0} 170.050n {vdd*1} 174.950n {vdd*1} 175.050n {vdd*0} 179.950n {vdd*0} 180.050n {vdd*1} 184.950n {vdd*1} 185.050n {vdd*0} 189.950n {vdd*0} 190.050n {vdd*1} 194.950n {vdd*1} 195.050n {vdd*0} 199.950n {vdd*0} 200.050n {vdd*1} 204.950n {vdd*1} 205.050n {vdd*0} 209.950n {vdd*0} 210.050n {vdd*1} 214.950n {vdd*1} 215.050n {vdd*0} 219.950n {vdd*0} 220.050n {vdd*1} 224.950n {vdd*1} 225.050n {vdd*0} 229.950n {vdd*0} 230.050n {vdd*1} 234.950n {vdd*1} 235.050n {vdd*0} 239.950n {vdd*0} 240.050n {vdd*1} 244.950n {vdd*1} 245.050n {vdd*0} 249.950n {vdd*0} 250.050n {vdd*1} 254.950n {vdd*1} 255.050n {vdd*0} 259.950n {vdd*0} 260.050n {vdd*1} 264.950n {vdd*1} 265.050n {vdd*0} 269.950n {vdd*0} 270.050n {vdd*1} 274.950n {vdd*1} 275.050n {vdd*0} 279.950n {vdd*0} 280.050n {vdd*1} 284.950n {vdd*1} 285.050n {vdd*0} 289.950n {vdd*0} 290.050n {vdd*1} 294.950n {vdd*1} 295.050n {vdd*0} 299.950n {vdd*0} 300.050n {vdd*1} 304.950n {vdd*1} 305.050n {vdd*0} 409.950n {vdd*0} 410.050n {vdd*1} 414.950n {vdd*1} 415.050n {vdd*0} 419.950n {vdd*0} 420.050n {vdd*1} 424.950n {vdd*1} 425.050n {vdd*0} 429.950n {vdd*0} 430.050n {vdd*1} 434.950n {vdd*1} 435.050n {vdd*0} 439.950n {vdd*0} 440.050n {vdd*1} 444.950n {vdd*1} 445.050n {vdd*0} 449.950n {vdd*0} 450.050n {vdd*1} 454.950n {vdd*1} 455.050n {vdd*0} 459.950n {vdd*0} 460.050n {vdd*1} 464.950n {vdd*1} 465.050n {vdd*0} 469.950n {vdd*0} 470.050n {vdd*1} 474.950n {vdd*1} 475.050n {vdd*0} 479.950n {vdd*0} 480.050n {vdd*1} 484.950n {vdd*1} 485.050n {vdd*0} 489.950n {vdd*0} 490.050n {vdd*1} 494.950n {vdd*1} 495.050n {vdd*0} 499.950n {vdd*0} 500.050n {vdd*1} 504.950n {vdd*1} 505.050n {vdd*0} 509.950n {vdd*0} 510.050n {vdd*1} 514.950n {vdd*1} 515.050n {vdd*0} 519.950n {vdd*0} 520.050n {vdd*1} 524.950n {vdd*1} 525.050n {vdd*0} 529.950n {vdd*0} 530.050n {vdd*1} 534.950n {vdd*1} 535.050n {vdd*0} 539.950n {vdd*0} 540.050n {vdd*1} 544.950n {vdd*1} 545.050n {vdd*0} 549.950n {vdd*0} 550.050n {vdd*1} 554.950n {vdd*1} 555.050n {vdd*0} 559.950n {vdd*0} 560.050n {vdd*1} 564.950n {vdd*1} 565.050n {vdd*0} 569.950n {vdd*0} 570.050n {vdd*1} 574.950n {vdd*1} 575.050n {vdd*0} 579.950n {vdd*0} 580.050n {vdd*1} 584.950n {vdd*1} 585.050n {vdd*0} 589.950n {vdd*0} 590.050n {vdd*1} 594.950n {vdd*1} 595.050n {vdd*0} 599.950n {vdd*0} 600.050n {vdd*1} 604.950n {vdd*1} 605.050n {vdd*0} 609.950n {vdd*0} 610.050n {vdd*1} 614.950n {vdd*1} 615.050n {vdd*0} 619.950n {vdd*0} 620.050n {vdd*1} 624.950n {vdd*1} 625.050n {vdd*0} 629.950n {vdd*0} 630.050n {vdd*1} 634.950n {vdd*1} 635.050n {vdd*0} 639.950n {vdd*0} 640.050n {vdd*1} 644.950n {vdd*1} 645.050n {vdd*0})
rclk clk_source clk 50
cwclk clk 0 17f
rclk_user clk_source clk_user 50
vpd pd_source 0 pwl(0.000n {vdd*1} 414.950n {vdd*1} 415.050n {vdd*0} 435.950n {vdd*0} 436.050n {vdd*1})
rpd pd_source pd 50
cwpd pd 0 17f
vce ce_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1} 430.150n {vdd*1} 430.250n {vdd*0})
rce ce_source ce 50
cwce ce 0 17f
vwe we_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1} 430.150n {vdd*1} 430.250n {vdd*0})
rwe we_source we 50
cwwe we 0 17f
va0 a0_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1} 430.150n {vdd*1} 430.250n {vdd*0})
ra0 a0_source a0 50
cwa0 a0 0 17f
va1 a1_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1} 430.150n {vdd*1} 430.250n {vdd*0})
ra1 a1_source a1 50
cwa1 a1 0 17f
va2 a2_source 0 pwl(0.000n {vdd*0})
ra2 a2_source a2 50
cwa2 a2 0 17f
va3 a3_source 0 pwl(0.000n {vdd*0})
ra3 a3_source a3 50
cwa3 a3 0 17f
vd0 d0_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd0 d0_source d0 50
cwd0 d0 0 17f
vd1 d1_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd1 d1_source d1 50
cwd1 d1 0 17f
vd2 d2_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd2 d2_source d2 50
cwd2 d2 0 17f
vd3 d3_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd3 d3_source d3 50
cwd3 d3 0 17f
vd4 d4_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd4 d4_source d4 50
cwd4 d4 0 17f
vd5 d5_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd5 d5_source d5 50
cwd5 d5 0 17f
vd6 d6_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd6 d6_source d6 50
cwd6 d6 0 17f
vd7 d7_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd7 d7_source d7 50
cwd7 d7 0 17f
vd8 d8_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd8 d8_source d8 50
cwd8 d8 0 17f
vd9 d9_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd9 d9_source d9 50
cwd9 d9 0 17f
vd10 d10_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd10 d10_source d10 50
cwd10 d10 0 17f
vd11 d11_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd11 d11_source d11 50
cwd11 d11 0 17f
vd12 d12_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd12 d12_source d12 50
cwd12 d12 0 17f
vd13 d13_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd13 d13_source d13 50
cwd13 d13 0 17f
vd14 d14_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
rd14 d14_source d14 50
cwd14 d14 0 17f
vd15 d15_source 0 pwl(0.000n {vdd*0} 420.150n {vdd*0} 420.250n {vdd*1})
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
* gear in place of damped trapezoidal integration: with it this run stops at tt and 85 c
* (timestep too small at 421.4 ns, doc/design_notes.rst); gear, same trtol, runs to the end
.option method=gear

* every shifter starts with its wordline high
.ic v(xdut.wwl0)={vwl}
.ic v(xdut.wwl1)={vwl}
.ic v(xdut.wwl2)={vwl}
.ic v(xdut.wwl3)={vwl}
.ic v(xdut.wwl4)={vwl}
.ic v(xdut.wwl5)={vwl}
.ic v(xdut.wwl6)={vwl}
.ic v(xdut.wwl7)={vwl}
.ic v(xdut.wwl8)={vwl}
.ic v(xdut.wwl9)={vwl}
.ic v(xdut.wwl10)={vwl}
.ic v(xdut.wwl11)={vwl}
.ic v(xdut.wwl12)={vwl}
.ic v(xdut.wwl13)={vwl}
.ic v(xdut.wwl14)={vwl}
.ic v(xdut.wwl15)={vwl}

.control
set num_threads=1
save i(vdd) i(vvwl) v(ready) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
tran 0.500n 643.0n 0 2n
meas tran i_powerup_vdd avg i(vdd) from=200.00n to=300.00n
meas tran i_powerup_vwl avg i(vvwl) from=200.00n to=300.00n
let i_powerup_ua = -(i_powerup_vdd + i_powerup_vwl) * 1e6
meas tran i_stopped_vdd avg i(vdd) from=330.00n to=400.00n
meas tran i_stopped_vwl avg i(vvwl) from=330.00n to=400.00n
let i_stopped_ua = -(i_stopped_vdd + i_stopped_vwl) * 1e6
meas tran i_after_write_vdd avg i(vdd) from=530.00n to=630.00n
meas tran i_after_write_vwl avg i(vvwl) from=530.00n to=630.00n
let i_after_write_ua = -(i_after_write_vdd + i_after_write_vwl) * 1e6
let i_total_ua = i_powerup_ua
let i_total_ua = i_total_ua + (i_after_write_ua gt i_total_ua) * (i_after_write_ua - i_total_ua)
let i_clock_stopped_ua = i_stopped_ua
print i_total_ua i_clock_stopped_ua i_powerup_ua i_after_write_ua
linearize
let ready_max_v = vecmax(v(ready)[0,820])
let wwl_max_v = 0
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl0)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl0)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl0)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl0)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl1)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl1)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl1)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl1)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl2)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl2)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl2)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl2)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl3)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl3)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl3)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl3)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl4)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl4)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl4)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl4)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl5)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl5)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl5)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl5)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl6)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl6)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl6)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl6)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl7)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl7)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl7)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl7)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl8)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl8)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl8)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl8)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl9)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl9)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl9)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl9)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl10)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl10)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl10)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl10)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl11)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl11)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl11)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl11)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl12)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl12)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl12)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl12)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl13)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl13)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl13)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl13)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl14)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl14)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl14)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl14)[1060,1260]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl15)[400,800]) gt wwl_max_v) * (vecmax(v(xdut.wwl15)[400,800]) - wwl_max_v)
let wwl_max_v = wwl_max_v + (vecmax(v(xdut.wwl15)[1060,1260]) gt wwl_max_v) * (vecmax(v(xdut.wwl15)[1060,1260]) - wwl_max_v)
print ready_max_v wwl_max_v
rusage all
.endc
.end
