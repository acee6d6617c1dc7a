rowdec_pd
* typed out by scripts/gen_rowdec_pd.py
.include ../cells/bagel_rowdec.spice

.csparam supply = {vdd}
.csparam rail = {vwl}

* shared stimulus
* pd rises again in the write to row 5 while wwl5 is fully high. the rise follows the supply, because
* at 1.32 v and 0 c the pulse has ended 1.8 ns after the falling edge, and at 1.08 v it has not yet
* risen at 1.6 ns.
.param t_pd_rise = {vdd > 1.25 ? 56.35n : 56.75n}
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_in 0 pwl(0 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0)
vpd_b pd_b_in 0 pwl(0 0 39.95n 0 40.05n {vdd} {t_pd_rise} {vdd} {t_pd_rise + 0.1n} 0)
vra0 ra0_in 0 pwl(0 0 50.35n 0 50.45n {vdd} 56.95n {vdd} 57.05n 0)
vra1 ra1_in 0 0
vra2 ra2_in 0 pwl(0 0 50.35n 0 50.45n {vdd} 56.95n {vdd} 57.05n 0)
vra3 ra3_in 0 0
vrd rd_in 0 0
vwr wr_in 0 pwl(0 0 50.35n 0 50.45n {vdd} 56.95n {vdd} 57.05n 0)
vref ref_in 0 0

* vddp at 0 from power-up, then held up through the second power-down
vheld_vddp held_vddp_in 0 pwl(0 0 39.95n 0 40.05n {vdd})
rheld_vddp held_vddp_in held_vddp 50
vheld_vwl held_vwl 0 {vwl}
rheld_clk clk_in held_clk 50
rheld_ra0 ra0_in held_ra0 50
rheld_ra1 ra1_in held_ra1 50
rheld_ra2 ra2_in held_ra2 50
rheld_ra3 ra3_in held_ra3 50
rheld_rd rd_in held_rd 50
rheld_wr wr_in held_wr 50
rheld_ref ref_in held_ref 50
rheld_pd_b pd_b_in held_pd_b 50
xpd_n_held held_pd held_pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpd_p_held held_pd held_pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_clk_held held_clk 0 17f
cw_pd_held held_pd 0 17f
cw_wr_held held_wr 0 17f
cw_rd_held held_rd 0 12f
cw_ref_held held_ref 0 12f
cw_ra0_held held_ra0 0 17f
cw_ra1_held held_ra1 0 17f
cw_ra2_held held_ra2 0 17f
cw_ra3_held held_ra3 0 17f

xheld held_ra0 held_ra1 held_ra2 held_ra3 held_rd held_wr held_ref held_clk held_pd held_wwl0 held_wwl1 held_wwl2 held_wwl3 held_wwl4 held_wwl5 held_wwl6 held_wwl7 held_wwl8 held_wwl9 held_wwl10 held_wwl11 held_wwl12 held_wwl13 held_wwl14 held_wwl15 held_rwl0 held_rwl1 held_rwl2 held_rwl3 held_rwl4 held_rwl5 held_rwl6 held_rwl7 held_rwl8 held_rwl9 held_rwl10 held_rwl11 held_rwl12 held_rwl13 held_rwl14 held_rwl15 held_wen held_sae held_sae_late held_sae_late_b held_sense_refresh held_pclk held_vddp held_vwl vdd vss bagel_rowdec

