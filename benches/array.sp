array
.include ../cells/bagel_array.spice
.include ../cells/bagel_precharge.spice
.include ../cells/bagel_sa.spice

* weak high, 100 mv below vdd, as left after 10 us at ff and 85 c
.param weak_high = {vdd - 0.1}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write every row with 0 in even and a high in odd columns, then row 15 the other way round.
* row 15 then holds a weak high over zeros, the slowest 1, and a 0 under fifteen highs, the worst leak.
vwwl_all wwl_all 0 pwl(0 0 0.5n 0 0.6n {vwl} 2.6n {vwl} 2.7n 0)
vwwl15 wwl15_in 0 pwl(0 0 0.5n 0 0.6n {vwl} 2.6n {vwl} 2.7n 0 3.5n 0 3.6n {vwl} 5.6n {vwl} 5.7n 0)
vwbl_even wbl_even 0 pwl(0 0 3.0n 0 3.1n {weak_high} 6.0n {weak_high} 6.1n 0)
vwbl_odd wbl_odd 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.0n {vdd} 3.1n 0)
rwwl0 wwl_all wwl0 50
rwwl1 wwl_all wwl1 50
rwwl2 wwl_all wwl2 50
rwwl3 wwl_all wwl3 50
rwwl4 wwl_all wwl4 50
rwwl5 wwl_all wwl5 50
rwwl6 wwl_all wwl6 50
rwwl7 wwl_all wwl7 50
rwwl8 wwl_all wwl8 50
rwwl9 wwl_all wwl9 50
rwwl10 wwl_all wwl10 50
rwwl11 wwl_all wwl11 50
rwwl12 wwl_all wwl12 50
rwwl13 wwl_all wwl13 50
rwwl14 wwl_all wwl14 50
rwwl15 wwl15_in wwl15 50
rwbl0 wbl_even wbl0 50
rwbl1 wbl_odd wbl1 50
rwbl2 wbl_even wbl2 50
rwbl3 wbl_odd wbl3 50
rwbl4 wbl_even wbl4 50
rwbl5 wbl_odd wbl5 50
rwbl6 wbl_even wbl6 50
rwbl7 wbl_odd wbl7 50
rwbl8 wbl_even wbl8 50
rwbl9 wbl_odd wbl9 50
rwbl10 wbl_even wbl10 50
rwbl11 wbl_odd wbl11 50
rwbl12 wbl_even wbl12 50
rwbl13 wbl_odd wbl13 50
rwbl14 wbl_even wbl14 50
rwbl15 wbl_odd wbl15 50

* read row 15 once the precharge is off
vpclk pclk_in 0 pwl(0 0 6.3n 0 6.4n {vdd})
rpclk pclk_in pclk 50
vrwl15 rwl15_in 0 pwl(0 0 6.5n 0 6.6n {vdd})
rrwl15 rwl15_in rwl15 50
rrwl0 vss rwl0 50
rrwl1 vss rwl1 50
rrwl2 vss rwl2 50
rrwl3 vss rwl3 50
rrwl4 vss rwl4 50
rrwl5 vss rwl5 50
rrwl6 vss rwl6 50
rrwl7 vss rwl7 50
rrwl8 vss rwl8 50
rrwl9 vss rwl9 50
rrwl10 vss rwl10 50
rrwl11 vss rwl11 50
rrwl12 vss rwl12 50
rrwl13 vss rwl13 50
rrwl14 vss rwl14 50
rsae vss sae 50
rsae_late vss sae_late 50
rsae_late_b vdd sae_late_b 50
rrefresh vss refresh 50
rrd vss rd 50

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vdd vss bagel_array
xprecharge pclk rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vdd bagel_precharge

