* bagel_rowdec

.subckt bagel_rowdec_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends bagel_rowdec_inv

* input a sits next to the output in both stacks
.subckt bagel_rowdec_nand2 a b y vdd vss wn=0.5u wp=0.5u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.19e-6} pd={2*wn+0.68e-6} ps={2*wn+0.38e-6}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.19e-6} as={wn*0.34e-6} pd={2*wn+0.38e-6} ps={2*wn+0.68e-6}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends bagel_rowdec_nand2

.subckt bagel_rowdec_nand3 a b c y vdd vss wn=0.6u wp=0.5u
xna y a mid_a vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.19e-6} pd={2*wn+0.68e-6} ps={2*wn+0.38e-6}
xnb mid_a b mid_b vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.19e-6} as={wn*0.19e-6} pd={2*wn+0.38e-6} ps={2*wn+0.38e-6}
xnc mid_b c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.19e-6} as={wn*0.34e-6} pd={2*wn+0.38e-6} ps={2*wn+0.68e-6}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends bagel_rowdec_nand3

.subckt bagel_rowdec_nor2 a b y vdd vss wn=0.3u wp=0.9u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
xpa y a mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.19e-6} pd={2*wp+0.68e-6} ps={2*wp+0.38e-6}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.19e-6} as={wp*0.34e-6} pd={2*wp+0.38e-6} ps={2*wp+0.68e-6}
.ends bagel_rowdec_nor2

* y = not ((a1 or a2) and b)
.subckt bagel_rowdec_oai21 a1 a2 b y vdd vss
xna1 mid a1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xna2 mid a2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xnb y b mid vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xpa1 stack a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.228p as=0.408p pd=1.58u ps=3.08u
xpa2 y a2 stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends bagel_rowdec_oai21

.subckt bagel_rowdec_shifter in in_b pd pd_hv_b wwl vwl vss

* pull-downs
* wide for speed, since their gates see only vddp against a pmos driven by the full vwl swing
xset x in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xreset y in_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* power-down
* y is pulled low and x high together, so the wordline falls whatever vddp does and without the
* whole turn-off time that xload_x alone would need. xpower_down must still win against xload_y
* fully on at sf, with 1.08 v on its gate and 3.6 v on vwl.
xpower_down y pd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpower_down_p x pd_hv_b vwl vwl sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* cross-coupled loads
xload_x x y vwl vwl sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_y y x vwl vwl sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wordline driver
xdrive_p wwl x vwl vwl sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdrive_n wwl x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bagel_rowdec_shifter

.subckt bagel_rowdec_row select_b fire_b write_pulse clk_i clk_b pd pd_hv_b rwl wwl vddp vwl vss

* read wordline driver
xread select_b fire_b rwl vddp vss bagel_rowdec_nor2 wn=0.5u wp=1.5u

* write select latch, open while clk is high
xopen_p1 open_p select_b vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u
xopen_p2 write_select clk_b open_p vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xopen_n2 write_select clk_i open_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xopen_n1 open_n select_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u
xselect_b write_select write_select_b vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u
xhold_p1 hold_p write_select_b vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u
xhold_p2 write_select clk_i hold_p vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xhold_n2 write_select clk_b hold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xhold_n1 hold_n write_select_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u

* write wordline
xwrite write_pulse write_select in_b vddp vss bagel_rowdec_nand2 wn=1.2u wp=1.2u
xin in_b in vddp vss bagel_rowdec_inv wn=1.2u wp=2u
xshifter in in_b pd pd_hv_b wwl vwl vss bagel_rowdec_shifter
.ends bagel_rowdec_row

.subckt bagel_rowdec ra0 ra1 ra2 ra3 rd wr ref clk pd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wen sae sae_late sae_late_b sense_refresh pclk vddp vwl vdd vss

* power-down buffers
* on vdd, so they keep driving the power-down devices while vddp collapses. the mims stand in for
* the wire along the rows, as for the replicas.
xpd_b pd pd_b vdd vss bagel_rowdec_inv wn=3u wp=6u
xpd_i pd_b pd_i vdd vss bagel_rowdec_inv wn=6u wp=12u
xpd_i_wire pd_i vss cap_cmim w=2.83u l=2.83u
xpd_set pd_b pd_set vdd vss bagel_rowdec_inv wn=6u wp=12u