* held loads
xrwl_cells_held0 vss held_rwl0 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held0 vss held_rwl0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held0 held_rwl0 0 12f
xrwl_cells_held1 vss held_rwl1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held1 vss held_rwl1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held1 held_rwl1 0 12f
xrwl_cells_held2 vss held_rwl2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held2 vss held_rwl2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held2 held_rwl2 0 12f
xrwl_cells_held3 vss held_rwl3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held3 vss held_rwl3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held3 held_rwl3 0 12f
xrwl_cells_held4 vss held_rwl4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held4 vss held_rwl4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held4 held_rwl4 0 12f
xrwl_cells_held5 vss held_rwl5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held5 vss held_rwl5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held5 held_rwl5 0 12f
xrwl_cells_held6 vss held_rwl6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held6 vss held_rwl6 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held6 held_rwl6 0 12f
xrwl_cells_held7 vss held_rwl7 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held7 vss held_rwl7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held7 held_rwl7 0 12f
xrwl_cells_held8 vss held_rwl8 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held8 vss held_rwl8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held8 held_rwl8 0 12f
xrwl_cells_held9 vss held_rwl9 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held9 vss held_rwl9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held9 held_rwl9 0 12f
xrwl_cells_held10 vss held_rwl10 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held10 vss held_rwl10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held10 held_rwl10 0 12f
xrwl_cells_held11 vss held_rwl11 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held11 vss held_rwl11 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held11 held_rwl11 0 12f
xrwl_cells_held12 vss held_rwl12 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held12 vss held_rwl12 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held12 held_rwl12 0 12f
xrwl_cells_held13 vss held_rwl13 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held13 vss held_rwl13 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held13 held_rwl13 0 12f
xrwl_cells_held14 vss held_rwl14 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held14 vss held_rwl14 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held14 held_rwl14 0 12f
xrwl_cells_held15 vss held_rwl15 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_held15 vss held_rwl15 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_held15 held_rwl15 0 12f
xwwl_cells_held0 vss held_wwl0 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held0 held_wwl0 0 12f
xwwl_cells_held1 vss held_wwl1 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held1 held_wwl1 0 12f
xwwl_cells_held2 vss held_wwl2 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held2 held_wwl2 0 12f
xwwl_cells_held3 vss held_wwl3 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held3 held_wwl3 0 12f
xwwl_cells_held4 vss held_wwl4 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held4 held_wwl4 0 12f
xwwl_cells_held5 vss held_wwl5 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held5 held_wwl5 0 12f
xwwl_cells_held6 vss held_wwl6 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held6 held_wwl6 0 12f
xwwl_cells_held7 vss held_wwl7 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held7 held_wwl7 0 12f
xwwl_cells_held8 vss held_wwl8 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held8 held_wwl8 0 12f
xwwl_cells_held9 vss held_wwl9 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held9 held_wwl9 0 12f
xwwl_cells_held10 vss held_wwl10 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held10 held_wwl10 0 12f
xwwl_cells_held11 vss held_wwl11 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held11 held_wwl11 0 12f
xwwl_cells_held12 vss held_wwl12 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held12 held_wwl12 0 12f
xwwl_cells_held13 vss held_wwl13 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held13 held_wwl13 0 12f
xwwl_cells_held14 vss held_wwl14 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held14 held_wwl14 0 12f
xwwl_cells_held15 vss held_wwl15 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_held15 held_wwl15 0 12f
xsae_isolate_held held_vddp held_sae held_vddp held_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.632p as=1.632p pd=31.4u ps=31.4u
cw_sae_held held_sae 0 12f
xsae_tail_held vss held_sae_late vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.632p pd=30.0u ps=30.0u
cw_sae_late_held held_sae_late 0 12f
xsae_head_held held_vddp held_sae_late_b held_vddp held_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
cw_sae_late_b_held held_sae_late_b 0 12f
xrefresh_foot_held vss held_sense_refresh vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.0u ps=20.0u
xrefresh_hold_held held_vddp held_sense_refresh held_vddp held_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.0u ps=40.0u
cw_sense_refresh_held held_sense_refresh 0 12f
xpclk_rbl_held held_vddp held_pclk held_vddp held_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
xpclk_ref_held held_vddp held_pclk held_vddp held_vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_pclk_held held_pclk 0 12f
xwen_load_held0 held_bit_b0 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held1 held_bit_b1 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held2 held_bit_b2 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held3 held_bit_b3 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held4 held_bit_b4 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held5 held_bit_b5 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held6 held_bit_b6 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held7 held_bit_b7 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held8 held_bit_b8 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held9 held_bit_b9 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held10 held_bit_b10 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held11 held_bit_b11 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held12 held_bit_b12 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held13 held_bit_b13 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held14 held_bit_b14 held_wen held_vddp held_vddp vss sg13g2_nand2_1
xwen_load_held15 held_bit_b15 held_wen held_vddp held_vddp vss sg13g2_nand2_1
cw_wen_held held_wen 0 12f