* sense amplifiers as the bitline loads, sae low so their isolation devices conduct
xsa0 rbl0 rblref sae sae_late sae_late_b rd refresh sd0 q0 vdd vdd vss bagel_sa
xsa1 rbl1 rblref sae sae_late sae_late_b rd refresh sd1 q1 vdd vdd vss bagel_sa
xsa2 rbl2 rblref sae sae_late sae_late_b rd refresh sd2 q2 vdd vdd vss bagel_sa
xsa3 rbl3 rblref sae sae_late sae_late_b rd refresh sd3 q3 vdd vdd vss bagel_sa
xsa4 rbl4 rblref sae sae_late sae_late_b rd refresh sd4 q4 vdd vdd vss bagel_sa
xsa5 rbl5 rblref sae sae_late sae_late_b rd refresh sd5 q5 vdd vdd vss bagel_sa
xsa6 rbl6 rblref sae sae_late sae_late_b rd refresh sd6 q6 vdd vdd vss bagel_sa
xsa7 rbl7 rblref sae sae_late sae_late_b rd refresh sd7 q7 vdd vdd vss bagel_sa
xsa8 rbl8 rblref sae sae_late sae_late_b rd refresh sd8 q8 vdd vdd vss bagel_sa
xsa9 rbl9 rblref sae sae_late sae_late_b rd refresh sd9 q9 vdd vdd vss bagel_sa
xsa10 rbl10 rblref sae sae_late sae_late_b rd refresh sd10 q10 vdd vdd vss bagel_sa
xsa11 rbl11 rblref sae sae_late sae_late_b rd refresh sd11 q11 vdd vdd vss bagel_sa
xsa12 rbl12 rblref sae sae_late sae_late_b rd refresh sd12 q12 vdd vdd vss bagel_sa
xsa13 rbl13 rblref sae sae_late sae_late_b rd refresh sd13 q13 vdd vdd vss bagel_sa
xsa14 rbl14 rblref sae sae_late sae_late_b rd refresh sd14 q14 vdd vdd vss bagel_sa
xsa15 rbl15 rblref sae sae_late sae_late_b rd refresh sd15 q15 vdd vdd vss bagel_sa

.control
set num_threads=1
save v(vdd) v(rwl15) v(rblref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
tran 5p 8.5n 0 10p
let half = v(vdd)[0] / 2
meas tran t_rwl when v(rwl15)=$&half rise=1

* sae fires once a stored high has taken 0.2 v to 0.4 v off rbl. on this array that is 0.4 ns to
* 0.75 ns after rwl at ss and earlier at the other corners, where both sides keep growing until
* about 1 ns, so one sample at 0.5 ns stands for sae at every corner
let t_at = t_rwl + 0.5e-9
meas tran ref_at find v(rblref) at=$&t_at
meas tran rbl0_at find v(rbl0) at=$&t_at
meas tran rbl1_at find v(rbl1) at=$&t_at
meas tran rbl2_at find v(rbl2) at=$&t_at
meas tran rbl3_at find v(rbl3) at=$&t_at
meas tran rbl4_at find v(rbl4) at=$&t_at
meas tran rbl5_at find v(rbl5) at=$&t_at
meas tran rbl6_at find v(rbl6) at=$&t_at
meas tran rbl7_at find v(rbl7) at=$&t_at
meas tran rbl8_at find v(rbl8) at=$&t_at
meas tran rbl9_at find v(rbl9) at=$&t_at
meas tran rbl10_at find v(rbl10) at=$&t_at
meas tran rbl11_at find v(rbl11) at=$&t_at
meas tran rbl12_at find v(rbl12) at=$&t_at
meas tran rbl13_at find v(rbl13) at=$&t_at
meas tran rbl14_at find v(rbl14) at=$&t_at
meas tran rbl15_at find v(rbl15) at=$&t_at

* the slowest high (even columns) and the lowest 0 (odd columns)
let high = rbl0_at
let low = rbl1_at
let high = (high + rbl2_at + abs(high - rbl2_at)) / 2
let high = (high + rbl4_at + abs(high - rbl4_at)) / 2
let high = (high + rbl6_at + abs(high - rbl6_at)) / 2
let high = (high + rbl8_at + abs(high - rbl8_at)) / 2
let high = (high + rbl10_at + abs(high - rbl10_at)) / 2
let high = (high + rbl12_at + abs(high - rbl12_at)) / 2
let high = (high + rbl14_at + abs(high - rbl14_at)) / 2
let low = (low + rbl3_at - abs(low - rbl3_at)) / 2
let low = (low + rbl5_at - abs(low - rbl5_at)) / 2
let low = (low + rbl7_at - abs(low - rbl7_at)) / 2
let low = (low + rbl9_at - abs(low - rbl9_at)) / 2
let low = (low + rbl11_at - abs(low - rbl11_at)) / 2
let low = (low + rbl13_at - abs(low - rbl13_at)) / 2
let low = (low + rbl15_at - abs(low - rbl15_at)) / 2
let margin_high_mv = (ref_at - high) * 1000
let margin_low_mv = (low - ref_at) * 1000
let margin_mv = (margin_high_mv + margin_low_mv - abs(margin_high_mv - margin_low_mv)) / 2
print margin_high_mv margin_low_mv margin_mv
.endc
.end
