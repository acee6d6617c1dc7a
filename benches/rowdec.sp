rowdec
* the flop input sources were typed out by scripts/rowdec_stimulus.py, the rest is hand-written
.include ../cells/bagel_rowdec.spice

.csparam supply = {vdd}
.csparam rail = {vwl}

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvwl vwl 0 {vwl}
vvss vss 0 0
vload load 0 {vdd}

* clock, rising edges at 2 ns and every 10 ns
vclk clk_in 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclk clk_in clk 50
cw_clk clk 0 17f

* command and address flops
* d moves 0.2 ns after each edge, so every cycle sees the flops' own clock to q delay.
* idle, read 0 to 15, write 15 down to 0, read 15, idle with the address changing
vra0_d ra0_d_in 0 pwl(0 0 12.15n 0 12.25n {vdd} 22.15n {vdd} 22.25n 0 32.15n 0 32.25n {vdd}
+ 42.15n {vdd} 42.25n 0 52.15n 0 52.25n {vdd} 62.15n {vdd} 62.25n 0 72.15n 0 72.25n {vdd}
+ 82.15n {vdd} 82.25n 0 92.15n 0 92.25n {vdd} 102.15n {vdd} 102.25n 0 112.15n 0 112.25n {vdd}
+ 122.15n {vdd} 122.25n 0 132.15n 0 132.25n {vdd} 142.15n {vdd} 142.25n 0 152.15n 0 152.25n {vdd}
+ 172.15n {vdd} 172.25n 0 182.15n 0 182.25n {vdd} 192.15n {vdd} 192.25n 0 202.15n 0 202.25n {vdd}
+ 212.15n {vdd} 212.25n 0 222.15n 0 222.25n {vdd} 232.15n {vdd} 232.25n 0 242.15n 0 242.25n {vdd}
+ 252.15n {vdd} 252.25n 0 262.15n 0 262.25n {vdd} 272.15n {vdd} 272.25n 0 282.15n 0 282.25n {vdd}
+ 292.15n {vdd} 292.25n 0 302.15n 0 302.25n {vdd} 312.15n {vdd} 312.25n 0 322.15n 0 322.25n {vdd}
+ 332.15n {vdd} 332.25n 0)
vra1_d ra1_d_in 0 pwl(0 0 22.15n 0 22.25n {vdd} 42.15n {vdd} 42.25n 0 62.15n 0 62.25n {vdd}
+ 82.15n {vdd} 82.25n 0 102.15n 0 102.25n {vdd} 122.15n {vdd} 122.25n 0 142.15n 0 142.25n {vdd}
+ 182.15n {vdd} 182.25n 0 202.15n 0 202.25n {vdd} 222.15n {vdd} 222.25n 0 242.15n 0 242.25n {vdd}
+ 262.15n {vdd} 262.25n 0 282.15n 0 282.25n {vdd} 302.15n {vdd} 302.25n 0 322.15n 0 322.25n {vdd}
+ 332.15n {vdd} 332.25n 0)
vra2_d ra2_d_in 0 pwl(0 0 42.15n 0 42.25n {vdd} 82.15n {vdd} 82.25n 0 122.15n 0 122.25n {vdd}
+ 202.15n {vdd} 202.25n 0 242.15n 0 242.25n {vdd} 282.15n {vdd} 282.25n 0 322.15n 0 322.25n {vdd}
+ 332.15n {vdd} 332.25n 0)
vra3_d ra3_d_in 0 pwl(0 0 82.15n 0 82.25n {vdd} 242.15n {vdd} 242.25n 0 322.15n 0 322.25n {vdd}
+ 332.15n {vdd} 332.25n 0)
vrd_d rd_d_in 0 pwl(0 0 2.15n 0 2.25n {vdd} 162.15n {vdd} 162.25n 0 322.15n 0 322.25n {vdd}
+ 332.15n {vdd} 332.25n 0)
vwr_d wr_d_in 0 pwl(0 0 162.15n 0 162.25n {vdd} 322.15n {vdd} 322.25n 0)
vref_d ref_in 0 0
vpd pd_in 0 0
vreset reset_in 0 pwl(0 0 0.95n 0 1.05n {vdd})
rra0_d ra0_d_in ra0_d 50
rra1_d ra1_d_in ra1_d 50
rra2_d ra2_d_in ra2_d 50
rra3_d ra3_d_in ra3_d 50
rrd_d rd_d_in rd_d 50
rwr_d wr_d_in wr_d 50
rreset reset_in reset_b 50
rref ref_in ref 50
rpd pd_in pd 50
xflop_ra0 ra0 clk ra0_d reset_b vdd vss sg13g2_dfrbpq_1
xflop_ra1 ra1 clk ra1_d reset_b vdd vss sg13g2_dfrbpq_1
xflop_ra2 ra2 clk ra2_d reset_b vdd vss sg13g2_dfrbpq_1
xflop_ra3 ra3 clk ra3_d reset_b vdd vss sg13g2_dfrbpq_1
xflop_rd rd clk rd_d reset_b vdd vss sg13g2_dfrbpq_1
xflop_wr wr clk wr_d reset_b vdd vss sg13g2_dfrbpq_1