* vddp up at power-up and collapsing 2 ns later, and again just after pd rises in the write
vcollapse_vddp collapse_vddp_in 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 39.95n 0 40.05n {vdd} 56.95n {vdd} 57.05n 0)
rcollapse_vddp collapse_vddp_in collapse_vddp 50
vcollapse_vwl collapse_vwl 0 {vwl}
rcollapse_clk clk_in collapse_clk 50
rcollapse_ra0 ra0_in collapse_ra0 50
rcollapse_ra1 ra1_in collapse_ra1 50
rcollapse_ra2 ra2_in collapse_ra2 50
rcollapse_ra3 ra3_in collapse_ra3 50
rcollapse_rd rd_in collapse_rd 50
rcollapse_wr wr_in collapse_wr 50
rcollapse_ref ref_in collapse_ref 50
rcollapse_pd_b pd_b_in collapse_pd_b 50
xpd_n_collapse collapse_pd collapse_pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpd_p_collapse collapse_pd collapse_pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_clk_collapse collapse_clk 0 17f
cw_pd_collapse collapse_pd 0 17f
cw_wr_collapse collapse_wr 0 17f
cw_rd_collapse collapse_rd 0 12f
cw_ref_collapse collapse_ref 0 12f
cw_ra0_collapse collapse_ra0 0 17f
cw_ra1_collapse collapse_ra1 0 17f
cw_ra2_collapse collapse_ra2 0 17f
cw_ra3_collapse collapse_ra3 0 17f

xcollapse collapse_ra0 collapse_ra1 collapse_ra2 collapse_ra3 collapse_rd collapse_wr collapse_ref collapse_clk collapse_pd collapse_wwl0 collapse_wwl1 collapse_wwl2 collapse_wwl3 collapse_wwl4 collapse_wwl5 collapse_wwl6 collapse_wwl7 collapse_wwl8 collapse_wwl9 collapse_wwl10 collapse_wwl11 collapse_wwl12 collapse_wwl13 collapse_wwl14 collapse_wwl15 collapse_rwl0 collapse_rwl1 collapse_rwl2 collapse_rwl3 collapse_rwl4 collapse_rwl5 collapse_rwl6 collapse_rwl7 collapse_rwl8 collapse_rwl9 collapse_rwl10 collapse_rwl11 collapse_rwl12 collapse_rwl13 collapse_rwl14 collapse_rwl15 collapse_wen collapse_sae collapse_sae_late collapse_sae_late_b collapse_sense_refresh collapse_pclk collapse_vddp collapse_vwl vdd vss bagel_rowdec

