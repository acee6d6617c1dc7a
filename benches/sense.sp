sense
.include ../cells/bagel_array.spice
.include ../cells/bagel_rowdec.spice
.include ../cells/bagel_precharge.spice
.include ../cells/bagel_sa.spice
.include ../cells/bagel_wdrv.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvwl vwl 0 {vwl}
vvss vss 0 0

* clock, rising edges at 5 ns and every 10 ns, reading row 0 in every cycle
* the row decoder times precharge, rwl and sae exactly as in the macro
vclk clk_in 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_in clk 50
vrd rd_in 0 {vdd}
rrd rd_in rd 50
* the sense latches are written on every read here, so each read checks sd as well as q
vrefresh refresh_in 0 {vdd}
rrefresh refresh_in refresh 50
rra0 vss ra0 50
rra1 vss ra1 50
rra2 vss ra2 50
rra3 vss ra3 50
rwr vss wr 50
rref vss ref 50
rpd vss pd 50

* wire, the array's lines as extracted from its layout
cw_clk clk 0 17f
cw_ra0 ra0 0 17f
cw_ra1 ra1 0 17f
cw_ra2 ra2 0 17f
cw_ra3 ra3 0 17f
cw_wr wr 0 17f
cw_ref ref 0 11.9f
cw_pclk pclk 0 11.9f
cw_rwl0 rwl0 0 17.9f
cw_wwl0 wwl0 0 15.9f
cw_rwl1 rwl1 0 17.9f
cw_wwl1 wwl1 0 15.9f
cw_rwl2 rwl2 0 17.9f
cw_wwl2 wwl2 0 15.9f
cw_rwl3 rwl3 0 17.9f
cw_wwl3 wwl3 0 15.9f
cw_rwl4 rwl4 0 17.9f
cw_wwl4 wwl4 0 15.9f
cw_rwl5 rwl5 0 17.9f
cw_wwl5 wwl5 0 15.9f
cw_rwl6 rwl6 0 17.9f
cw_wwl6 wwl6 0 15.9f
cw_rwl7 rwl7 0 17.9f
cw_wwl7 wwl7 0 15.9f
cw_rwl8 rwl8 0 17.9f
cw_wwl8 wwl8 0 15.9f
cw_rwl9 rwl9 0 17.9f
cw_wwl9 wwl9 0 15.9f
cw_rwl10 rwl10 0 17.9f
cw_wwl10 wwl10 0 15.9f
cw_rwl11 rwl11 0 17.9f
cw_wwl11 wwl11 0 15.9f
cw_rwl12 rwl12 0 17.9f
cw_wwl12 wwl12 0 15.9f
cw_rwl13 rwl13 0 17.9f
cw_wwl13 wwl13 0 15.9f
cw_rwl14 rwl14 0 17.9f
cw_wwl14 wwl14 0 15.9f
cw_rwl15 rwl15 0 17.9f
cw_wwl15 wwl15 0 15.9f
cw_rbl0 rbl0 0 15.4f
cw_rbl1 rbl1 0 15.4f
cw_rbl2 rbl2 0 15.4f
cw_rbl3 rbl3 0 15.4f
cw_rbl4 rbl4 0 15.4f
cw_rbl5 rbl5 0 15.4f
cw_rbl6 rbl6 0 15.4f
cw_rbl7 rbl7 0 15.4f
cw_rbl8 rbl8 0 15.4f
cw_rbl9 rbl9 0 15.4f
cw_rbl10 rbl10 0 15.4f
cw_rbl11 rbl11 0 15.4f
cw_rbl12 rbl12 0 15.4f
cw_rbl13 rbl13 0 15.4f
cw_rbl14 rbl14 0 15.4f
cw_rbl15 rbl15 0 15.4f
cw_rblref rblref 0 15.4f

xrowdec ra0 ra1 ra2 ra3 rd wr ref clk pd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wen sae sae_late sae_late_b sense_refresh pclk vddp vwl vdd vss bagel_rowdec

