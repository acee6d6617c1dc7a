* bagel_power

.subckt bagel_power clk pd clkg pdi vddp vdd vss

* power-down input
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clock gate
* clk is on the bottom device and pd_b on the top one, so a running clock moves no node in power-down
xclock_gate clk_b pd_b clk vdd vss sg13g2_nand2_2
xclock_drive clkg clk_b vdd vss sg13g2_inv_8

* power-down to the controller and the row decoder
xpdi_n pdi pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpdi_p pdi pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* header driver
xhead_n head_gate pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xhead_p head_gate pd_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* header
* thin oxide, because a thick-oxide header with 1.08 V of gate drive needed 1600 um and still missed the wake time at ss
xheader vddp head_gate vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=8.7p as=10.65p pd=63.5u ps=74.3u

* vddp clamp
* the sense inverter trips close to vdd, so the clamp comes on only once the header is off
xsense_n clamp_b head_gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsense_p clamp_b head_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclamp_gate_n clamp_gate clamp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclamp_gate_p clamp_gate clamp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamp vddp clamp_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decoupling
xdecap vss vddp vss vss sg13_lv_nmos w=150u l=5u ng=6 ad=21.75p as=31.5p pd=151.7u ps=202.6u
.ends bagel_power
