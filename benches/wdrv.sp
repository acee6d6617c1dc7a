wdrv
.include ../cells/bagel_array.spice
.include ../cells/bagel_wdrv.spice

* wclk insertion after the clock pin, latest by supply (0.95 ns at 1.08 v, 0.6 ns at 1.2 v, 0.4 ns at 1.32 v), earliest 0.4 ns
.param t_late = {vdd < 1.14 ? 0.95n : (vdd < 1.26 ? 0.6n : 0.4n)}
.param t_early = 0.4n
.param t_margin = 0.2n
.csparam t_margin_ns = {t_margin * 1e9}

* hold edges at 10 and 60 ns run wclk this much past its latest, so a kept bit there shows the margin
.param t10 = {10n + t_late + t_margin}
.param t20 = {20n + t_late}
.param t40 = {40n + t_early}
.param t60 = {60n + t_late + t_margin}
.param t70 = {70n + t_late}
.param t80 = {80n + t_early}

* supplies
vvddp vddp 0 {vdd}
vvss vss 0 0

* write clock, clock pin edges at 10, 20, 40, 60, 70 and 80 ns (refresh at 30 and 50 ns)
vwclk wclk_in 0 pwl(0 0 {t10} 0 {t10 + 0.1n} {vdd} {t10 + 5n} {vdd} {t10 + 5.1n} 0
+ {t20} 0 {t20 + 0.1n} {vdd} {t20 + 5n} {vdd} {t20 + 5.1n} 0
+ {t40} 0 {t40 + 0.1n} {vdd} {t40 + 5n} {vdd} {t40 + 5.1n} 0
+ {t60} 0 {t60 + 0.1n} {vdd} {t60 + 5n} {vdd} {t60 + 5.1n} 0
+ {t70} 0 {t70 + 0.1n} {vdd} {t70 + 5n} {vdd} {t70 + 5.1n} 0
+ {t80} 0 {t80 + 0.1n} {vdd} {t80 + 5n} {vdd} {t80 + 5.1n} 0)
rwclk wclk_in wclk 50
cwclk wclk 0 5f

* data at the pin
* falls in hold at 10 ns, rises at setup before 40 ns and falls in hold after it,
* rises in hold at 60 ns, falls at setup before 80 ns and rises in hold after it
vd d_in 0 pwl(0 0 0.9n 0 1n {vdd} 10.2n {vdd} 10.3n 0
+ 38.5n 0 38.6n {vdd} 40.2n {vdd} 40.3n 0
+ 60.2n 0 60.3n {vdd} 78.5n {vdd} 78.6n 0 80.2n 0 80.3n {vdd})
rd d_in d 50
cd d 0 5f

* refresh cycles at 30 and 50 ns, sense latch 1 then 0
vref ref_in 0 pwl(0 0 30.4n 0 30.5n {vdd} 40.4n {vdd} 40.5n 0 50.4n 0 50.5n {vdd} 60.4n {vdd} 60.5n 0)
rref ref_in ref 50
vsd sd_in 0 pwl(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0)
rsd sd_in sd 50

* write window from 0.5 ns after each falling edge to 9.5 ns
vwen wen_in 0 pulse(0 {vdd} 15.5n 100p 100p 3.9n 10n)
rwen wen_in wen 50
cwen wen 0 10f

* write wordline of row 0, 0.3 ns after wen for 3 ns
vwwl wwl_in 0 pulse(0 {vwl} 15.8n 100p 100p 2.9n 10n)
rwwl wwl_in wwl 50
cwwl wwl 0 12f

xdriver wclk d ref sd wen wbl vddp vss bagel_wdrv

* column of cells and wire
cwbl wbl 0 15.3f
xcell0 wwl vss wbl rbl vss bagel_bitcell
xcell1 vss vss wbl rbl vss bagel_bitcell
xcell2 vss vss wbl rbl vss bagel_bitcell
xcell3 vss vss wbl rbl vss bagel_bitcell
xcell4 vss vss wbl rbl vss bagel_bitcell
xcell5 vss vss wbl rbl vss bagel_bitcell
xcell6 vss vss wbl rbl vss bagel_bitcell
xcell7 vss vss wbl rbl vss bagel_bitcell
xcell8 vss vss wbl rbl vss bagel_bitcell
xcell9 vss vss wbl rbl vss bagel_bitcell
xcell10 vss vss wbl rbl vss bagel_bitcell
xcell11 vss vss wbl rbl vss bagel_bitcell
xcell12 vss vss wbl rbl vss bagel_bitcell
xcell13 vss vss wbl rbl vss bagel_bitcell
xcell14 vss vss wbl rbl vss bagel_bitcell
xcell15 vss vss wbl rbl vss bagel_bitcell
vrbl rbl 0 {vdd}

.control
set num_threads=1
save v(vddp) v(wbl) v(wen) v(wclk) v(xdriver.wclk_b) v(xdriver.dq) v(xdriver.d_flop)
tran 5p 90n
meas tran vdd find v(vddp) at=1n

