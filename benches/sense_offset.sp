sense_offset
.include ../cells/bagel_sa.spice
.include ../cells/bagel_rowdec.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvss vss 0 0

* inputs, a common level near rblref at sae split by the difference under test
* each side comes through 50 ohm and carries the 15.4 ff of a drawn read bitline
vcommon common 0 {vdd - 0.15}
vsplit_bit bit_in common dc 0
vsplit_ref ref_in common dc 0
rbit bit_in rbl 50
rref ref_in rblref 50
cw_rbl rbl 0 15.4f
cw_rblref rblref 0 15.4f

* sae at 2 ns, read gates open
vsae sae_in 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0)
rsae sae_in sae 50
vrd rd_in 0 {vdd}
rrd rd_in rd 50
cw_sae sae 0 11.9f
vrefresh refresh_in 0 {vdd}
rrefresh refresh_in refresh 50

* the row decoder's tail and header drivers, with the other fifteen columns' isolation pairs, tails and
* headers as their load
xsae_b sae sae_b vddp vss bagel_rowdec_inv wn=0.7u wp=1.4u
xsae_late sae_b sae_late vddp vss bagel_rowdec_inv wn=2u wp=4u
xsae_late_b sae_late sae_late_b vddp vss bagel_rowdec_inv wn=0.8u wp=1.6u
xother_isolate vddp sae vddp vddp sg13_lv_pmos w=9u l=0.13u ng=30 ad=1.53p as=1.53p pd=29.4u ps=29.4u
xother_tail vss sae_late vss vss sg13_lv_nmos w=9u l=0.13u ng=15 ad=1.53p as=1.53p pd=28.2u ps=28.2u
xother_head vddp sae_late_b vddp vddp sg13_lv_pmos w=4.5u l=0.13u ng=15 ad=0.765p as=0.765p pd=19.2u ps=19.2u
cw_sae_late sae_late 0 11.9f
cw_sae_late_b sae_late_b 0 11.9f

xsa rbl rblref sae sae_late sae_late_b rd refresh sd q vddp vdd vss bagel_sa
cw_sd sd 0 3.5f
cw_q q 0 10f

.control
set num_threads=1

* one decision: sd at the end of the run, 1 when rbl is taken as below rblref
* the difference is held in shell variables, since each run starts a new plot
set ends_ok = 0
foreach difference -0.2 0.2
  let half = $difference / 2
  let other = -1 * half
  alter vsplit_bit dc = $&half
  alter vsplit_ref dc = $&other
  tran 5p 6.9n
  let sd_end = v(sd)[length(v(sd)) - 1]
  let expected = $difference lt 0
  let agrees = (sd_end gt v(vdd)[0] / 2) eq expected
  let ends = $ends_ok + agrees
  set ends_ok = $&ends
end

* bisection of rbl - rblref at which the latch decides either way
set low = -0.1
set high = 0.1
repeat 14
  let middle = ($low + $high) / 2
  set candidate = $&middle
  let half = middle / 2
  let other = -1 * half
  alter vsplit_bit dc = $&half
  alter vsplit_ref dc = $&other
  tran 5p 6.9n
  let reads_high = v(sd)[length(v(sd)) - 1] gt v(vdd)[0] / 2
  if reads_high
    set low = $candidate
  else
    set high = $candidate
  end
end

if $ends_ok eq 2
  let offset_mv = ($low + $high) / 2 * 1000
  print offset_mv
else
  echo the latch did not decide both ends of the search
end
.endc
.end