* input wire
cw_pd pd 0 17f
cw_wr wr 0 17f
cw_rd rd 0 12f
cw_ref ref 0 12f
cw_ra0 ra0 0 17f
cw_ra1 ra1 0 17f
cw_ra2 ra2 0 17f
cw_ra3 ra3 0 17f

xdut ra0 ra1 ra2 ra3 rd wr ref clk pd wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wen sae sae_late sae_late_b sense_refresh pclk vddp vwl vdd vss bagel_rowdec

* row loads
* sixteen read devices and the dummy column's on each rwl, sixteen write devices on each wwl
xrwl_cells0 vss rwl0 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy0 vss rwl0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl0 rwl0 0 12f
xrwl_cells1 vss rwl1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy1 vss rwl1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl1 rwl1 0 12f
xrwl_cells2 vss rwl2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy2 vss rwl2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl2 rwl2 0 12f
xrwl_cells3 vss rwl3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy3 vss rwl3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl3 rwl3 0 12f
xrwl_cells4 vss rwl4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy4 vss rwl4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl4 rwl4 0 12f
xrwl_cells5 vss rwl5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy5 vss rwl5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl5 rwl5 0 12f
xrwl_cells6 vss rwl6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy6 vss rwl6 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl6 rwl6 0 12f
xrwl_cells7 vss rwl7 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy7 vss rwl7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl7 rwl7 0 12f
xrwl_cells8 vss rwl8 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy8 vss rwl8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl8 rwl8 0 12f
xrwl_cells9 vss rwl9 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy9 vss rwl9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl9 rwl9 0 12f
xrwl_cells10 vss rwl10 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy10 vss rwl10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl10 rwl10 0 12f
xrwl_cells11 vss rwl11 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy11 vss rwl11 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl11 rwl11 0 12f
xrwl_cells12 vss rwl12 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy12 vss rwl12 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl12 rwl12 0 12f
xrwl_cells13 vss rwl13 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy13 vss rwl13 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl13 rwl13 0 12f
xrwl_cells14 vss rwl14 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy14 vss rwl14 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl14 rwl14 0 12f
xrwl_cells15 vss rwl15 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
xrwl_dummy15 vss rwl15 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
cw_rwl15 rwl15 0 12f
xwwl_cells0 vss wwl0 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl0 wwl0 0 12f
xwwl_cells1 vss wwl1 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl1 wwl1 0 12f
xwwl_cells2 vss wwl2 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl2 wwl2 0 12f
xwwl_cells3 vss wwl3 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl3 wwl3 0 12f
xwwl_cells4 vss wwl4 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl4 wwl4 0 12f
xwwl_cells5 vss wwl5 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl5 wwl5 0 12f
xwwl_cells6 vss wwl6 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl6 wwl6 0 12f
xwwl_cells7 vss wwl7 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl7 wwl7 0 12f
xwwl_cells8 vss wwl8 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl8 wwl8 0 12f
xwwl_cells9 vss wwl9 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl9 wwl9 0 12f
xwwl_cells10 vss wwl10 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl10 wwl10 0 12f
xwwl_cells11 vss wwl11 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl11 wwl11 0 12f
xwwl_cells12 vss wwl12 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl12 wwl12 0 12f
xwwl_cells13 vss wwl13 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl13 wwl13 0 12f
xwwl_cells14 vss wwl14 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl14 wwl14 0 12f
xwwl_cells15 vss wwl15 vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u
cw_wwl15 wwl15 0 12f

* sense amplifiers of sixteen columns: isolation pairs on sae, tails on sae_late, load headers on sae_late_b
xsae_isolate load sae load load sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.632p as=1.632p pd=31.4u ps=31.4u
cw_sae sae 0 12f
xsae_tail vss sae_late vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.632p pd=30.0u ps=30.0u
cw_sae_late sae_late 0 12f
xsae_head load sae_late_b load load sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
cw_sae_late_b sae_late_b 0 12f

* sense latch footers and hold pmos of sixteen columns
xrefresh_foot vss sense_refresh vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.0u ps=20.0u
xrefresh_hold load sense_refresh load load sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.0u ps=40.0u
cw_sense_refresh sense_refresh 0 12f

