bitline
.include ../cells/bagel_array.spice
.include ../cells/bagel_rowdec.spice
.include ../cells/bagel_precharge.spice
.include ../cells/bagel_sa.spice
.include ../cells/bagel_wdrv.spice

* weak high, 100 mv below vdd
* the wordline step and 10 us of leakage at ff and 85 c take 100 mv from a written high.
.param weak_high = {vdd - 0.1}

* level of the real-cell case, searched in the control section for 60 mv below rblref at sae
.param test_level = {vdd / 2}

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvwl vwl 0 {vwl}
vvss vss 0 0

* clock, rising edges at 2 and 12 ns
vclk clk_in 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclk clk_in clk 50

* registered inputs, 0.4 ns after each edge: read row 0, then row 1
vra0 ra0_in 0 pwl(0 0 12.35n 0 12.45n {vdd})
vrd rd_in 0 pwl(0 0 2.35n 0 2.45n {vdd})
rra0 ra0_in ra0 50
rrd rd_in rd 50
* the sense latches are written on every read here, so each read checks sd as well as q
vrefresh refresh_in 0 {vdd}
rrefresh refresh_in refresh 50
rra1 vss ra1 50
rra2 vss ra2 50
rra3 vss ra3 50
rwr vss wr 50
rref vss ref 50
rpd vss pd 50

* wbl2 falls once the first read is over and before the precharge turns on
vwbl2 wbl2_in 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0)
rwbl2 wbl2_in wbl2 50

* wire, the array's own lines, pclk, sae and rd come from the extracted array, precharge row and sense amplifiers
cw_clk clk 0 17f
cw_ra0 ra0 0 17f
cw_ra1 ra1 0 17f
cw_ra2 ra2 0 17f
cw_ra3 ra3 0 17f
cw_wr wr 0 17f
cw_ref ref 0 11.9f

xrowdec ra0 ra1 ra2 ra3 rd wr ref clk pd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wen sae sae_late sae_late_b sense_refresh pclk vddp vwl vdd vss bagel_rowdec
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vddp vss bagel_array
xprecharge pclk rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vddp bagel_precharge

* sense amplifiers
xsa0 rbl0 rblref sae sae_late sae_late_b rd refresh sd0 q0 vddp vdd vss bagel_sa
xsa1 rbl1 rblref sae sae_late sae_late_b rd refresh sd1 q1 vddp vdd vss bagel_sa
xsa2 rbl2 rblref sae sae_late sae_late_b rd refresh sd2 q2 vddp vdd vss bagel_sa
xsa3 rbl3 rblref sae sae_late sae_late_b rd refresh sd3 q3 vddp vdd vss bagel_sa
xsa4 rbl4 rblref sae sae_late sae_late_b rd refresh sd4 q4 vddp vdd vss bagel_sa
xsa5 rbl5 rblref sae sae_late sae_late_b rd refresh sd5 q5 vddp vdd vss bagel_sa
xsa6 rbl6 rblref sae sae_late sae_late_b rd refresh sd6 q6 vddp vdd vss bagel_sa
xsa7 rbl7 rblref sae sae_late sae_late_b rd refresh sd7 q7 vddp vdd vss bagel_sa
xsa8 rbl8 rblref sae sae_late sae_late_b rd refresh sd8 q8 vddp vdd vss bagel_sa
xsa9 rbl9 rblref sae sae_late sae_late_b rd refresh sd9 q9 vddp vdd vss bagel_sa
xsa10 rbl10 rblref sae sae_late sae_late_b rd refresh sd10 q10 vddp vdd vss bagel_sa
xsa11 rbl11 rblref sae sae_late sae_late_b rd refresh sd11 q11 vddp vdd vss bagel_sa
xsa12 rbl12 rblref sae sae_late sae_late_b rd refresh sd12 q12 vddp vdd vss bagel_sa
xsa13 rbl13 rblref sae sae_late sae_late_b rd refresh sd13 q13 vddp vdd vss bagel_sa
xsa14 rbl14 rblref sae sae_late sae_late_b rd refresh sd14 q14 vddp vdd vss bagel_sa
xsa15 rbl15 rblref sae sae_late sae_late_b rd refresh sd15 q15 vddp vdd vss bagel_sa