* collapse loads
xrwl_cells_collapse0 vss collapse_rwl0 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse0 vss collapse_rwl0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse0 collapse_rwl0 0 12f
xrwl_cells_collapse1 vss collapse_rwl1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse1 vss collapse_rwl1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse1 collapse_rwl1 0 12f
xrwl_cells_collapse2 vss collapse_rwl2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse2 vss collapse_rwl2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse2 collapse_rwl2 0 12f
xrwl_cells_collapse3 vss collapse_rwl3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse3 vss collapse_rwl3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse3 collapse_rwl3 0 12f
xrwl_cells_collapse4 vss collapse_rwl4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse4 vss collapse_rwl4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse4 collapse_rwl4 0 12f
xrwl_cells_collapse5 vss collapse_rwl5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse5 vss collapse_rwl5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse5 collapse_rwl5 0 12f
xrwl_cells_collapse6 vss collapse_rwl6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse6 vss collapse_rwl6 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse6 collapse_rwl6 0 12f
xrwl_cells_collapse7 vss collapse_rwl7 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse7 vss collapse_rwl7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse7 collapse_rwl7 0 12f
xrwl_cells_collapse8 vss collapse_rwl8 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse8 vss collapse_rwl8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse8 collapse_rwl8 0 12f
xrwl_cells_collapse9 vss collapse_rwl9 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse9 vss collapse_rwl9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse9 collapse_rwl9 0 12f
xrwl_cells_collapse10 vss collapse_rwl10 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse10 vss collapse_rwl10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse10 collapse_rwl10 0 12f
xrwl_cells_collapse11 vss collapse_rwl11 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse11 vss collapse_rwl11 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse11 collapse_rwl11 0 12f
xrwl_cells_collapse12 vss collapse_rwl12 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse12 vss collapse_rwl12 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse12 collapse_rwl12 0 12f
xrwl_cells_collapse13 vss collapse_rwl13 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse13 vss collapse_rwl13 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse13 collapse_rwl13 0 12f
xrwl_cells_collapse14 vss collapse_rwl14 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse14 vss collapse_rwl14 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse14 collapse_rwl14 0 12f
xrwl_cells_collapse15 vss collapse_rwl15 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy_collapse15 vss collapse_rwl15 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl_collapse15 collapse_rwl15 0 12f
xwwl_cells_collapse0 vss collapse_wwl0 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse0 collapse_wwl0 0 12f
xwwl_cells_collapse1 vss collapse_wwl1 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse1 collapse_wwl1 0 12f
xwwl_cells_collapse2 vss collapse_wwl2 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse2 collapse_wwl2 0 12f
xwwl_cells_collapse3 vss collapse_wwl3 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse3 collapse_wwl3 0 12f
xwwl_cells_collapse4 vss collapse_wwl4 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse4 collapse_wwl4 0 12f
xwwl_cells_collapse5 vss collapse_wwl5 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse5 collapse_wwl5 0 12f
xwwl_cells_collapse6 vss collapse_wwl6 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse6 collapse_wwl6 0 12f
xwwl_cells_collapse7 vss collapse_wwl7 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse7 collapse_wwl7 0 12f
xwwl_cells_collapse8 vss collapse_wwl8 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse8 collapse_wwl8 0 12f
xwwl_cells_collapse9 vss collapse_wwl9 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse9 collapse_wwl9 0 12f
xwwl_cells_collapse10 vss collapse_wwl10 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse10 collapse_wwl10 0 12f
xwwl_cells_collapse11 vss collapse_wwl11 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse11 collapse_wwl11 0 12f
xwwl_cells_collapse12 vss collapse_wwl12 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse12 collapse_wwl12 0 12f
xwwl_cells_collapse13 vss collapse_wwl13 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse13 collapse_wwl13 0 12f
xwwl_cells_collapse14 vss collapse_wwl14 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse14 collapse_wwl14 0 12f
xwwl_cells_collapse15 vss collapse_wwl15 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl_collapse15 collapse_wwl15 0 12f
xsae_isolate_collapse collapse_vddp collapse_sae collapse_vddp collapse_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.632p as=1.632p pd=31.4u ps=31.4u
cw_sae_collapse collapse_sae 0 12f
xsae_tail_collapse vss collapse_sae_late vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.632p pd=30.0u ps=30.0u
cw_sae_late_collapse collapse_sae_late 0 12f
xsae_head_collapse collapse_vddp collapse_sae_late_b collapse_vddp collapse_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
cw_sae_late_b_collapse collapse_sae_late_b 0 12f
xrefresh_foot_collapse vss collapse_sense_refresh vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.0u ps=20.0u
xrefresh_hold_collapse collapse_vddp collapse_sense_refresh collapse_vddp collapse_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.0u ps=40.0u
cw_sense_refresh_collapse collapse_sense_refresh 0 12f
xpclk_rbl_collapse collapse_vddp collapse_pclk collapse_vddp collapse_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
xpclk_ref_collapse collapse_vddp collapse_pclk collapse_vddp collapse_vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_pclk_collapse collapse_pclk 0 12f
xwen_load_collapse0 collapse_bit_b0 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse1 collapse_bit_b1 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse2 collapse_bit_b2 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse3 collapse_bit_b3 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse4 collapse_bit_b4 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse5 collapse_bit_b5 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse6 collapse_bit_b6 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse7 collapse_bit_b7 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse8 collapse_bit_b8 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse9 collapse_bit_b9 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse10 collapse_bit_b10 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse11 collapse_bit_b11 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse12 collapse_bit_b12 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse13 collapse_bit_b13 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse14 collapse_bit_b14 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
xwen_load_collapse15 collapse_bit_b15 collapse_wen collapse_vddp collapse_vddp vss sg13g2_nand2_1
cw_wen_collapse collapse_wen 0 12f