* captured bit after each clock pin edge, 1 0 0 1 1 0 1 0
meas tran dq10 find v(xdriver.dq) at=13n
meas tran dq20 find v(xdriver.dq) at=23n
meas tran dq30 find v(xdriver.dq) at=33n
meas tran dq40 find v(xdriver.dq) at=43n
meas tran dq50 find v(xdriver.dq) at=53n
meas tran dq60 find v(xdriver.dq) at=63n
meas tran dq70 find v(xdriver.dq) at=73n
meas tran dq80 find v(xdriver.dq) at=83n
let half = vdd / 2
let bit_errors = (dq10 lt half) + (dq20 gt half) + (dq30 gt half) + (dq40 lt half) + (dq50 lt half) + (dq60 gt half) + (dq70 lt half) + (dq80 gt half)

* bitline at the end of each window, 1 0 1 1 0 0 1 0
meas tran wbl10 find v(wbl) at=19.3n
meas tran wbl20 find v(wbl) at=29.3n
meas tran wbl30 find v(wbl) at=39.3n
meas tran wbl40 find v(wbl) at=49.3n
meas tran wbl50 find v(wbl) at=59.3n
meas tran wbl60 find v(wbl) at=69.3n
meas tran wbl70 find v(wbl) at=79.3n
meas tran wbl80 find v(wbl) at=89.3n
let high = 0.98 * vdd
let low = 0.02 * vdd
let window_errors = (wbl10 lt high) + (wbl20 gt low) + (wbl30 lt high) + (wbl40 lt high) + (wbl50 gt low) + (wbl60 gt low) + (wbl70 lt high) + (wbl80 gt low)

* bitline low while wen is low, across every wclk edge
meas tran idle0 max v(wbl) from=0.5n to=15.4n
meas tran idle20 max v(wbl) from=20.1n to=25.4n
meas tran idle30 max v(wbl) from=30.1n to=35.4n
meas tran idle40 max v(wbl) from=40.1n to=45.4n
meas tran idle50 max v(wbl) from=50.1n to=55.4n
meas tran idle60 max v(wbl) from=60.1n to=65.4n
meas tran idle70 max v(wbl) from=70.1n to=75.4n
meas tran idle80 max v(wbl) from=80.1n to=85.4n
let v_wbl_idle_mv = max(max(max(idle0, idle20), max(idle30, idle40)), max(max(idle50, idle60), max(idle70, idle80))) * 1e3
let idle_errors = (idle0 gt low) + (idle20 gt low) + (idle30 gt low) + (idle40 gt low) + (idle50 gt low) + (idle60 gt low) + (idle70 gt low) + (idle80 gt low)

let errors = bit_errors + window_errors + idle_errors

* bitline edges into the column, write of 1 at 10 ns, refresh of 1 at 30 ns
meas tran rise10 trig v(wbl) val={0.1*vdd} td=15n rise=1 targ v(wbl) val={0.9*vdd} td=15n rise=1
meas tran rise30 trig v(wbl) val={0.1*vdd} td=35n rise=1 targ v(wbl) val={0.9*vdd} td=35n rise=1
meas tran fall10 trig v(wbl) val={0.9*vdd} td=15n fall=1 targ v(wbl) val={0.1*vdd} td=15n fall=1
meas tran fall30 trig v(wbl) val={0.9*vdd} td=35n fall=1 targ v(wbl) val={0.1*vdd} td=35n fall=1
let t_wbl_rise_ns = max(rise10, rise30) * 1e9
let t_wbl_fall_ns = max(fall10, fall30) * 1e9

* wen to a settled bitline
meas tran on10 trig v(wen) val={vdd/2} td=15n rise=1 targ v(wbl) val={0.98*vdd} td=15n rise=1
meas tran on30 trig v(wen) val={vdd/2} td=35n rise=1 targ v(wbl) val={0.98*vdd} td=35n rise=1
meas tran off10 trig v(wen) val={vdd/2} td=15n fall=1 targ v(wbl) val={0.02*vdd} td=15n fall=1
meas tran off30 trig v(wen) val={vdd/2} td=35n fall=1 targ v(wbl) val={0.02*vdd} td=35n fall=1
let t_wbl_on_ns = max(on10, on30) * 1e9
let t_wbl_off_ns = max(off10, off30) * 1e9

* d at the master after it has closed on the late wclk of the hold edges, and ahead of the early wclk of the setup edges
meas tran close10 when v(xdriver.wclk_b)={vdd/2} td=10n fall=1
meas tran dflop10 when v(xdriver.d_flop)={vdd/2} td=10n fall=1
meas tran close60 when v(xdriver.wclk_b)={vdd/2} td=60n fall=1
meas tran dflop60 when v(xdriver.d_flop)={vdd/2} td=60n rise=1
meas tran wclk40 when v(wclk)={vdd/2} td=40n rise=1
meas tran dflop40 when v(xdriver.d_flop)={vdd/2} td=38n rise=1
meas tran wclk80 when v(wclk)={vdd/2} td=80n rise=1
meas tran dflop80 when v(xdriver.d_flop)={vdd/2} td=78n fall=1
let t_hold_slack_ns = min(dflop10 - close10, dflop60 - close60) * 1e9
let t_setup_slack_ns = min(wclk40 - dflop40, wclk80 - dflop80) * 1e9

* the hold edges already run t_margin past the latest wclk
let t_hold_margin_ns = t_margin_ns + t_hold_slack_ns

print errors bit_errors window_errors idle_errors t_hold_margin_ns t_wbl_rise_ns t_wbl_fall_ns t_wbl_on_ns t_wbl_off_ns t_hold_slack_ns t_setup_slack_ns v_wbl_idle_mv
.endc
.end
