* bagel_wdrv

.subckt bagel_wdrv wclk d ref sd wen wbl vddp vss

* hold delay
* three cells, because at sf two held d only 0.07 ns past a wclk at its 0.95 ns bound, short of the 0.2 ns margin
xdelay1 d_delay1 d vddp vss sg13g2_dlygate4sd3_1
xdelay2 d_delay2 d_delay1 vddp vss sg13g2_dlygate4sd3_1
xdelay3 d_flop d_delay2 vddp vss sg13g2_dlygate4sd3_1

* data flop
xflop dq wclk d_flop vddp vddp vss sg13g2_dfrbpq_1

* refresh select
xselect bit dq sd ref vddp vss sg13g2_mux2_1

* bitline driver
xgate bit_b wen bit vddp vss sg13g2_nand2_1
xdrive wbl bit_b vddp vss sg13g2_inv_4
.ends bagel_wdrv
