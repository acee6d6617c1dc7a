* bagel_sa

.subckt bagel_sa rbl rblref sae sae_late sae_late_b rd refresh sd q vddp vdd vss

* isolation
xisolate_rbl rbl sae bit vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xisolate_ref rblref sae ref vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch
* the pair is 1.0 x 0.3 um for an input offset sigma near 11 mv
xpull_bit bit ref tail vss sg13_lv_nmos w=1.0u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpull_ref ref bit tail vss sg13_lv_nmos w=1.0u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtail tail sae_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* the row decoder's sae_late follows sae by two gates, so no latch draws on rbl or the shared rblref,
* and sae_late_b opens the loads' header one gate after the tail, so the nmos pair alone sets the offset
xload_bit bit ref head vddp sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_ref ref bit head vddp sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhead head sae_late_b vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* set and reset
* only these inverters load the private nodes, because a nand latch on them loads each side by its
* state and gave the latch a hysteresis of some 20 mv toward the last decision
xset_n set bit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xset_p set bit vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xreset_n reset ref vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xreset_p reset ref vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sense latch, written only in refresh cycles
* its set inputs share a footer on refresh, and a pmos on refresh beside each cut-off keeps the latch
* static while refresh is low, so a user read moves neither sd nor the write driver's refresh input
xsd_n1 sd reset foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsdb_n1 sd_b set foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfoot foot refresh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsd_n2 sd sd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsdb_n2 sd_b sd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsd_p1 sd_m reset vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xsd_hold sd_m refresh vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsd_p2 sd sd_b sd_m vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xsdb_p1 sdb_m set vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xsdb_hold sdb_m refresh vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsdb_p2 sd_b sd sdb_m vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u

* q latch on vdd, written only in user reads
* set and reset act through a footer on rd, and a pmos on rd beside each cut-off keeps the latch
* static while rd is low. rd sits at the bottom of the stack and is low in power-down, so a floating
* vddp input finds no path.
xq_foot q_foot rd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xqb_set q_b set q_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqb_n2 q_b q_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqb_p1 qb_m set vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xqb_hold qb_m rd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xqb_p2 q_b q_i qb_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u
xqi_reset q_i reset q_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqi_n2 q_i q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqi_p1 qi_m reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xqi_hold qi_m rd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u
xqi_p2 q_i q_b qi_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u

* output driver
* q carries the user's flop and 8 ff of wire
xq_n q q_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xq_p q q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends bagel_sa