* power-down level shifter
* pd pulls pd_hv_b low directly, so the rows' pull-ups act without waiting for this shifter to flip.
* pd_hv_b rises again slowly after the wake, long before the first write.
xpd_hv_set pd_hv_b pd_set vss vss sg13_hv_nmos w=36u l=0.45u ng=6 ad=6.12p as=7.14p pd=38.0u ps=44.4u
xpd_hv_clear pd_hv pd_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpd_hv_load_b pd_hv_b pd_hv vwl vwl sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpd_hv_load pd_hv pd_hv_b vwl vwl sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd_hv_wire pd_hv_b vss cap_cmim w=2.83u l=2.83u

* address buffers
xa0_b ra0 a0_b vddp vss bagel_rowdec_inv
xa0_t a0_b a0_t vddp vss bagel_rowdec_inv
xa1_b ra1 a1_b vddp vss bagel_rowdec_inv
xa1_t a1_b a1_t vddp vss bagel_rowdec_inv
xa2_b ra2 a2_b vddp vss bagel_rowdec_inv
xa2_t a2_b a2_t vddp vss bagel_rowdec_inv
xa3_b ra3 a3_b vddp vss bagel_rowdec_inv
xa3_t a3_b a3_t vddp vss bagel_rowdec_inv

* predecoder, ra1 and ra0
xlow_b0 a1_b a0_b low_b0 vddp vss bagel_rowdec_nand2
xlow_b1 a1_b a0_t low_b1 vddp vss bagel_rowdec_nand2
xlow_b2 a1_t a0_b low_b2 vddp vss bagel_rowdec_nand2
xlow_b3 a1_t a0_t low_b3 vddp vss bagel_rowdec_nand2
xlow0 low_b0 low0 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xlow1 low_b1 low1 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xlow2 low_b2 low2 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xlow3 low_b3 low3 vddp vss bagel_rowdec_inv wn=0.5u wp=1u

* predecoder, ra3 and ra2
xhigh_b0 a3_b a2_b high_b0 vddp vss bagel_rowdec_nand2
xhigh_b1 a3_b a2_t high_b1 vddp vss bagel_rowdec_nand2
xhigh_b2 a3_t a2_b high_b2 vddp vss bagel_rowdec_nand2
xhigh_b3 a3_t a2_t high_b3 vddp vss bagel_rowdec_nand2
xhigh0 high_b0 high0 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xhigh1 high_b1 high1 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xhigh2 high_b2 high2 vddp vss bagel_rowdec_inv wn=0.5u wp=1u
xhigh3 high_b3 high3 vddp vss bagel_rowdec_inv wn=0.5u wp=1u

* row gates
xgate0 low0 high0 select_b0 vddp vss bagel_rowdec_nand2
xgate1 low1 high0 select_b1 vddp vss bagel_rowdec_nand2
xgate2 low2 high0 select_b2 vddp vss bagel_rowdec_nand2
xgate3 low3 high0 select_b3 vddp vss bagel_rowdec_nand2
xgate4 low0 high1 select_b4 vddp vss bagel_rowdec_nand2
xgate5 low1 high1 select_b5 vddp vss bagel_rowdec_nand2
xgate6 low2 high1 select_b6 vddp vss bagel_rowdec_nand2
xgate7 low3 high1 select_b7 vddp vss bagel_rowdec_nand2
xgate8 low0 high2 select_b8 vddp vss bagel_rowdec_nand2
xgate9 low1 high2 select_b9 vddp vss bagel_rowdec_nand2
xgate10 low2 high2 select_b10 vddp vss bagel_rowdec_nand2
xgate11 low3 high2 select_b11 vddp vss bagel_rowdec_nand2
xgate12 low0 high3 select_b12 vddp vss bagel_rowdec_nand2
xgate13 low1 high3 select_b13 vddp vss bagel_rowdec_nand2
xgate14 low2 high3 select_b14 vddp vss bagel_rowdec_nand2
xgate15 low3 high3 select_b15 vddp vss bagel_rowdec_nand2

* clock buffers
xclk_b clk clk_b vddp vss bagel_rowdec_inv wn=0.6u wp=1.2u
xclk_i clk_b clk_i vddp vss bagel_rowdec_inv wn=0.6u wp=1.2u
xpclk_b clk pclk_b vddp vss bagel_rowdec_inv wn=0.6u wp=1.2u
xpclk pclk_b pclk vddp vss bagel_rowdec_inv wn=3u wp=6u

* delayed clock
* rwl waits for this edge, so it must come after the registered address has settled
xlate1 clk_i late1 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xlate2 late1 late2 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xlate3 late2 late3 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xlate4 late3 clk_late vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u

* read fire
xread_cycle_b rd ref read_cycle_b vddp vss bagel_rowdec_nor2
xread_enable read_cycle_b sae read_enable vddp vss bagel_rowdec_nor2
xfire_nand clk_late clk_i read_enable fire_nand vddp vss bagel_rowdec_nand3
xfire fire_nand fire vddp vss bagel_rowdec_inv wn=1u wp=2u