* loads, the write driver on sd and wbl and a capture flop on q
* wbl2 is driven from its source above, so its driver works into a node of its own
xwdrv0 vss vss ref sd0 wen wbl0 vddp vss bagel_wdrv
cw_sd0 sd0 0 1.7f
xcapture0 captured0 captured_n0 clk q0 vdd vdd vss sg13g2_dfrbp_1
cw_q0 q0 0 8f
xwdrv1 vss vss ref sd1 wen wbl1 vddp vss bagel_wdrv
cw_sd1 sd1 0 1.7f
xcapture1 captured1 captured_n1 clk q1 vdd vdd vss sg13g2_dfrbp_1
cw_q1 q1 0 8f
xwdrv2 vss vss ref sd2 wen wbl_free2 vddp vss bagel_wdrv
cw_sd2 sd2 0 1.7f
xcapture2 captured2 captured_n2 clk q2 vdd vdd vss sg13g2_dfrbp_1
cw_q2 q2 0 8f
xwdrv3 vss vss ref sd3 wen wbl3 vddp vss bagel_wdrv
cw_sd3 sd3 0 1.7f
xcapture3 captured3 captured_n3 clk q3 vdd vdd vss sg13g2_dfrbp_1
cw_q3 q3 0 8f
xwdrv4 vss vss ref sd4 wen wbl4 vddp vss bagel_wdrv
cw_sd4 sd4 0 1.7f
xcapture4 captured4 captured_n4 clk q4 vdd vdd vss sg13g2_dfrbp_1
cw_q4 q4 0 8f
xwdrv5 vss vss ref sd5 wen wbl5 vddp vss bagel_wdrv
cw_sd5 sd5 0 1.7f
xcapture5 captured5 captured_n5 clk q5 vdd vdd vss sg13g2_dfrbp_1
cw_q5 q5 0 8f
xwdrv6 vss vss ref sd6 wen wbl6 vddp vss bagel_wdrv
cw_sd6 sd6 0 1.7f
xcapture6 captured6 captured_n6 clk q6 vdd vdd vss sg13g2_dfrbp_1
cw_q6 q6 0 8f
xwdrv7 vss vss ref sd7 wen wbl7 vddp vss bagel_wdrv
cw_sd7 sd7 0 1.7f
xcapture7 captured7 captured_n7 clk q7 vdd vdd vss sg13g2_dfrbp_1
cw_q7 q7 0 8f
xwdrv8 vss vss ref sd8 wen wbl8 vddp vss bagel_wdrv
cw_sd8 sd8 0 1.7f
xcapture8 captured8 captured_n8 clk q8 vdd vdd vss sg13g2_dfrbp_1
cw_q8 q8 0 8f
xwdrv9 vss vss ref sd9 wen wbl9 vddp vss bagel_wdrv
cw_sd9 sd9 0 1.7f
xcapture9 captured9 captured_n9 clk q9 vdd vdd vss sg13g2_dfrbp_1
cw_q9 q9 0 8f
xwdrv10 vss vss ref sd10 wen wbl10 vddp vss bagel_wdrv
cw_sd10 sd10 0 1.7f
xcapture10 captured10 captured_n10 clk q10 vdd vdd vss sg13g2_dfrbp_1
cw_q10 q10 0 8f
xwdrv11 vss vss ref sd11 wen wbl11 vddp vss bagel_wdrv
cw_sd11 sd11 0 1.7f
xcapture11 captured11 captured_n11 clk q11 vdd vdd vss sg13g2_dfrbp_1
cw_q11 q11 0 8f
xwdrv12 vss vss ref sd12 wen wbl12 vddp vss bagel_wdrv
cw_sd12 sd12 0 1.7f
xcapture12 captured12 captured_n12 clk q12 vdd vdd vss sg13g2_dfrbp_1
cw_q12 q12 0 8f
xwdrv13 vss vss ref sd13 wen wbl13 vddp vss bagel_wdrv
cw_sd13 sd13 0 1.7f
xcapture13 captured13 captured_n13 clk q13 vdd vdd vss sg13g2_dfrbp_1
cw_q13 q13 0 8f
xwdrv14 vss vss ref sd14 wen wbl14 vddp vss bagel_wdrv
cw_sd14 sd14 0 1.7f
xcapture14 captured14 captured_n14 clk q14 vdd vdd vss sg13g2_dfrbp_1
cw_q14 q14 0 8f
xwdrv15 vss vss ref sd15 wen wbl15 vddp vss bagel_wdrv
cw_sd15 sd15 0 1.7f
xcapture15 captured15 captured_n15 clk q15 vdd vdd vss sg13g2_dfrbp_1
cw_q15 q15 0 8f