* dummy column
xref0 rwl0 rblref vddp vss bagel_dummy
xref1 rwl1 rblref vddp vss bagel_dummy
xref2 rwl2 rblref vddp vss bagel_dummy
xref3 rwl3 rblref vddp vss bagel_dummy
xref4 rwl4 rblref vddp vss bagel_dummy
xref5 rwl5 rblref vddp vss bagel_dummy
xref6 rwl6 rblref vddp vss bagel_dummy
xref7 rwl7 rblref vddp vss bagel_dummy
xref8 rwl8 rblref vddp vss bagel_dummy
xref9 rwl9 rblref vddp vss bagel_dummy
xref10 rwl10 rblref vddp vss bagel_dummy
xref11 rwl11 rblref vddp vss bagel_dummy
xref12 rwl12 rblref vddp vss bagel_dummy
xref13 rwl13 rblref vddp vss bagel_dummy
xref14 rwl14 rblref vddp vss bagel_dummy
xref15 rwl15 rblref vddp vss bagel_dummy

* column under test, 60 mv below then above rblref from just after rwl rises to the falling edge
* the follower copies rblref, so the offset holds at the moment sae rises whatever rblref does
efollow follow 0 rblref 0 1
voffset test_in follow pwl(0n 0 6.2n 0 6.4n -60m 10n -60m 10.2n 0 16.2n 0 16.4n 60m 20n 60m 20.2n 0)
rtest test_in rbl7 50
xcell0 wwl0 rwl0 vss rbl7 vss bagel_bitcell
xcell1 wwl1 rwl1 vss rbl7 vss bagel_bitcell
xcell2 wwl2 rwl2 vss rbl7 vss bagel_bitcell
xcell3 wwl3 rwl3 vss rbl7 vss bagel_bitcell
xcell4 wwl4 rwl4 vss rbl7 vss bagel_bitcell
xcell5 wwl5 rwl5 vss rbl7 vss bagel_bitcell
xcell6 wwl6 rwl6 vss rbl7 vss bagel_bitcell
xcell7 wwl7 rwl7 vss rbl7 vss bagel_bitcell
xcell8 wwl8 rwl8 vss rbl7 vss bagel_bitcell
xcell9 wwl9 rwl9 vss rbl7 vss bagel_bitcell
xcell10 wwl10 rwl10 vss rbl7 vss bagel_bitcell
xcell11 wwl11 rwl11 vss rbl7 vss bagel_bitcell
xcell12 wwl12 rwl12 vss rbl7 vss bagel_bitcell
xcell13 wwl13 rwl13 vss rbl7 vss bagel_bitcell
xcell14 wwl14 rwl14 vss rbl7 vss bagel_bitcell
xcell15 wwl15 rwl15 vss rbl7 vss bagel_bitcell

* the storage nodes start at the stored 0. left free, only femtoampere leaks set them, and the
* operating point failed at ss for some mismatch draws.
.ic v(xcell0.sn)=0 v(xcell1.sn)=0 v(xcell2.sn)=0 v(xcell3.sn)=0 v(xcell4.sn)=0 v(xcell5.sn)=0 v(xcell6.sn)=0 v(xcell7.sn)=0
.ic v(xcell8.sn)=0 v(xcell9.sn)=0 v(xcell10.sn)=0 v(xcell11.sn)=0 v(xcell12.sn)=0 v(xcell13.sn)=0 v(xcell14.sn)=0 v(xcell15.sn)=0

* neighbours 100 mv on the other side of rblref, so all fifteen latches kick rblref against the column
* under test
vneighbour neighbour_in follow pwl(0n 0 6.2n 0 6.4n 100m 10n 100m 10.2n 0 16.2n 0 16.4n -100m 20n -100m 20.2n 0)
rrbl0 neighbour_in rbl0 50
rrbl1 neighbour_in rbl1 50
rrbl2 neighbour_in rbl2 50
rrbl3 neighbour_in rbl3 50
rrbl4 neighbour_in rbl4 50
rrbl5 neighbour_in rbl5 50
rrbl6 neighbour_in rbl6 50
rrbl8 neighbour_in rbl8 50
rrbl9 neighbour_in rbl9 50
rrbl10 neighbour_in rbl10 50
rrbl11 neighbour_in rbl11 50
rrbl12 neighbour_in rbl12 50
rrbl13 neighbour_in rbl13 50
rrbl14 neighbour_in rbl14 50
rrbl15 neighbour_in rbl15 50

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

