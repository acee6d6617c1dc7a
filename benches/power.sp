power
.include ../cells/bagel_power.spice

* supplies, controller flops on their own rail so that vdd carries the block alone
vvdd vdd 0 {vdd}
vvss vss 0 0
vctrl vctrl 0 {vdd}

* clock pin, rising edges centred on every 10 ns from 10 ns
vclk clk_in 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_in clk 50

* power-down pin
* released at the falling edge of 15 ns, asserted 1.0 ns ahead of the 70 ns edge, released again 1.0 ns ahead of 150 ns
vpd pd_in 0 pwl(0 {vdd} 14.95n {vdd} 15.05n 0 68.95n 0 69.05n {vdd} 148.95n {vdd} 149.05n 0)
rpd pd_in pd 50

xpower clk pd clkg pdi vddp vdd vss bagel_power

* clkg over 100 um of wire to the controller, twenty flops and the clock-gating cell
cclkg_near clkg 0 8.5f
rclkg clkg clkg_load 50
cclkg_far clkg_load 0 8.5f
xflop0 q0 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop1 q1 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop2 q2 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop3 q3 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop4 q4 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop5 q5 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop6 q6 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop7 q7 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop8 q8 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop9 q9 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop10 q10 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop11 q11 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop12 q12 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop13 q13 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop14 q14 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop15 q15 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop16 q16 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop17 q17 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop18 q18 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xflop19 q19 clkg_load vss vctrl vctrl vss sg13g2_dfrbpq_1
xgate gclk clkg_load vctrl vctrl vss sg13g2_lgcp_1

* pdi to the level shifters' pull-downs and 100 um of wire
cpdi pdi 0 17f
xpull0 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull1 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull2 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull3 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull4 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull5 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull6 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull7 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull8 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull9 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull10 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull11 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull12 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull13 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull14 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull15 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpull16 vss pdi vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* periphery on vddp, through a meter
vmeter vddp periphery 0

* the row decoder's two clock inverters are all that the periphery hangs on clkg
xclock_b clk_b clkg_load periphery vss sg13g2_inv_1
xprecharge_b pclk_b clkg_load periphery vss sg13g2_inv_1
xprecharge_drive pclk pclk_b periphery vss sg13g2_inv_4

* clocked periphery, drawing about 0.6 pc at each clock edge
xbuffer clk_i clk_b periphery vss sg13g2_inv_2
xbuffer_b clk_ib clk_i periphery vss sg13g2_inv_2
xrise0 rise0 clk_i periphery vss sg13g2_inv_4
xrise1 rise1 clk_i periphery vss sg13g2_inv_4
xrise2 rise2 clk_i periphery vss sg13g2_inv_4
xrise3 rise3 clk_i periphery vss sg13g2_inv_4
xfall0 fall0 clk_ib periphery vss sg13g2_inv_4
xfall1 fall1 clk_ib periphery vss sg13g2_inv_4
xfall2 fall2 clk_ib periphery vss sg13g2_inv_4
xfall3 fall3 clk_ib periphery vss sg13g2_inv_4
crise0 rise0 0 125f
crise1 rise1 0 125f
crise2 rise2 0 125f
crise3 rise3 0 125f
cfall0 fall0 0 125f
cfall1 fall1 0 125f
cfall2 fall2 0 125f
cfall3 fall3 0 125f

* read bitlines behind the clocked precharge, sixteen lines of 20 ff as one, and rblref with the sense inputs
xprecharge bitlines pclk periphery periphery sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.48u ps=20.48u
cbitlines bitlines 0 320f
xprecharge_ref rblref pclk periphery periphery sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
crblref rblref 0 60f

* node capacitance of the quiet periphery
cquiet periphery 0 500f

.control
set num_threads=1
save v(clk) v(pd) v(clkg) v(clkg_load) v(pdi) v(vddp) v(bitlines) v(rblref) i(vvdd) i(vmeter)
tran 50p 165n
meas tran vdd find v(vddp) at=40n