* stored data
* even columns hold 0 in row 0 under fourteen full highs, the worst leak for a 0, and a weak
* high in row 1. odd columns hold a weak high in row 0 over zeros, the slowest 1, and 0 in row 1.
* column 15 holds the real-cell case in row 0 instead of the weak high.
* each sense latch and q latch starts opposite to its first read, so both reads flip them.
.ic v(xarray.xr0c0.sn)=0 v(xarray.xr1c0.sn)={weak_high} v(xarray.xr2c0.sn)={vdd} v(xarray.xr3c0.sn)={vdd} v(xarray.xr4c0.sn)={vdd} v(xarray.xr5c0.sn)={vdd}
+ v(xarray.xr6c0.sn)={vdd} v(xarray.xr7c0.sn)={vdd} v(xarray.xr8c0.sn)={vdd} v(xarray.xr9c0.sn)={vdd} v(xarray.xr10c0.sn)={vdd}
+ v(xarray.xr11c0.sn)={vdd} v(xarray.xr12c0.sn)={vdd} v(xarray.xr13c0.sn)={vdd} v(xarray.xr14c0.sn)={vdd} v(xarray.xr15c0.sn)={vdd}
.ic v(xarray.xr0c1.sn)={weak_high} v(xarray.xr1c1.sn)=0 v(xarray.xr2c1.sn)=0 v(xarray.xr3c1.sn)=0 v(xarray.xr4c1.sn)=0 v(xarray.xr5c1.sn)=0
+ v(xarray.xr6c1.sn)=0 v(xarray.xr7c1.sn)=0 v(xarray.xr8c1.sn)=0 v(xarray.xr9c1.sn)=0 v(xarray.xr10c1.sn)=0
+ v(xarray.xr11c1.sn)=0 v(xarray.xr12c1.sn)=0 v(xarray.xr13c1.sn)=0 v(xarray.xr14c1.sn)=0 v(xarray.xr15c1.sn)=0
.ic v(xarray.xr0c2.sn)=0 v(xarray.xr1c2.sn)={weak_high} v(xarray.xr2c2.sn)={vdd} v(xarray.xr3c2.sn)={vdd} v(xarray.xr4c2.sn)={vdd} v(xarray.xr5c2.sn)={vdd}
+ v(xarray.xr6c2.sn)={vdd} v(xarray.xr7c2.sn)={vdd} v(xarray.xr8c2.sn)={vdd} v(xarray.xr9c2.sn)={vdd} v(xarray.xr10c2.sn)={vdd}
+ v(xarray.xr11c2.sn)={vdd} v(xarray.xr12c2.sn)={vdd} v(xarray.xr13c2.sn)={vdd} v(xarray.xr14c2.sn)={vdd} v(xarray.xr15c2.sn)={vdd}
.ic v(xarray.xr0c3.sn)={weak_high} v(xarray.xr1c3.sn)=0 v(xarray.xr2c3.sn)=0 v(xarray.xr3c3.sn)=0 v(xarray.xr4c3.sn)=0 v(xarray.xr5c3.sn)=0
+ v(xarray.xr6c3.sn)=0 v(xarray.xr7c3.sn)=0 v(xarray.xr8c3.sn)=0 v(xarray.xr9c3.sn)=0 v(xarray.xr10c3.sn)=0
+ v(xarray.xr11c3.sn)=0 v(xarray.xr12c3.sn)=0 v(xarray.xr13c3.sn)=0 v(xarray.xr14c3.sn)=0 v(xarray.xr15c3.sn)=0
.ic v(xarray.xr0c4.sn)=0 v(xarray.xr1c4.sn)={weak_high} v(xarray.xr2c4.sn)={vdd} v(xarray.xr3c4.sn)={vdd} v(xarray.xr4c4.sn)={vdd} v(xarray.xr5c4.sn)={vdd}
+ v(xarray.xr6c4.sn)={vdd} v(xarray.xr7c4.sn)={vdd} v(xarray.xr8c4.sn)={vdd} v(xarray.xr9c4.sn)={vdd} v(xarray.xr10c4.sn)={vdd}
+ v(xarray.xr11c4.sn)={vdd} v(xarray.xr12c4.sn)={vdd} v(xarray.xr13c4.sn)={vdd} v(xarray.xr14c4.sn)={vdd} v(xarray.xr15c4.sn)={vdd}
.ic v(xarray.xr0c5.sn)={weak_high} v(xarray.xr1c5.sn)=0 v(xarray.xr2c5.sn)=0 v(xarray.xr3c5.sn)=0 v(xarray.xr4c5.sn)=0 v(xarray.xr5c5.sn)=0
+ v(xarray.xr6c5.sn)=0 v(xarray.xr7c5.sn)=0 v(xarray.xr8c5.sn)=0 v(xarray.xr9c5.sn)=0 v(xarray.xr10c5.sn)=0
+ v(xarray.xr11c5.sn)=0 v(xarray.xr12c5.sn)=0 v(xarray.xr13c5.sn)=0 v(xarray.xr14c5.sn)=0 v(xarray.xr15c5.sn)=0
.ic v(xarray.xr0c6.sn)=0 v(xarray.xr1c6.sn)={weak_high} v(xarray.xr2c6.sn)={vdd} v(xarray.xr3c6.sn)={vdd} v(xarray.xr4c6.sn)={vdd} v(xarray.xr5c6.sn)={vdd}
+ v(xarray.xr6c6.sn)={vdd} v(xarray.xr7c6.sn)={vdd} v(xarray.xr8c6.sn)={vdd} v(xarray.xr9c6.sn)={vdd} v(xarray.xr10c6.sn)={vdd}
+ v(xarray.xr11c6.sn)={vdd} v(xarray.xr12c6.sn)={vdd} v(xarray.xr13c6.sn)={vdd} v(xarray.xr14c6.sn)={vdd} v(xarray.xr15c6.sn)={vdd}
.ic v(xarray.xr0c7.sn)={weak_high} v(xarray.xr1c7.sn)=0 v(xarray.xr2c7.sn)=0 v(xarray.xr3c7.sn)=0 v(xarray.xr4c7.sn)=0 v(xarray.xr5c7.sn)=0
+ v(xarray.xr6c7.sn)=0 v(xarray.xr7c7.sn)=0 v(xarray.xr8c7.sn)=0 v(xarray.xr9c7.sn)=0 v(xarray.xr10c7.sn)=0
+ v(xarray.xr11c7.sn)=0 v(xarray.xr12c7.sn)=0 v(xarray.xr13c7.sn)=0 v(xarray.xr14c7.sn)=0 v(xarray.xr15c7.sn)=0
.ic v(xarray.xr0c8.sn)=0 v(xarray.xr1c8.sn)={weak_high} v(xarray.xr2c8.sn)={vdd} v(xarray.xr3c8.sn)={vdd} v(xarray.xr4c8.sn)={vdd} v(xarray.xr5c8.sn)={vdd}
+ v(xarray.xr6c8.sn)={vdd} v(xarray.xr7c8.sn)={vdd} v(xarray.xr8c8.sn)={vdd} v(xarray.xr9c8.sn)={vdd} v(xarray.xr10c8.sn)={vdd}
+ v(xarray.xr11c8.sn)={vdd} v(xarray.xr12c8.sn)={vdd} v(xarray.xr13c8.sn)={vdd} v(xarray.xr14c8.sn)={vdd} v(xarray.xr15c8.sn)={vdd}
.ic v(xarray.xr0c9.sn)={weak_high} v(xarray.xr1c9.sn)=0 v(xarray.xr2c9.sn)=0 v(xarray.xr3c9.sn)=0 v(xarray.xr4c9.sn)=0 v(xarray.xr5c9.sn)=0
+ v(xarray.xr6c9.sn)=0 v(xarray.xr7c9.sn)=0 v(xarray.xr8c9.sn)=0 v(xarray.xr9c9.sn)=0 v(xarray.xr10c9.sn)=0
+ v(xarray.xr11c9.sn)=0 v(xarray.xr12c9.sn)=0 v(xarray.xr13c9.sn)=0 v(xarray.xr14c9.sn)=0 v(xarray.xr15c9.sn)=0
.ic v(xarray.xr0c10.sn)=0 v(xarray.xr1c10.sn)={weak_high} v(xarray.xr2c10.sn)={vdd} v(xarray.xr3c10.sn)={vdd} v(xarray.xr4c10.sn)={vdd} v(xarray.xr5c10.sn)={vdd}
+ v(xarray.xr6c10.sn)={vdd} v(xarray.xr7c10.sn)={vdd} v(xarray.xr8c10.sn)={vdd} v(xarray.xr9c10.sn)={vdd} v(xarray.xr10c10.sn)={vdd}
+ v(xarray.xr11c10.sn)={vdd} v(xarray.xr12c10.sn)={vdd} v(xarray.xr13c10.sn)={vdd} v(xarray.xr14c10.sn)={vdd} v(xarray.xr15c10.sn)={vdd}
.ic v(xarray.xr0c11.sn)={weak_high} v(xarray.xr1c11.sn)=0 v(xarray.xr2c11.sn)=0 v(xarray.xr3c11.sn)=0 v(xarray.xr4c11.sn)=0 v(xarray.xr5c11.sn)=0
+ v(xarray.xr6c11.sn)=0 v(xarray.xr7c11.sn)=0 v(xarray.xr8c11.sn)=0 v(xarray.xr9c11.sn)=0 v(xarray.xr10c11.sn)=0
+ v(xarray.xr11c11.sn)=0 v(xarray.xr12c11.sn)=0 v(xarray.xr13c11.sn)=0 v(xarray.xr14c11.sn)=0 v(xarray.xr15c11.sn)=0
.ic v(xarray.xr0c12.sn)=0 v(xarray.xr1c12.sn)={weak_high} v(xarray.xr2c12.sn)={vdd} v(xarray.xr3c12.sn)={vdd} v(xarray.xr4c12.sn)={vdd} v(xarray.xr5c12.sn)={vdd}
+ v(xarray.xr6c12.sn)={vdd} v(xarray.xr7c12.sn)={vdd} v(xarray.xr8c12.sn)={vdd} v(xarray.xr9c12.sn)={vdd} v(xarray.xr10c12.sn)={vdd}
+ v(xarray.xr11c12.sn)={vdd} v(xarray.xr12c12.sn)={vdd} v(xarray.xr13c12.sn)={vdd} v(xarray.xr14c12.sn)={vdd} v(xarray.xr15c12.sn)={vdd}
.ic v(xarray.xr0c13.sn)={weak_high} v(xarray.xr1c13.sn)=0 v(xarray.xr2c13.sn)=0 v(xarray.xr3c13.sn)=0 v(xarray.xr4c13.sn)=0 v(xarray.xr5c13.sn)=0
+ v(xarray.xr6c13.sn)=0 v(xarray.xr7c13.sn)=0 v(xarray.xr8c13.sn)=0 v(xarray.xr9c13.sn)=0 v(xarray.xr10c13.sn)=0
+ v(xarray.xr11c13.sn)=0 v(xarray.xr12c13.sn)=0 v(xarray.xr13c13.sn)=0 v(xarray.xr14c13.sn)=0 v(xarray.xr15c13.sn)=0
.ic v(xarray.xr0c14.sn)=0 v(xarray.xr1c14.sn)={weak_high} v(xarray.xr2c14.sn)={vdd} v(xarray.xr3c14.sn)={vdd} v(xarray.xr4c14.sn)={vdd} v(xarray.xr5c14.sn)={vdd}
+ v(xarray.xr6c14.sn)={vdd} v(xarray.xr7c14.sn)={vdd} v(xarray.xr8c14.sn)={vdd} v(xarray.xr9c14.sn)={vdd} v(xarray.xr10c14.sn)={vdd}
+ v(xarray.xr11c14.sn)={vdd} v(xarray.xr12c14.sn)={vdd} v(xarray.xr13c14.sn)={vdd} v(xarray.xr14c14.sn)={vdd} v(xarray.xr15c14.sn)={vdd}
.ic v(xarray.xr0c15.sn)={test_level} v(xarray.xr1c15.sn)=0 v(xarray.xr2c15.sn)=0 v(xarray.xr3c15.sn)=0 v(xarray.xr4c15.sn)=0 v(xarray.xr5c15.sn)=0
+ v(xarray.xr6c15.sn)=0 v(xarray.xr7c15.sn)=0 v(xarray.xr8c15.sn)=0 v(xarray.xr9c15.sn)=0 v(xarray.xr10c15.sn)=0
+ v(xarray.xr11c15.sn)=0 v(xarray.xr12c15.sn)=0 v(xarray.xr13c15.sn)=0 v(xarray.xr14c15.sn)=0 v(xarray.xr15c15.sn)=0
.ic v(xsa0.q_i)={vdd} v(xsa0.q_b)=0 v(sd0)={vdd} v(xsa0.sd_b)=0
.ic v(xsa1.q_i)=0 v(xsa1.q_b)={vdd} v(sd1)=0 v(xsa1.sd_b)={vdd}
.ic v(xsa2.q_i)={vdd} v(xsa2.q_b)=0 v(sd2)={vdd} v(xsa2.sd_b)=0
.ic v(xsa3.q_i)=0 v(xsa3.q_b)={vdd} v(sd3)=0 v(xsa3.sd_b)={vdd}
.ic v(xsa4.q_i)={vdd} v(xsa4.q_b)=0 v(sd4)={vdd} v(xsa4.sd_b)=0
.ic v(xsa5.q_i)=0 v(xsa5.q_b)={vdd} v(sd5)=0 v(xsa5.sd_b)={vdd}
.ic v(xsa6.q_i)={vdd} v(xsa6.q_b)=0 v(sd6)={vdd} v(xsa6.sd_b)=0
.ic v(xsa7.q_i)=0 v(xsa7.q_b)={vdd} v(sd7)=0 v(xsa7.sd_b)={vdd}
.ic v(xsa8.q_i)={vdd} v(xsa8.q_b)=0 v(sd8)={vdd} v(xsa8.sd_b)=0
.ic v(xsa9.q_i)=0 v(xsa9.q_b)={vdd} v(sd9)=0 v(xsa9.sd_b)={vdd}
.ic v(xsa10.q_i)={vdd} v(xsa10.q_b)=0 v(sd10)={vdd} v(xsa10.sd_b)=0
.ic v(xsa11.q_i)=0 v(xsa11.q_b)={vdd} v(sd11)=0 v(xsa11.sd_b)={vdd}
.ic v(xsa12.q_i)={vdd} v(xsa12.q_b)=0 v(sd12)={vdd} v(xsa12.sd_b)=0
.ic v(xsa13.q_i)=0 v(xsa13.q_b)={vdd} v(sd13)=0 v(xsa13.sd_b)={vdd}
.ic v(xsa14.q_i)={vdd} v(xsa14.q_b)=0 v(sd14)={vdd} v(xsa14.sd_b)=0
.ic v(xsa15.q_i)=0 v(xsa15.q_b)={vdd} v(sd15)=0 v(xsa15.sd_b)={vdd}