* loads, the write driver that takes sd next and a capture flop on the column under test, their
* input capacitance elsewhere; the driver is idle, its write bitline carries the array's wire
xwdrv7 vss vss ref sd7 wen wbl7 vddp vss bagel_wdrv
cw_wbl7 wbl7 0 15.3f
xcapture7 captured7 captured_n7 clk q7 vdd vdd vss sg13g2_dfrbp_1
cw_sd0 sd0 0 3.5f
cw_q0 q0 0 10f
cw_sd1 sd1 0 3.5f
cw_q1 q1 0 10f
cw_sd2 sd2 0 3.5f
cw_q2 q2 0 10f
cw_sd3 sd3 0 3.5f
cw_q3 q3 0 10f
cw_sd4 sd4 0 3.5f
cw_q4 q4 0 10f
cw_sd5 sd5 0 3.5f
cw_q5 q5 0 10f
cw_sd6 sd6 0 3.5f
cw_q6 q6 0 10f
cw_sd7 sd7 0 1.7f
cw_q7 q7 0 8f
cw_sd8 sd8 0 3.5f
cw_q8 q8 0 10f
cw_sd9 sd9 0 3.5f
cw_q9 q9 0 10f
cw_sd10 sd10 0 3.5f
cw_q10 q10 0 10f
cw_sd11 sd11 0 3.5f
cw_q11 q11 0 10f
cw_sd12 sd12 0 3.5f
cw_q12 q12 0 10f
cw_sd13 sd13 0 3.5f
cw_q13 q13 0 10f
cw_sd14 sd14 0 3.5f
cw_q14 q14 0 10f
cw_sd15 sd15 0 3.5f
cw_q15 q15 0 10f

.control
set num_threads=1
save v(vdd) v(rwl0) v(sae) v(rblref) v(rbl7) v(q7) v(sd7) v(xsa7.bit) v(xsa7.ref)
tran 10p 25n 0 0.2n
let split = v(xsa7.bit) - v(xsa7.ref)
let applied = v(rbl7) - v(rblref)
let half = v(vdd)[0] / 2

* decisions, read 0.15 ns after sae on the private nodes and before the next edge on q and sd
* the first cycle puts rbl7 below rblref and reads 1, the second reads 0
* every figure starts from a measured value, so a failed run leaves it undefined
let wrong = 0 * half
let checked = 0 * half
let t_rwl_sae = 0 * half
foreach cycle 1 2
  meas tran t_rwl_$cycle when v(rwl0)=$&half rise=$cycle
  meas tran t_sae_$cycle when v(sae)=$&half rise=$cycle
  let t_resolve = t_sae_$cycle + 0.15e-9
  let t_sample = 4.8e-9 + 10e-9 * $cycle
  meas tran q_$cycle find v(q7) at=$&t_sample
  meas tran sd_$cycle find v(sd7) at=$&t_sample
  meas tran split_$cycle find split at=$&t_resolve
  let t_at_sae = t_sae_$cycle
  meas tran applied_$cycle find applied at=$&t_at_sae
  meas tran split_sae_$cycle find split at=$&t_at_sae
  let t_rwl_sae = max(t_rwl_sae, t_sae_$cycle - t_rwl_$cycle)
  let checked = checked + 1 + 0 * q_$cycle * sd_$cycle * split_$cycle * applied_$cycle * split_sae_$cycle
end
let wrong = wrong + ((q_1 lt half) or (sd_1 lt half))
let wrong = wrong + ((q_2 gt half) or (sd_2 gt half))
let resolved_mv = min(-split_1, split_2) * 1000
let applied_min_mv = min(-applied_1, applied_2) * 1000
let applied_max_mv = max(-applied_1, applied_2) * 1000
let split_sae_min_mv = min(-split_sae_1, split_sae_2) * 1000
let split_sae_max_mv = max(-split_sae_1, split_sae_2) * 1000

* a sample whose applied difference left 60 mv +- 5 mv at sae gives no decision figure
if checked eq 2
  let t_rwl_sae_ns = t_rwl_sae * 1e9
  * the latch nodes' split as sae rises, beside the difference applied to rbl7 and rblref
  print applied_min_mv applied_max_mv split_sae_min_mv split_sae_max_mv resolved_mv t_rwl_sae_ns
  if (applied_min_mv ge 55) and (applied_max_mv le 65)
    print wrong
  else
    echo applied difference outside 55 mV to 65 mV at sae
  end
else
  echo only $&checked of 2 decisions were measured
end
.endc
.end
