cell_core: the bit cell with a core write device, for comparison
.include ../cells/bagel_array.spice

* comparison cell
* the write device as a gate array of core transistors would have it, thin oxide at minimum
* length, on a wordline at vdd. storage device, read device and capacitor as in bagel_bitcell.
.subckt core_bitcell wwl rwl wbl rbl vss
xwrite wbl wwl sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xstore mid sn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.029p as=0.051p pd=0.68u ps=0.98u
xread rbl rwl mid vss sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.029p pd=0.98u ps=0.68u
xcap vss sn cap_cmim w=2.83u l=2.83u
.ends core_bitcell

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write a high, then hold with wbl low
vwwl wwl_in 0 pwl(0 0 1n 0 1.1n {vdd} 3.1n {vdd} 3.2n 0)
rwwl wwl_in wwl 50
vwbl wbl_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 4.2n {vdd} 4.3n 0)
rwbl wbl_in wbl 50
vrwl rwl_in 0 0
rrwl rwl_in rwl 50
vrbl rbl_in 0 {vdd}
rrbl rbl_in rbl 50

* wire, as extracted from the drawn array
cwwl wwl 0 15.9f
crwl rwl 0 17.9f
cwbl wbl 0 15.3f
crbl rbl 0 15.4f

xcell wwl rwl wbl rbl vss core_bitcell
.ic v(xcell.sn)=0

.control
set num_threads=1
save v(xcell.sn) @n.xcell.xwrite.nsg13_lv_nmos[ids]
tran 10p 10.005u 0 20n
meas tran v_before find v(xcell.sn) at=3.05n
meas tran v_node_0 find v(xcell.sn) at=3.7n
meas tran v_node_1us find v(xcell.sn) at=1u
meas tran v_node_10us find v(xcell.sn) at=10.005u
meas tran channel find @n.xcell.xwrite.nsg13_lv_nmos[ids] at=5n
let i_write_na = abs(channel) * 1e9
let loss_10us_mv = (v_node_0 - v_node_10us) * 1000
print v_before v_node_0 v_node_1us v_node_10us loss_10us_mv i_write_na
.endc
.end