.save v(vdd) v(clk) v(rwl0) v(rwl1) v(sae) v(pclk) v(rblref) v(rbl0) v(rbl1)
+ v(xsa0.bit) v(xsa0.ref) v(xsa1.bit) v(xsa1.ref) v(xsa0.set) v(xsa0.reset) v(xsa1.set) v(xsa1.reset)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(sd0) v(sd1) v(sd2) v(sd3) v(sd4) v(sd5) v(sd6) v(sd7) v(sd8) v(sd9) v(sd10) v(sd11) v(sd12) v(sd13) v(sd14) v(sd15)
+ v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7) v(captured8) v(captured9) v(captured10) v(captured11) v(captured12) v(captured13) v(captured14) v(captured15)
+ v(rbl2) v(rbl3) v(wbl2) v(rbl15) v(xsa15.bit) v(xsa15.ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* level of the real cell in column 15 for 60 mv below rblref at sae, from short runs through the
* first sae. the stored 0 and the weak high of the other columns bound it, and each run narrows
* the bound by false position. the runs end 0.6 ns after sae at ss, where it rises at 4.6 ns.
tran 5p 5.2n 0 10p
let half = v(vdd)[0] / 2
meas tran t_probe when v(sae)=$&half rise=1
meas tran ref_probe find v(rblref) at=$&t_probe
meas tran low_probe find v(rbl0) at=$&t_probe
meas tran high_probe find v(rbl1) at=$&t_probe
meas tran test_probe find v(rbl15) at=$&t_probe
let level_low = 0
let below_low = ref_probe - low_probe - 0.06
let level_high = v(vdd)[0] - 0.1
let below_high = ref_probe - high_probe - 0.06
let level_try = v(vdd)[0] / 2
let below_try = ref_probe - test_probe - 0.06
repeat 3
  if below_try lt 0
    let level_low = level_try
    let below_low = below_try
  else
    let level_high = level_try
    let below_high = below_try
  end
  let level_try = level_low - below_low * (level_high - level_low) / (below_high - below_low)
  set level_low = $&level_low
  set below_low = $&below_low
  set level_high = $&level_high
  set below_high = $&below_high
  set level_try = $&level_try
  alterparam test_level = $level_try
  reset
  tran 5p 5.2n 0 10p
  let half = v(vdd)[0] / 2
  meas tran t_probe when v(sae)=$&half rise=1
  meas tran ref_probe find v(rblref) at=$&t_probe
  meas tran test_probe find v(rbl15) at=$&t_probe
  let level_low = $level_low
  let below_low = $below_low
  let level_high = $level_high
  let below_high = $below_high
  let level_try = $level_try
  let below_try = ref_probe - test_probe - 0.06
end
if below_try lt 0
  let level_low = level_try
  let below_low = below_try
else
  let level_high = level_try
  let below_high = below_try
end
let level_try = level_low - below_low * (level_high - level_low) / (below_high - below_low)
set level_try = $&level_try
alterparam test_level = $level_try
reset
tran 5p 22.8n 0 10p
wrdata bitline.txt v(clk) v(rwl0) v(rwl1) v(sae) v(pclk) v(rblref) v(rbl0) v(rbl1) v(xsa0.bit) v(xsa0.ref) v(xsa1.bit) v(xsa1.ref) v(q0) v(q1) v(sd0) v(sd1)
let half = v(vdd)[0] / 2

* read timing
meas tran t_clk1 when v(clk)=$&half rise=1
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_rwl1 when v(rwl0)=$&half rise=1
meas tran t_rwl2 when v(rwl1)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_off1 when v(rwl0)=$&half fall=1
meas tran t_off2 when v(rwl1)=$&half fall=1
meas tran t_release1 when v(sae)=$&half fall=1
meas tran t_release2 when v(sae)=$&half fall=2
let t_sae_ns = max(t_sae1 - t_clk1, t_sae2 - t_clk2) * 1e9
let t_rwl_sae_ns = min(t_sae1 - t_rwl1, t_sae2 - t_rwl2) * 1e9
let t_sae_rwl_off_ns = min(t_off1 - t_sae1, t_off2 - t_sae2) * 1e9

* margins when sae rises
* row 0 puts the 0 on rbl0 and the weak high on rbl1, row 1 the other way round
meas tran ref_base find v(rblref) at=$&t_rwl1
meas tran low_base find v(rbl0) at=$&t_rwl1
meas tran high_base find v(rbl1) at=$&t_rwl1
meas tran ref_first find v(rblref) at=$&t_sae1
meas tran low_first find v(rbl0) at=$&t_sae1
meas tran high_first find v(rbl1) at=$&t_sae1
meas tran ref_second find v(rblref) at=$&t_sae2
meas tran low_second find v(rbl1) at=$&t_sae2
meas tran high_second find v(rbl0) at=$&t_sae2
let margin_low_mv = min(low_first - ref_first, low_second - ref_second) * 1000
let margin_high_mv = min(ref_first - high_first, ref_second - high_second) * 1000
let dv_ref_mv = (ref_base - ref_first) * 1000
let dv_high_mv = (high_base - high_first) * 1000
let dv_low_mv = (low_base - low_first) * 1000

* early rates, rblref over its first 100 mv against the weak high over its first 200 mv
let ref_drop = ref_base - v(rblref)
let high_drop = high_base - v(rbl1)
meas tran t_ref100 when ref_drop=0.1 rise=1
meas tran t_high200 when high_drop=0.2 rise=1
let rate_ratio = 0.5 * (t_high200 - t_rwl1) / (t_ref100 - t_rwl1)

* what the latch sees, its private nodes as the tail starts to conduct
let quarter = v(vdd)[0] / 4
meas tran t_tail1 when v(sae)=$&quarter rise=1
meas tran t_tail2 when v(sae)=$&quarter rise=2
let split0 = v(xsa0.bit) - v(xsa0.ref)
let split1 = v(xsa1.ref) - v(xsa1.bit)
meas tran split_low_first find split0 at=$&t_tail1
meas tran split_high_first find split1 at=$&t_tail1
meas tran split_high_second find split0 at=$&t_tail2
meas tran split_low_second find split1 at=$&t_tail2
let split_high_mv = min(split_high_first, -split_high_second) * 1000
let split_low_mv = min(split_low_first, -split_low_second) * 1000

* earliest sae that would leave 100 mv on both sides, first read
let both = ((v(rbl0) - v(rblref)) ge 0.1) and ((v(rblref) - v(rbl1)) ge 0.1) and (time lt t_release1)
let t_both = vecmin(time * both + (1 - both))

* reconnection after sae falls
* the set and reset inputs that must stay low, and q and sd, up to the next rising edge
meas tran glitch_a max v(xsa0.set) from=$&t_release1 to=11.9n
meas tran glitch_b max v(xsa1.reset) from=$&t_release1 to=11.9n
meas tran glitch_c max v(xsa0.reset) from=$&t_release2 to=21.9n
meas tran glitch_d max v(xsa1.set) from=$&t_release2 to=21.9n
let latch_input_glitch_mv = max(max(glitch_a, glitch_b), max(glitch_c, glitch_d)) * 1000
meas tran q_a max v(q0) from=$&t_release1 to=11.9n
meas tran q_b min v(q1) from=$&t_release1 to=11.9n
meas tran q_c min v(q0) from=$&t_release2 to=21.9n
meas tran q_d max v(q1) from=$&t_release2 to=21.9n
let q_disturb_mv = max(max(q_a, v(vdd)[0] - q_b), max(v(vdd)[0] - q_c, q_d)) * 1000
meas tran sd_a max v(sd0) from=$&t_release1 to=11.9n
meas tran sd_b min v(sd1) from=$&t_release1 to=11.9n
meas tran sd_c min v(sd0) from=$&t_release2 to=21.9n
meas tran sd_d max v(sd1) from=$&t_release2 to=21.9n
let sd_disturb_mv = max(max(sd_a, v(vdd)[0] - sd_b), max(v(vdd)[0] - sd_c, sd_d)) * 1000

* precharge restored before the second read
meas tran ref_left find v(rblref) at=11.9n
meas tran low_left find v(rbl0) at=11.9n
meas tran high_left find v(rbl1) at=11.9n
let restore_mv = (v(vdd)[0] - min(ref_left, min(low_left, high_left))) * 1000

* data at the end of each cycle, and in the capture flops after the next edge
let read_errors = 0 * half
let checked = 0 * half
foreach col 0 2 4 6 8 10 12 14
  meas tran q_first_$col find v(q$col) at=11.9n
  meas tran sd_first_$col find v(sd$col) at=11.9n
  meas tran q_second_$col find v(q$col) at=21.9n
  meas tran sd_second_$col find v(sd$col) at=21.9n
  meas tran captured_first_$col find v(captured$col) at=21.9n
  meas tran captured_second_$col find v(captured$col) at=22.7n
  let read_errors = read_errors + (q_first_$col gt half) + (sd_first_$col gt half) + (captured_first_$col gt half)
  let read_errors = read_errors + (q_second_$col lt half) + (sd_second_$col lt half) + (captured_second_$col lt half)
  let checked = checked + 1 + 0 * q_first_$col * sd_first_$col * q_second_$col * sd_second_$col * captured_first_$col * captured_second_$col
end
foreach col 1 3 5 7 9 11 13 15
  meas tran q_first_$col find v(q$col) at=11.9n
  meas tran sd_first_$col find v(sd$col) at=11.9n
  meas tran q_second_$col find v(q$col) at=21.9n
  meas tran sd_second_$col find v(sd$col) at=21.9n
  meas tran captured_first_$col find v(captured$col) at=21.9n
  meas tran captured_second_$col find v(captured$col) at=22.7n
  let read_errors = read_errors + (q_first_$col lt half) + (sd_first_$col lt half) + (captured_first_$col lt half)
  let read_errors = read_errors + (q_second_$col gt half) + (sd_second_$col gt half) + (captured_second_$col gt half)
  let checked = checked + 1 + 0 * q_first_$col * sd_first_$col * q_second_$col * sd_second_$col * captured_first_$col * captured_second_$col
end

* step on a floating rbl when wbl2 falls, its own column and the neighbour to its right
meas tran own_before find v(rbl2) at=5.45n
meas tran own_after find v(rbl2) at=6.4n
meas tran neighbour_before find v(rbl3) at=5.45n
meas tran neighbour_after find v(rbl3) at=6.4n
let rbl_step_mv = (own_before - own_after) * 1000
let rbl_step_neighbour_mv = (neighbour_before - neighbour_after) * 1000

* real cell in column 15, rbl15 against rblref and the latch's private nodes as sae rises
let real_input = v(rblref) - v(rbl15)
let real_pair = v(xsa15.bit) - v(xsa15.ref)
let t_resolve1 = t_sae1 + 0.15e-9
meas tran real_below find real_input at=$&t_sae1
meas tran real_split find real_pair at=$&t_sae1
meas tran real_resolved find real_pair at=$&t_resolve1
let real_level = $level_try
let real_below_mv = real_below * 1000
let real_split_mv = real_split * 1000
let real_resolved_mv = real_resolved * 1000

print t_sae_ns t_rwl_sae_ns t_sae_rwl_off_ns
print dv_ref_mv dv_high_mv dv_low_mv rate_ratio margin_low_mv margin_high_mv split_low_mv split_high_mv
if t_both lt 1
  let t_margin_ns = (t_both - t_rwl1) * 1e9
  print t_margin_ns
else
  echo no time in the first read leaves 100 mv on both sides
end
print restore_mv latch_input_glitch_mv q_disturb_mv sd_disturb_mv
if checked eq 16
  print read_errors
else
  echo only $&checked of 16 columns were measured
end
print rbl_step_mv rbl_step_neighbour_mv
if (real_below_mv ge 55) and (real_below_mv le 65)
  print real_level real_below_mv real_split_mv real_resolved_mv
else
  echo the real cell left rbl15 $&real_below_mv mV below rblref at sae, outside 55 mV to 65 mV
end
.endc
.end