* read fire of each group of four rows, so a read moves one group's line
xfire_group0 fire high0 fire_b0 vddp vss bagel_rowdec_nand2 wn=1.5u wp=1.5u
xfire_group1 fire high1 fire_b1 vddp vss bagel_rowdec_nand2 wn=1.5u wp=1.5u
xfire_group2 fire high2 fire_b2 vddp vss bagel_rowdec_nand2 wn=1.5u wp=1.5u
xfire_group3 fire high3 fire_b3 vddp vss bagel_rowdec_nand2 wn=1.5u wp=1.5u

* replica read wordline
* a real row's drivers and loads: a group nand with the other three rows' nor inputs, then sixteen
* cells, the dummy and the replica stacks below
xfire_replica fire vddp fire_b vddp vss bagel_rowdec_nand2 wn=1.5u wp=1.5u
xfire_load_n vss fire_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 ad=0.51p as=0.51p pd=4.68u ps=4.68u
xfire_load_p vddp fire_b vddp vddp sg13_lv_pmos w=4.5u l=0.13u ng=3 ad=1.53p as=1.53p pd=11.0u ps=11.0u
xreplica_read vss fire_b replica_rwl vddp vss bagel_rowdec_nor2 wn=0.5u wp=1.5u
xreplica_rwl3 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl4 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl5 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl6 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl7 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl8 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl9 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl10 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl11 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl12 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl13 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl14 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl15 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_rwl16 vss replica_rwl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the mim stands in for the 17.9 fF that a drawn read wordline carries
xreplica_rwl_wire replica_rwl vss cap_cmim w=3.4u l=3.4u

* replica bitline
* three read stacks holding a full high pull a copy of rbl down at three times the rate of a
* stored high, so sae follows the cell current at every corner
xreplica_pre replica_rbl pclk vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_store0 replica_mid0 vddp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.029p as=0.051p pd=0.68u ps=0.98u
xreplica_rwl0 replica_rbl replica_rwl replica_mid0 vss sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.029p pd=0.98u ps=0.68u
xreplica_store1 replica_mid1 vddp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.029p as=0.051p pd=0.68u ps=0.98u
xreplica_rwl1 replica_rbl replica_rwl replica_mid1 vss sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.029p pd=0.98u ps=0.68u
xreplica_store2 replica_mid2 vddp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.029p as=0.051p pd=0.68u ps=0.98u
xreplica_rwl2 replica_rbl replica_rwl replica_mid2 vss sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.029p pd=0.98u ps=0.68u
* thirteen unselected cells and a sense amplifier input
xreplica_idle replica_rbl vss replica_idle_mid vss sg13_lv_nmos w=1.95u l=0.8u ng=13 ad=0.663p as=0.377p pd=12.74u ps=8.84u
xreplica_sa replica_rbl vddp replica_sa vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* a mim stands in for the wire until the decoder is drawn. it is larger than a bitline's 15.4 ff, so
* that sae waits until rblref is 100 mv below a stored 0 at ff and 1.08 v
xreplica_rbl_wire replica_rbl vss cap_cmim w=4.2u l=4.2u

* replica bitline sense
* a plain inverter, since a trip point above half of vddp would rest on a pmos near threshold at 1.08 v
xsense1 replica_rbl sense_set vddp vss bagel_rowdec_inv wn=0.5u wp=1.0u

* sae, held until the falling edge
xsense_b sense_set sae clk_i sense_b vddp vss bagel_rowdec_oai21
xsae sense_b sae vddp vss bagel_rowdec_inv wn=3u wp=6u

* latch tail and load header of the sixteen sense amplifiers, two and three gates after sae
* each driver has the fanout that a column's own chain had, so the tail still waits for the isolation
xsae_b sae sae_b vddp vss bagel_rowdec_inv wn=0.7u wp=1.4u
xsae_late sae_b sae_late vddp vss bagel_rowdec_inv wn=2u wp=4u
xsae_late_b sae_late sae_late_b vddp vss bagel_rowdec_inv wn=0.8u wp=1.6u

* write pulse timer, running only in write and refresh cycles
* the pulse ends this delay after the falling edge even if the clock stops low
xwrite_cycle_b wr ref write_cycle_b vddp vss bagel_rowdec_nor2
xwrite_cycle write_cycle_b write_cycle vddp vss bagel_rowdec_inv

* sense latch enable of the sixteen columns, a copy of ref, so the controller's output sees one gate
xsense_refresh_b ref sense_refresh_b vddp vss bagel_rowdec_inv
xsense_refresh sense_refresh_b sense_refresh vddp vss bagel_rowdec_inv wn=1u wp=2u