* wake from the falling edge
meas tran t_pd1 when v(pd)={vdd/2} fall=1
meas tran t_up1 when v(vddp)={0.98*vdd} rise=1 td=15n
meas tran t_bit1 when v(bitlines)={0.98*vdd} rise=1 td=15n
meas tran t_ref1 when v(rblref)={0.98*vdd} rise=1 td=15n
meas tran t_pdi1 when v(pdi)={vdd/2} fall=1
meas tran i_wake_peak1 min i(vvdd) from=15n to=30n

* wake 1.0 ns ahead of a rising edge
meas tran t_pd2 when v(pd)={vdd/2} fall=2
meas tran t_up2 when v(vddp)={0.98*vdd} rise=1 td=149n
meas tran t_bit2 when v(bitlines)={0.98*vdd} rise=1 td=149n
meas tran t_ref2 when v(rblref)={0.98*vdd} rise=1 td=149n
meas tran t_pdi2 when v(pdi)={vdd/2} fall=2
meas tran i_wake_peak2 min i(vvdd) from=149n to=165n

let t_vddp_ns = max(t_up1 - t_pd1, t_up2 - t_pd2) * 1e9
let t_bitline_ns = max(max(t_bit1 - t_pd1, t_ref1 - t_pd1), max(t_bit2 - t_pd2, t_ref2 - t_pd2)) * 1e9
let t_pdi_ns = max(t_pdi1 - t_pd1, t_pdi2 - t_pd2) * 1e9
let i_inrush_ma = -min(i_wake_peak1, i_wake_peak2) * 1e3

* running, four cycles after the wake
meas tran vddp_min min v(vddp) from=30n to=69n
let droop_mv = (vdd - vddp_min) * 1e3
meas tran i_load avg i(vmeter) from=30n to=70n
meas tran i_load_peak max i(vmeter) from=30n to=70n
let i_load_ua = i_load * 1e6
let i_peak_ma = i_load_peak * 1e3

* clock pin to the far end of clkg, in a running cycle and at the edge after the second wake
meas tran t_clk50 when v(clk)={vdd/2} rise=1 td=49n
meas tran t_clkg50 when v(clkg_load)={vdd/2} rise=1 td=49n
meas tran t_clk150 when v(clk)={vdd/2} rise=1 td=149n
meas tran t_clkg150 when v(clkg_load)={vdd/2} rise=1 td=149n
let t_clkg_ns = max(t_clkg50 - t_clk50, t_clkg150 - t_clk150) * 1e9

* clkg quiet in power-down and between each change of pd and the next rising edge
meas tran clkg_off1 max v(clkg_load) from=0.5n to=19.9n
meas tran clkg_off2 max v(clkg_load) from=66n to=149.9n
let clkg_off_mv = max(clkg_off1, clkg_off2) * 1e3

* power-down with the clock running
* the leak is taken between clock edges, because the full-cycle average carries a few na of integration error from the edges
meas tran t_pd_on when v(pd)={vdd/2} rise=1
meas tran t_down when v(vddp)={0.1*vdd} fall=1 td=69n
let t_off_ns = (t_down - t_pd_on) * 1e9
meas tran vddp_down max v(vddp) from=107.5n to=137.5n
meas tran i_cycles avg i(vvdd) from=107.5n to=137.5n
meas tran i_quiet_high avg i(vvdd) from=111.5n to=114.5n
meas tran i_quiet_low avg i(vvdd) from=116.5n to=119.5n
let i_standby_na = -(i_quiet_high + i_quiet_low) / 2 * 1e9
let i_cycle_na = -i_cycles * 1e9
let vddp_down_mv = vddp_down * 1e3

let errors = (t_vddp_ns gt 11) + (t_bitline_ns gt 11) + (clkg_off_mv gt 0.1 * vdd * 1e3) + (vddp_down_mv gt 0.1 * vdd * 1e3)

print errors t_vddp_ns t_bitline_ns t_pdi_ns i_inrush_ma droop_mv i_load_ua i_peak_ma t_clkg_ns clkg_off_mv t_off_ns i_standby_na i_cycle_na vddp_down_mv
.endc
.end
