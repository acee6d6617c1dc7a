* bagel_wdrv

.subckt bagel_wdrv wclk d ref sd wen wbl vddp vss

* hold delay
* d may change 0.2 ns after the clock pin and wclk rise up to 0.95 ns after it at 1.08 v, so the
* master must keep its bit for 0.75 ns after d moves. the wdrv bench runs its hold edges 0.2 ns
* later still. d reaches the flop about 1.0 ns after it changes at tt, 1.1 ns at sf and 1.5 ns at
* ss and 85 c. three long stages share the delay, because two slower stages slewed so much that
* the 1.7 ns data window shrank below the setup need at ss and 85 c.
xdelay1_n d_delay1 d vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdelay1_p d_delay1 d vddp vddp sg13_lv_pmos w=0.4u l=0.8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdelay2_n d_delay2 d_delay1 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay2_p d_delay2 d_delay1 vddp vddp sg13_lv_pmos w=0.6u l=0.8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdelay3_n d_delay3 d_delay2 vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay3_p d_delay3 d_delay2 vddp vddp sg13_lv_pmos w=0.8u l=0.8u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* short last stage for a sharp edge into the master
xdelay4_n d_flop d_delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay4_p d_flop d_delay3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* clock
* one inverter only. at the falling edge the slave's pmos closes an inverter delay after wclk,
* which is shorter than the path from d_flop through the master even with 0.4 ns wclk edges.
xclock_n wclk_b wclk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xclock_p wclk_b wclk vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* master, open while wclk is low
xmaster_pass_n d_flop wclk_b master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmaster_pass_p d_flop wclk master vddp sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* master_b writes the slave through its pass gate against the slave keeper, which a 0.3 um pmos
* could not do at ss
xmaster_n master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmaster_p master_b master vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* unclocked keepers, long so that the pass gates overcome them
xmaster_keep_n master master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmaster_keep_p master master_b vddp vddp sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, open while wclk is high
xslave_pass_n master_b wclk slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xslave_pass_p master_b wclk_b slave vddp sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xslave_n dq slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xslave_p dq slave vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xslave_keep_n slave dq vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xslave_keep_p slave dq vddp vddp sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* refresh select
xref_n ref_b ref vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xref_p ref_b ref vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xselect_dq_n dq ref_b bit vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xselect_dq_p dq ref bit vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xselect_sd_n sd ref bit vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xselect_sd_p sd ref_b bit vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bitline driver
* wen is the late input, so it sits next to the output. the driver keeps the strength of the
* kit's inv_4 for 16 write drains and the wire.
xgate_n1 bit_b wen gate_mid vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.1406p pd=2.16u ps=1.86u
xgate_n2 gate_mid bit vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.1406p as=0.2516p pd=1.86u ps=2.16u
xgate_p1 bit_b wen vddp vddp sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xgate_p2 bit_b bit vddp vddp sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xdrive_n wbl bit_b vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u
xdrive_p wbl bit_b vddp vddp sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u
.ends bagel_wdrv
