precharge
.include ../cells/bagel_array.spice
.include ../cells/bagel_precharge.spice
.include ../cells/bagel_sa.spice
.include ../cells/bagel_rowdec.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvss vss 0 0

* clock, falling at 1 ns, through the row decoder's pclk buffers
vclk clk_in 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0)
rclk clk_in clk 50
cw_clk clk 0 17f
xpclk_b clk pclk_b vddp vss bagel_rowdec_inv wn=0.6u wp=1.2u
xpclk pclk_b pclk vddp vss bagel_rowdec_inv wn=3u wp=6u
xreplica_pre vddp pclk vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* row under test, the drawn array and the sense amplifier inputs as its load
xprecharge pclk rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vddp bagel_precharge
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vddp vss bagel_array
rsae vss sae 50
rsae_late vss sae_late 50
rsae_late_b vddp sae_late_b 50
rrefresh vss refresh 50
rrd vss rd 50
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

* rbl15 fully discharged, the others and rblref precharged
.ic v(rbl15)=0

.control
set num_threads=1
save v(clk) v(pclk) v(rbl15) v(vddp)
tran 5p 5n 0 10p
let half = v(vddp)[0] / 2
let level = v(vddp)[0] - 0.05
let t_restored = -1
meas tran t_fall when v(clk)=$&half fall=1
meas tran t_restored when v(rbl15)=$&level rise=1
if t_restored gt t_fall
  let restore_ns = (t_restored - t_fall) * 1e9
  print restore_ns
else
  echo rbl15 is not within 50 mv of vddp by the end of the run
end
.endc
.end
