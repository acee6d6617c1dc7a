sense
.include ../cells/bagel_array.spice
.include ../cells/bagel_precharge.spice
.include ../cells/bagel_sa.spice

.param t_sae = 1n

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvss vss 0 0

* clocks, rising edges at 5 ns and every 10 ns
vpclk pclk_in 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rpclk pclk_in pclk 50
vrwl rwl_in 0 pulse(0 {vdd} 5.3n 100p 100p 4.6n 10n)
rrwl rwl_in rwl 50
vsae sae_in 0 pulse(0 {vdd} {5.3n + t_sae} 100p 100p {4.6n - t_sae} 10n)
rsae sae_in sae 50
vrd rd_in 0 {vdd}
rrd rd_in rd 50

* wire
cpclk pclk 0 12f
crwl rwl 0 12f
csae sae 0 12f
crblref rblref 0 10f

* dummy column, row 0 read
xref0 rwl rblref vddp vss bagel_dummy
xref1 vss rblref vddp vss bagel_dummy
xref2 vss rblref vddp vss bagel_dummy
xref3 vss rblref vddp vss bagel_dummy
xref4 vss rblref vddp vss bagel_dummy
xref5 vss rblref vddp vss bagel_dummy
xref6 vss rblref vddp vss bagel_dummy
xref7 vss rblref vddp vss bagel_dummy
xref8 vss rblref vddp vss bagel_dummy
xref9 vss rblref vddp vss bagel_dummy
xref10 vss rblref vddp vss bagel_dummy
xref11 vss rblref vddp vss bagel_dummy
xref12 vss rblref vddp vss bagel_dummy
xref13 vss rblref vddp vss bagel_dummy
xref14 vss rblref vddp vss bagel_dummy
xref15 vss rblref vddp vss bagel_dummy

* column under test, 60 mv above then below rblref
* the follower copies rblref, so the offset holds at the moment sae rises whatever rblref does
efollow follow 0 rblref 0 1
voffset test_in follow pwl(0n 0 5.3n 0 5.6n 60m 12n 60m 12.3n 0 15.3n 0 15.6n -60m 22n -60m 22.3n 0 25.3n 0 25.6n 60m 32n 60m 32.3n 0 35.3n 0 35.6n -60m 42n -60m 42.3n 0 45.3n 0 45.6n 60m 52n 60m 52.3n 0 55.3n 0 55.6n -60m 62n -60m 62.3n 0)
rtest test_in rbl7 50
crbl7 rbl7 0 10f
xcell0 vss vss vss rbl7 vss bagel_bitcell
xcell1 vss vss vss rbl7 vss bagel_bitcell
xcell2 vss vss vss rbl7 vss bagel_bitcell
xcell3 vss vss vss rbl7 vss bagel_bitcell
xcell4 vss vss vss rbl7 vss bagel_bitcell
xcell5 vss vss vss rbl7 vss bagel_bitcell
xcell6 vss vss vss rbl7 vss bagel_bitcell
xcell7 vss vss vss rbl7 vss bagel_bitcell
xcell8 vss vss vss rbl7 vss bagel_bitcell
xcell9 vss vss vss rbl7 vss bagel_bitcell
xcell10 vss vss vss rbl7 vss bagel_bitcell
xcell11 vss vss vss rbl7 vss bagel_bitcell
xcell12 vss vss vss rbl7 vss bagel_bitcell
xcell13 vss vss vss rbl7 vss bagel_bitcell
xcell14 vss vss vss rbl7 vss bagel_bitcell
xcell15 rwl vss vss rbl7 vss bagel_bitcell