* every level shifter starts with its wordline high
.ic v(xheld.pd_hv_b)={vwl} v(xheld.pd_hv)=0
.ic v(xheld.xrow0.xshifter.x)=0 v(xheld.xrow0.xshifter.y)={vwl} v(held_wwl0)={vwl}
.ic v(xheld.xrow1.xshifter.x)=0 v(xheld.xrow1.xshifter.y)={vwl} v(held_wwl1)={vwl}
.ic v(xheld.xrow2.xshifter.x)=0 v(xheld.xrow2.xshifter.y)={vwl} v(held_wwl2)={vwl}
.ic v(xheld.xrow3.xshifter.x)=0 v(xheld.xrow3.xshifter.y)={vwl} v(held_wwl3)={vwl}
.ic v(xheld.xrow4.xshifter.x)=0 v(xheld.xrow4.xshifter.y)={vwl} v(held_wwl4)={vwl}
.ic v(xheld.xrow5.xshifter.x)=0 v(xheld.xrow5.xshifter.y)={vwl} v(held_wwl5)={vwl}
.ic v(xheld.xrow6.xshifter.x)=0 v(xheld.xrow6.xshifter.y)={vwl} v(held_wwl6)={vwl}
.ic v(xheld.xrow7.xshifter.x)=0 v(xheld.xrow7.xshifter.y)={vwl} v(held_wwl7)={vwl}
.ic v(xheld.xrow8.xshifter.x)=0 v(xheld.xrow8.xshifter.y)={vwl} v(held_wwl8)={vwl}
.ic v(xheld.xrow9.xshifter.x)=0 v(xheld.xrow9.xshifter.y)={vwl} v(held_wwl9)={vwl}
.ic v(xheld.xrow10.xshifter.x)=0 v(xheld.xrow10.xshifter.y)={vwl} v(held_wwl10)={vwl}
.ic v(xheld.xrow11.xshifter.x)=0 v(xheld.xrow11.xshifter.y)={vwl} v(held_wwl11)={vwl}
.ic v(xheld.xrow12.xshifter.x)=0 v(xheld.xrow12.xshifter.y)={vwl} v(held_wwl12)={vwl}
.ic v(xheld.xrow13.xshifter.x)=0 v(xheld.xrow13.xshifter.y)={vwl} v(held_wwl13)={vwl}
.ic v(xheld.xrow14.xshifter.x)=0 v(xheld.xrow14.xshifter.y)={vwl} v(held_wwl14)={vwl}
.ic v(xheld.xrow15.xshifter.x)=0 v(xheld.xrow15.xshifter.y)={vwl} v(held_wwl15)={vwl}
.ic v(xheld.xreplica_shifter.x)=0 v(xheld.xreplica_shifter.y)={vwl} v(xheld.replica_wwl)={vwl}
.ic v(xcollapse.pd_hv_b)={vwl} v(xcollapse.pd_hv)=0
.ic v(xcollapse.xrow0.xshifter.x)=0 v(xcollapse.xrow0.xshifter.y)={vwl} v(collapse_wwl0)={vwl}
.ic v(xcollapse.xrow1.xshifter.x)=0 v(xcollapse.xrow1.xshifter.y)={vwl} v(collapse_wwl1)={vwl}
.ic v(xcollapse.xrow2.xshifter.x)=0 v(xcollapse.xrow2.xshifter.y)={vwl} v(collapse_wwl2)={vwl}
.ic v(xcollapse.xrow3.xshifter.x)=0 v(xcollapse.xrow3.xshifter.y)={vwl} v(collapse_wwl3)={vwl}
.ic v(xcollapse.xrow4.xshifter.x)=0 v(xcollapse.xrow4.xshifter.y)={vwl} v(collapse_wwl4)={vwl}
.ic v(xcollapse.xrow5.xshifter.x)=0 v(xcollapse.xrow5.xshifter.y)={vwl} v(collapse_wwl5)={vwl}
.ic v(xcollapse.xrow6.xshifter.x)=0 v(xcollapse.xrow6.xshifter.y)={vwl} v(collapse_wwl6)={vwl}
.ic v(xcollapse.xrow7.xshifter.x)=0 v(xcollapse.xrow7.xshifter.y)={vwl} v(collapse_wwl7)={vwl}
.ic v(xcollapse.xrow8.xshifter.x)=0 v(xcollapse.xrow8.xshifter.y)={vwl} v(collapse_wwl8)={vwl}
.ic v(xcollapse.xrow9.xshifter.x)=0 v(xcollapse.xrow9.xshifter.y)={vwl} v(collapse_wwl9)={vwl}
.ic v(xcollapse.xrow10.xshifter.x)=0 v(xcollapse.xrow10.xshifter.y)={vwl} v(collapse_wwl10)={vwl}
.ic v(xcollapse.xrow11.xshifter.x)=0 v(xcollapse.xrow11.xshifter.y)={vwl} v(collapse_wwl11)={vwl}
.ic v(xcollapse.xrow12.xshifter.x)=0 v(xcollapse.xrow12.xshifter.y)={vwl} v(collapse_wwl12)={vwl}
.ic v(xcollapse.xrow13.xshifter.x)=0 v(xcollapse.xrow13.xshifter.y)={vwl} v(collapse_wwl13)={vwl}
.ic v(xcollapse.xrow14.xshifter.x)=0 v(xcollapse.xrow14.xshifter.y)={vwl} v(collapse_wwl14)={vwl}
.ic v(xcollapse.xrow15.xshifter.x)=0 v(xcollapse.xrow15.xshifter.y)={vwl} v(collapse_wwl15)={vwl}
.ic v(xcollapse.xreplica_shifter.x)=0 v(xcollapse.xreplica_shifter.y)={vwl} v(xcollapse.replica_wwl)={vwl}