* write select clock
* the row latches open only in write and refresh cycles, so a read moves none of their sixteen
* clock pairs. wr and ref rise after the edge but well before the row select settles.
xselect_clock_b clk write_cycle select_clock_b vddp vss bagel_rowdec_nand2 wn=0.6u wp=0.6u
xselect_clock select_clock_b select_clock vddp vss bagel_rowdec_inv wn=0.6u wp=1.2u
xwrite_delay1 clk_late write_cycle write_delay1 vddp vss bagel_rowdec_nand2 wn=0.3u wp=0.3u
xwrite_delay2 write_delay1 write_delay2 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.65u
xwrite_delay3 write_delay2 write_delay3 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xwrite_delay4 write_delay3 write_delay4 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xwrite_delay5 write_delay4 write_delay5 vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u
xwrite_delay6 write_delay5 clk_write vddp vss bagel_rowdec_inv wn=0.3u wp=0.3u l=0.5u

* write pulse
* pd_b ends the pulse from vdd as soon as pd rises
xpulse_b clk_b clk_write pd_b pulse_b vddp vss bagel_rowdec_nand3 wn=1.5u wp=2u
xwrite_pulse pulse_b write_pulse vddp vss bagel_rowdec_inv wn=3u wp=4u

* rows
xrow0 select_b0 fire_b0 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl0 wwl0 vddp vwl vss bagel_rowdec_row
xrow1 select_b1 fire_b0 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl1 wwl1 vddp vwl vss bagel_rowdec_row
xrow2 select_b2 fire_b0 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl2 wwl2 vddp vwl vss bagel_rowdec_row
xrow3 select_b3 fire_b0 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl3 wwl3 vddp vwl vss bagel_rowdec_row
xrow4 select_b4 fire_b1 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl4 wwl4 vddp vwl vss bagel_rowdec_row
xrow5 select_b5 fire_b1 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl5 wwl5 vddp vwl vss bagel_rowdec_row
xrow6 select_b6 fire_b1 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl6 wwl6 vddp vwl vss bagel_rowdec_row
xrow7 select_b7 fire_b1 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl7 wwl7 vddp vwl vss bagel_rowdec_row
xrow8 select_b8 fire_b2 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl8 wwl8 vddp vwl vss bagel_rowdec_row
xrow9 select_b9 fire_b2 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl9 wwl9 vddp vwl vss bagel_rowdec_row
xrow10 select_b10 fire_b2 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl10 wwl10 vddp vwl vss bagel_rowdec_row
xrow11 select_b11 fire_b2 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl11 wwl11 vddp vwl vss bagel_rowdec_row
xrow12 select_b12 fire_b3 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl12 wwl12 vddp vwl vss bagel_rowdec_row
xrow13 select_b13 fire_b3 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl13 wwl13 vddp vwl vss bagel_rowdec_row
xrow14 select_b14 fire_b3 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl14 wwl14 vddp vwl vss bagel_rowdec_row
xrow15 select_b15 fire_b3 write_pulse select_clock select_clock_b pd_i pd_hv_b rwl15 wwl15 vddp vwl vss bagel_rowdec_row

* replica write wordline
xreplica_write write_pulse vddp replica_in_b vddp vss bagel_rowdec_nand2 wn=1.2u wp=1.2u
xreplica_in replica_in_b replica_in vddp vss bagel_rowdec_inv wn=1.2u wp=2u
xreplica_shifter replica_in replica_in_b pd_i pd_hv_b replica_wwl vwl vss bagel_rowdec_shifter
xreplica_wwl0 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl1 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl2 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl3 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl4 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl5 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl6 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl7 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl8 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl9 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl10 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl11 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl12 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl13 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl14 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl15 vss replica_wwl vss vss sg13_hv_nmos w=0.3u l=1.0u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreplica_wwl_wire replica_wwl vss cap_cmim w=2.83u l=2.83u

* replica wordline sense
* hv devices, since the replica swings to vwl. the output rises once the replica is near vss.
xreplica_low_p replica_low replica_wwl vddp vddp sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xreplica_low_n replica_low replica_wwl vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* write window
* wen stays high while the pulse lasts or the replica is not yet sensed low
xreplica_high replica_low replica_high vddp vss bagel_rowdec_inv wn=0.6u wp=0.6u
xwen_b replica_high write_pulse wen_b vddp vss bagel_rowdec_nor2 wn=0.6u wp=2u
xwen wen_b wen vddp vss bagel_rowdec_inv wn=3u wp=6u
.ends bagel_rowdec