* precharge gates, sixteen bitlines and rblref
xpclk_rbl load pclk load load sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u
xpclk_ref load pclk load load sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_pclk pclk 0 12f

* write driver gates
xwen_load0 wen_out0 wen load load vss sg13g2_nand2_1
xwen_load1 wen_out1 wen load load vss sg13g2_nand2_1
xwen_load2 wen_out2 wen load load vss sg13g2_nand2_1
xwen_load3 wen_out3 wen load load vss sg13g2_nand2_1
xwen_load4 wen_out4 wen load load vss sg13g2_nand2_1
xwen_load5 wen_out5 wen load load vss sg13g2_nand2_1
xwen_load6 wen_out6 wen load load vss sg13g2_nand2_1
xwen_load7 wen_out7 wen load load vss sg13g2_nand2_1
xwen_load8 wen_out8 wen load load vss sg13g2_nand2_1
xwen_load9 wen_out9 wen load load vss sg13g2_nand2_1
xwen_load10 wen_out10 wen load load vss sg13g2_nand2_1
xwen_load11 wen_out11 wen load load vss sg13g2_nand2_1
xwen_load12 wen_out12 wen load load vss sg13g2_nand2_1
xwen_load13 wen_out13 wen load load vss sg13g2_nand2_1
xwen_load14 wen_out14 wen load load vss sg13g2_nand2_1
xwen_load15 wen_out15 wen load load vss sg13g2_nand2_1
cw_wen wen 0 12f

.control
set num_threads=1
save clk pclk sae wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 xdut.fire xdut.select_b0 xdut.select_b1 xdut.select_b2 xdut.select_b3 xdut.select_b4 xdut.select_b5 xdut.select_b6 xdut.select_b7 xdut.select_b8 xdut.select_b9 xdut.select_b10 xdut.select_b11 xdut.select_b12 xdut.select_b13 xdut.select_b14 xdut.select_b15 i(vvddp) i(vvwl)
tran 5p 351.9n 0 100p
linearize

define rising(sig, level, after) vecmin(time + 1 - ((sig gt level) and (time gt after)))
define falling(sig, level, after) vecmin(time + 1 - ((sig lt level) and (time gt after)))
define peak(sig, from, to) vecmax(sig * ((time ge from) and (time le to)))
define window(from, to) (time ge from) and (time le to)

let half = supply / 2
let logic_low = supply / 10
let logic_high = supply * 0.9
let rail_half = rail / 2
let rail_low = rail / 10
let rail_high = rail * 0.9
let errors = 0
let failed = 0
let glitch = 0

* expected rows per cycle, 16 for none
compose read_rows values 16 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 15 16
compose write_rows values 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 16 16
compose addresses values 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 15 0

let t_rwl = 0
let t_sae = 0
let t_stop = 0
let t_decode = 1
let t_wwl = 0
let t_wwl_min = 1
let t_margin = 1
let t_end = 0
let t_lead = 1