.control
set num_threads=1
save held_wwl0 held_wwl1 held_wwl2 held_wwl3 held_wwl4 held_wwl5 held_wwl6 held_wwl7 held_wwl8 held_wwl9 held_wwl10 held_wwl11 held_wwl12 held_wwl13 held_wwl14 held_wwl15 xheld.replica_wwl held_pd i(vheld_vwl) collapse_wwl0 collapse_wwl1 collapse_wwl2 collapse_wwl3 collapse_wwl4 collapse_wwl5 collapse_wwl6 collapse_wwl7 collapse_wwl8 collapse_wwl9 collapse_wwl10 collapse_wwl11 collapse_wwl12 collapse_wwl13 collapse_wwl14 collapse_wwl15 xcollapse.replica_wwl collapse_pd i(vcollapse_vwl)
tran 5p 70n 0 50p
linearize

define rising(sig, level, after) vecmin(time + 1 - ((sig gt level) and (time gt after)))
define falling(sig, level, after) vecmin(time + 1 - ((sig lt level) and (time gt after)))
define peak(sig, from, to) vecmax(sig * ((time ge from) and (time le to)))
define trough(sig, from, to) vecmin(sig + 1e3 * ((time lt from) or (time gt to)))
define window(from, to) (time ge from) and (time le to)

let half = supply / 2
let rail_low = rail / 10
let rail_high = rail * 0.9
let wwl_off = 0.1
let settle_limit = 5e-9
let pd_limit = 1e-9
* a shifter fighting its power-down devices draws microamps, so this bound separates a fight from leakage
let leak_limit = 100e-9
let errors = 0
let failed = 0
let t_off = 0
let t_pd = 0
let wwl_max = 0
let i_max = 0

* held, power-up
foreach wwl held_wwl0 held_wwl1 held_wwl2 held_wwl3 held_wwl4 held_wwl5 held_wwl6 held_wwl7 held_wwl8 held_wwl9 held_wwl10 held_wwl11 held_wwl12 held_wwl13 held_wwl14 held_wwl15 xheld.replica_wwl
  let low = falling(v($wwl), wwl_off, 0)
  if low gt 1
    echo $wwl never fell after power-up
    let failed = failed + 1
  else
    let t_off = max(t_off, low)
    if low gt settle_limit
      echo $wwl fell late after power-up
      let errors = errors + 1
    end
  end
  let wwl_max = max(wwl_max, peak(v($wwl), settle_limit, 39.9e-9))
end
let i_max = max(i_max, -mean(i(vheld_vwl) * window(35e-9, 39.9e-9)) / mean(window(35e-9, 39.9e-9)))

* held, wake
foreach wwl held_wwl0 held_wwl1 held_wwl2 held_wwl3 held_wwl4 held_wwl5 held_wwl6 held_wwl7 held_wwl8 held_wwl9 held_wwl10 held_wwl11 held_wwl12 held_wwl13 held_wwl14 held_wwl15
  if peak(v($wwl), 40e-9, 54.9e-9) gt rail_low
    echo $wwl fired on the wake
    let errors = errors + 1
  end
end

* held, pd during the write to row 5
let raise = rising(v(held_pd), half, 50e-9)
if raise gt 1
  echo held_pd never rose
  let failed = failed + 1
