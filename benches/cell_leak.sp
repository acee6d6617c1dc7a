cell_leak
.include ../cells/bagel_array.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write a high, then hold with wbl low
vwwl wwl_in 0 pwl(0 0 1n 0 1.1n {vwl} 3.1n {vwl} 3.2n 0)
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

xcell wwl rwl wbl rbl vss bagel_bitcell

* only femtoampere leaks define the storage node before the write, so it starts at the stored 0
.ic v(xcell.sn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcell.sn) @n.xcell.xstore.nsg13_lv_nmos[ige] @n.xcell.xwrite.nsg13_hv_nmos[ids] @n.xcell.xwrite.nsg13_hv_nmos[ijs] @n.xcell.xwrite.nsg13_hv_nmos[ijd] @n.xcell.xwrite.nsg13_hv_nmos[sdint]
tran 10p 10.005u 0 20n
wrdata cell_leak.txt v(xcell.sn)

* node
meas tran v_before find v(xcell.sn) at=3.05n
meas tran v_node_0 find v(xcell.sn) at=3.7n
meas tran v_node_10us find v(xcell.sn) at=10.005u
let dv_wwl_fall_mv = (v_before - v_node_0) * 1000

* leakage after the write, from the psp operating-point outputs
* psp swaps source and drain when vds < 0, so sdint picks the junction and the sign at the storage node.
meas tran gate find @n.xcell.xstore.nsg13_lv_nmos[ige] at=5n
meas tran channel find @n.xcell.xwrite.nsg13_hv_nmos[ids] at=5n
meas tran junction_s find @n.xcell.xwrite.nsg13_hv_nmos[ijs] at=5n
meas tran junction_d find @n.xcell.xwrite.nsg13_hv_nmos[ijd] at=5n
meas tran swap find @n.xcell.xwrite.nsg13_hv_nmos[sdint] at=5n
let outer = (1 + swap) / 2
let i_gate_na = gate * 1e9
let i_write_na = -swap * channel * 1e9
let i_junction_na = -(outer * junction_s + (1 - outer) * junction_d) * 1e9

print i_gate_na i_write_na i_junction_na v_node_0 v_node_10us dv_wwl_fall_mv
.endc
.end
