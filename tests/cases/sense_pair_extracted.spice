* a sense amplifier in the form of a flat extraction: renamed devices, the pair in fingers with
* drain and source in either order, shorted dummies, and nets named by the layout's labels
.subckt bagel_sa rbl rblref sae rd sd q vddp vdd vss
X0 n_b sae rbl vddp sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 rblref sae n_r vddp sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X2 n_t n_r n_b vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u
X3 n_b n_r n_t vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u
X4 n_r n_b n_t vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u
X5 n_t n_b n_r vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u
X6 n_b n_b n_b vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=0.3u
X7 n_r n_r n_r vss sg13_lv_nmos ad=95f pd=0.88u as=0 ps=0 w=0.5u l=0.3u
X8 vss n_b n_s vss sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X9 n_t n_l vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X10 vss n_l n_t vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 n_b n_r 1.8f
C1 n_b vss 1.0f
.ends bagel_sa