let cycle = 0
while cycle lt 35
  let from = 1.9e-9 + cycle * 10e-9
  let to = from + 10e-9
  let fall = from + 5e-9
  let read_row = read_rows[cycle]
  let write_row = write_rows[cycle]
  let address = addresses[cycle]
  let previous = address
  if cycle gt 0
    let previous = addresses[cycle - 1]
  end
  let edge = rising(v(clk), half, from)
  let edge_fall = falling(v(clk), half, edge)

  * selected row fires, no other row moves
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = peak(v(rwl$row), from, to)
    if read_row eq $row
      if level lt logic_high
        echo rwl$row missing in cycle $&cycle
        let errors = errors + 1
      end
    else
      let glitch = max(glitch, level)
      if level gt logic_low
        echo rwl$row moved in cycle $&cycle
        let errors = errors + 1
      end
    end
    let level = peak(v(wwl$row), from, to)
    if write_row eq $row
      if level lt rail_high
        echo wwl$row missing in cycle $&cycle
        let errors = errors + 1
      end
    else
      let glitch = max(glitch, level)
      if level gt rail_low
        echo wwl$row moved in cycle $&cycle
        let errors = errors + 1
      end
    end
  end

  * wen only in the low phase of a write, sae only in the high phase of a read
  if peak(v(wen), from, edge_fall) gt logic_low
    echo wen in the high phase of cycle $&cycle
    let errors = errors + 1
  end
  let level = peak(v(wen), edge_fall, to)
  if write_row lt 16
    if level lt logic_high
      echo wen missing in cycle $&cycle
      let errors = errors + 1
    end
  else
    if level gt logic_low
      echo wen outside a write in cycle $&cycle
      let errors = errors + 1
    end
  end
  let level = peak(v(sae), from, edge_fall)
  if read_row lt 16
    if level lt logic_high
      echo sae missing in cycle $&cycle
      let errors = errors + 1
    end
  else
    if level gt logic_low
      echo sae outside a read in cycle $&cycle
      let errors = errors + 1
    end
  end
  if peak(v(sae), edge_fall + 1e-9, to) gt logic_low
    echo sae late in the low phase of cycle $&cycle
    let errors = errors + 1
  end

  * read timing
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if read_row eq $row
      let precharge_off = rising(v(pclk), half, from)
      let fire = rising(v(xdut.fire), half, from)
      let on = rising(v(rwl$row), half, from)
      let sense = rising(v(sae), half, from)
      let off = falling(v(rwl$row), half, on)
      let settle = from
      if previous ne address
        let settle = falling(v(xdut.select_b$row), half, from)
      end
      if max(max(max(edge, edge_fall), max(precharge_off, fire)), max(max(on, sense), max(off, settle))) gt 1
        echo read timing missing in cycle $&cycle
        let failed = failed + 1
      else
        let t_rwl = max(t_rwl, on - edge)
        let t_sae = max(t_sae, sense - on)
        let t_stop = max(t_stop, off - sense)
        if previous ne address
          let t_decode = min(t_decode, fire - settle)
        end
        if precharge_off gt on
          echo rwl$row before precharge off in cycle $&cycle
          let errors = errors + 1
        end
        if off gt edge_fall
          echo rwl$row still high at the falling edge of cycle $&cycle
          let errors = errors + 1
        end
      end
    end
  end

  * the row left behind must also settle before the fire
  if read_row lt 16
    if previous ne address
      foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if previous eq $row
          let fire = rising(v(xdut.fire), half, from)
          let settle = rising(v(xdut.select_b$row), half, from)
          if max(fire, settle) gt 1
            echo decode timing missing in cycle $&cycle
            let failed = failed + 1
          else
            let t_decode = min(t_decode, fire - settle)
          end
        end
      end
    end
  end

  * write timing
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if write_row eq $row
      let on = rising(v(wwl$row), rail_half, from)
      let off = falling(v(wwl$row), rail_half, on)
      let low = falling(v(wwl$row), rail_low, on)
      let open = rising(v(wen), half, from)
      let close = falling(v(wen), half, open)
      if max(max(edge_fall, off), max(max(low, open), close)) gt 1
        echo write timing missing in cycle $&cycle
        let failed = failed + 1
      else
        let t_wwl = max(t_wwl, off - on)
        let t_wwl_min = min(t_wwl_min, off - on)
        let t_margin = min(t_margin, close - low)
        let t_end = max(t_end, close - edge_fall)
        let t_lead = min(t_lead, on - open)
        if on lt edge_fall
          echo wwl$row before the falling edge of cycle $&cycle
          let errors = errors + 1
        end
      end
    end
  end
  let cycle = cycle + 1
end

* supply current, averaged over the read walk and the write walk
let i_read = -mean(i(vvddp) * window(11.9e-9, 171.9e-9)) / mean(window(11.9e-9, 171.9e-9))
let i_write = -mean(i(vvddp) * window(171.9e-9, 331.9e-9)) / mean(window(171.9e-9, 331.9e-9))
let i_write_vwl = -mean(i(vvwl) * window(171.9e-9, 331.9e-9)) / mean(window(171.9e-9, 331.9e-9))

if failed eq 0
  let t_rwl_ns = t_rwl * 1e9
  let t_decode_margin_ns = t_decode * 1e9
  let t_sae_ns = t_sae * 1e9
  let t_rwl_stop_ns = t_stop * 1e9
  let t_wwl_ns = t_wwl * 1e9
  let t_wwl_min_ns = t_wwl_min * 1e9
  let t_wen_after_wwl_ns = t_margin * 1e9
  let t_wen_lead_ns = t_lead * 1e9
  let t_write_end_ns = t_end * 1e9
  print t_rwl_ns t_decode_margin_ns t_sae_ns t_rwl_stop_ns t_wwl_ns t_wwl_min_ns t_wen_after_wwl_ns t_wen_lead_ns t_write_end_ns
end
let errors = errors + failed
let glitch_max_v = glitch
let i_read_ua = i_read * 1e6
let i_write_ua = i_write * 1e6
let i_write_vwl_ua = i_write_vwl * 1e6
print glitch_max_v errors i_read_ua i_write_ua i_write_vwl_ua
.endc
.end