* neighbours, 100 mv from rblref: all 0, all 1, then checkerboard
voffset_even even_in follow pwl(0n 0 5.3n 0 5.6n 100m 12n 100m 12.3n 0 15.3n 0 15.6n 100m 22n 100m 22.3n 0 25.3n 0 25.6n -100m 32n -100m 32.3n 0 35.3n 0 35.6n -100m 42n -100m 42.3n 0 45.3n 0 45.6n -100m 52n -100m 52.3n 0 55.3n 0 55.6n -100m 62n -100m 62.3n 0)
voffset_odd odd_in follow pwl(0n 0 5.3n 0 5.6n 100m 12n 100m 12.3n 0 15.3n 0 15.6n 100m 22n 100m 22.3n 0 25.3n 0 25.6n -100m 32n -100m 32.3n 0 35.3n 0 35.6n -100m 42n -100m 42.3n 0 45.3n 0 45.6n 100m 52n 100m 52.3n 0 55.3n 0 55.6n 100m 62n 100m 62.3n 0)
rrbl0 even_in rbl0 50
rrbl1 odd_in rbl1 50
rrbl2 even_in rbl2 50
rrbl3 odd_in rbl3 50
rrbl4 even_in rbl4 50
rrbl5 odd_in rbl5 50
rrbl6 even_in rbl6 50
rrbl8 even_in rbl8 50
rrbl9 odd_in rbl9 50
rrbl10 even_in rbl10 50
rrbl11 odd_in rbl11 50
rrbl12 even_in rbl12 50
rrbl13 odd_in rbl13 50
rrbl14 even_in rbl14 50
rrbl15 odd_in rbl15 50
crbl0 rbl0 0 10f
crbl1 rbl1 0 10f
crbl2 rbl2 0 10f
crbl3 rbl3 0 10f
crbl4 rbl4 0 10f
crbl5 rbl5 0 10f
crbl6 rbl6 0 10f
crbl8 rbl8 0 10f
crbl9 rbl9 0 10f
crbl10 rbl10 0 10f
crbl11 rbl11 0 10f
crbl12 rbl12 0 10f
crbl13 rbl13 0 10f
crbl14 rbl14 0 10f
crbl15 rbl15 0 10f

xprecharge pclk rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblref vddp bagel_precharge

* sense amplifiers
xsa0 rbl0 rblref sae rd sd0 q0 vddp vdd vss bagel_sa
xsa1 rbl1 rblref sae rd sd1 q1 vddp vdd vss bagel_sa
xsa2 rbl2 rblref sae rd sd2 q2 vddp vdd vss bagel_sa
xsa3 rbl3 rblref sae rd sd3 q3 vddp vdd vss bagel_sa
xsa4 rbl4 rblref sae rd sd4 q4 vddp vdd vss bagel_sa
xsa5 rbl5 rblref sae rd sd5 q5 vddp vdd vss bagel_sa
xsa6 rbl6 rblref sae rd sd6 q6 vddp vdd vss bagel_sa
xsa7 rbl7 rblref sae rd sd7 q7 vddp vdd vss bagel_sa
xsa8 rbl8 rblref sae rd sd8 q8 vddp vdd vss bagel_sa
xsa9 rbl9 rblref sae rd sd9 q9 vddp vdd vss bagel_sa
xsa10 rbl10 rblref sae rd sd10 q10 vddp vdd vss bagel_sa
xsa11 rbl11 rblref sae rd sd11 q11 vddp vdd vss bagel_sa
xsa12 rbl12 rblref sae rd sd12 q12 vddp vdd vss bagel_sa
xsa13 rbl13 rblref sae rd sd13 q13 vddp vdd vss bagel_sa
xsa14 rbl14 rblref sae rd sd14 q14 vddp vdd vss bagel_sa
xsa15 rbl15 rblref sae rd sd15 q15 vddp vdd vss bagel_sa

* output loads, a flop on the column under test and wire plus a d pin elsewhere
xflop flop_q flop_qn vss q7 vdd vdd vss sg13g2_dfrbp_1
cq7 q7 0 8f
csd7 sd7 0 3f
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.control
set num_threads=1
save v(rblref) v(rbl7) v(sae) v(q7) v(sd7) v(xsa7.bit) v(xsa7.ref) v(rwl) v(pclk) v(rbl0) v(rbl1) v(q0) v(q1)
tran 10p 65n
wrdata /tmp/sense_tt.txt v(rblref) v(rbl7) v(sae) v(q7) v(sd7) v(xsa7.bit) v(xsa7.ref) v(q0) v(q1)
.endc
.end