else
  if trough(v(held_wwl5), raise - 20e-12, raise) lt rail_high
    echo held_wwl5 was not high when pd rose
    let failed = failed + 1
  end
  foreach wwl held_wwl0 held_wwl1 held_wwl2 held_wwl3 held_wwl4 held_wwl5 held_wwl6 held_wwl7 held_wwl8 held_wwl9 held_wwl10 held_wwl11 held_wwl12 held_wwl13 held_wwl14 held_wwl15 xheld.replica_wwl
    let low = falling(v($wwl), wwl_off, raise)
    if low gt 1
      echo $wwl never fell after pd
      let failed = failed + 1
    else
      let t_pd = max(t_pd, low - raise)
      if low - raise gt pd_limit
        echo $wwl fell late after pd
        let errors = errors + 1
      end
    end
    let wwl_max = max(wwl_max, peak(v($wwl), raise + pd_limit, 70e-9))
  end
  let i_max = max(i_max, -mean(i(vheld_vwl) * window(65e-9, 70e-9)) / mean(window(65e-9, 70e-9)))
end

* collapse, power-up
foreach wwl collapse_wwl0 collapse_wwl1 collapse_wwl2 collapse_wwl3 collapse_wwl4 collapse_wwl5 collapse_wwl6 collapse_wwl7 collapse_wwl8 collapse_wwl9 collapse_wwl10 collapse_wwl11 collapse_wwl12 collapse_wwl13 collapse_wwl14 collapse_wwl15 xcollapse.replica_wwl
  let low = falling(v($wwl), wwl_off, 0)
  if low gt 1
    echo $wwl never fell after power-up
    let failed = failed + 1
  else
    let t_off = max(t_off, low)
    if low gt settle_limit
      echo $wwl fell late after power-up
      let errors = errors + 1
    end
  end
  let wwl_max = max(wwl_max, peak(v($wwl), settle_limit, 39.9e-9))
end
let i_max = max(i_max, -mean(i(vcollapse_vwl) * window(35e-9, 39.9e-9)) / mean(window(35e-9, 39.9e-9)))

* collapse, wake
foreach wwl collapse_wwl0 collapse_wwl1 collapse_wwl2 collapse_wwl3 collapse_wwl4 collapse_wwl5 collapse_wwl6 collapse_wwl7 collapse_wwl8 collapse_wwl9 collapse_wwl10 collapse_wwl11 collapse_wwl12 collapse_wwl13 collapse_wwl14 collapse_wwl15
  if peak(v($wwl), 40e-9, 54.9e-9) gt rail_low
    echo $wwl fired on the wake
    let errors = errors + 1
  end
end

* collapse, pd during the write to row 5
let raise = rising(v(collapse_pd), half, 50e-9)
if raise gt 1
  echo collapse_pd never rose
  let failed = failed + 1
else
  if trough(v(collapse_wwl5), raise - 20e-12, raise) lt rail_high
    echo collapse_wwl5 was not high when pd rose
    let failed = failed + 1
  end
  foreach wwl collapse_wwl0 collapse_wwl1 collapse_wwl2 collapse_wwl3 collapse_wwl4 collapse_wwl5 collapse_wwl6 collapse_wwl7 collapse_wwl8 collapse_wwl9 collapse_wwl10 collapse_wwl11 collapse_wwl12 collapse_wwl13 collapse_wwl14 collapse_wwl15 xcollapse.replica_wwl
    let low = falling(v($wwl), wwl_off, raise)
    if low gt 1
      echo $wwl never fell after pd
      let failed = failed + 1
    else
      let t_pd = max(t_pd, low - raise)
      if low - raise gt pd_limit
        echo $wwl fell late after pd
        let errors = errors + 1
      end
    end
    let wwl_max = max(wwl_max, peak(v($wwl), raise + pd_limit, 70e-9))
  end
  let i_max = max(i_max, -mean(i(vcollapse_vwl) * window(65e-9, 70e-9)) / mean(window(65e-9, 70e-9)))
end

if wwl_max gt wwl_off
  echo a wordline rose again in power-down
  let errors = errors + 1
end
if i_max gt leak_limit
  echo static current from vwl in power-down
  let errors = errors + 1
end

if failed eq 0
  let t_wwl_off_ns = t_off * 1e9
  let t_pd_wwl_ns = t_pd * 1e9
  let wwl_max_v = wwl_max
  let i_vwl_na = i_max * 1e9
  print t_wwl_off_ns t_pd_wwl_ns wwl_max_v i_vwl_na
end
let errors = errors + failed
print errors
.endc
.end
