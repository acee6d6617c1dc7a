#!/usr/bin/env python3
"""Type out benches/rowdec_pd.sp, the row decoder power-down testbench."""
from pathlib import Path

def loads(tag):
    out = [f"* {tag} loads"]
    for r in range(16):
        out.append(f"xrwl_cells_{tag}{r} vss {tag}_rwl{r} vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u")
        out.append(f"xrwl_dummy_{tag}{r} vss {tag}_rwl{r} vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u")
        out.append(f"cw_rwl_{tag}{r} {tag}_rwl{r} 0 12f")
    for r in range(16):
        out.append(f"xwwl_cells_{tag}{r} vss {tag}_wwl{r} vss vss sg13_hv_nmos w=4.8u l=1.0u ng=16 ad=0.816p as=0.816p pd=11.2u ps=11.2u")
        out.append(f"cw_wwl_{tag}{r} {tag}_wwl{r} 0 12f")
    out += [
        f"xsae_isolate_{tag} {tag}_vddp {tag}_sae {tag}_vddp {tag}_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.632p as=1.632p pd=31.4u ps=31.4u",
        f"cw_sae_{tag} {tag}_sae 0 12f",
        f"xsae_tail_{tag} vss {tag}_sae_late vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.632p pd=30.0u ps=30.0u",
        f"cw_sae_late_{tag} {tag}_sae_late 0 12f",
        f"xsae_head_{tag} {tag}_vddp {tag}_sae_late_b {tag}_vddp {tag}_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u",
        f"cw_sae_late_b_{tag} {tag}_sae_late_b 0 12f",
        f"xrefresh_foot_{tag} vss {tag}_sense_refresh vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.0u ps=20.0u",
        f"xrefresh_hold_{tag} {tag}_vddp {tag}_sense_refresh {tag}_vddp {tag}_vddp sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.0u ps=40.0u",
        f"cw_sense_refresh_{tag} {tag}_sense_refresh 0 12f",
        f"xpclk_rbl_{tag} {tag}_vddp {tag}_pclk {tag}_vddp {tag}_vddp sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.816p as=0.816p pd=20.0u ps=20.0u",
        f"xpclk_ref_{tag} {tag}_vddp {tag}_pclk {tag}_vddp {tag}_vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u",
        f"cw_pclk_{tag} {tag}_pclk 0 12f",
    ]
    for c in range(16):
        out.append(f"xwen_load_{tag}{c} {tag}_bit_b{c} {tag}_wen {tag}_vddp {tag}_vddp vss sg13g2_nand2_1")
    out.append(f"cw_wen_{tag} {tag}_wen 0 12f")
    return "\n".join(out)

def side(tag, vddp_pwl, label):
    rows = " ".join(f"{tag}_wwl{r}" for r in range(16)) + " " + " ".join(f"{tag}_rwl{r}" for r in range(16))
    return f"""* {label}
v{tag}_vddp {tag}_vddp_in 0 pwl({vddp_pwl})
r{tag}_vddp {tag}_vddp_in {tag}_vddp 50
v{tag}_vwl {tag}_vwl 0 {{vwl}}
r{tag}_clk clk_in {tag}_clk 50
r{tag}_ra0 ra0_in {tag}_ra0 50
r{tag}_ra1 ra1_in {tag}_ra1 50
r{tag}_ra2 ra2_in {tag}_ra2 50
r{tag}_ra3 ra3_in {tag}_ra3 50
r{tag}_rd rd_in {tag}_rd 50
r{tag}_wr wr_in {tag}_wr 50
r{tag}_ref ref_in {tag}_ref 50
r{tag}_pd_b pd_b_in {tag}_pd_b 50
xpd_n_{tag} {tag}_pd {tag}_pd_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpd_p_{tag} {tag}_pd {tag}_pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_clk_{tag} {tag}_clk 0 17f
cw_pd_{tag} {tag}_pd 0 17f
cw_wr_{tag} {tag}_wr 0 17f
cw_rd_{tag} {tag}_rd 0 12f
cw_ref_{tag} {tag}_ref 0 12f
cw_ra0_{tag} {tag}_ra0 0 17f
cw_ra1_{tag} {tag}_ra1 0 17f
cw_ra2_{tag} {tag}_ra2 0 17f
cw_ra3_{tag} {tag}_ra3 0 17f

x{tag} {tag}_ra0 {tag}_ra1 {tag}_ra2 {tag}_ra3 {tag}_rd {tag}_wr {tag}_ref {tag}_clk {tag}_pd {rows} {tag}_wen {tag}_sae {tag}_sae_late {tag}_sae_late_b {tag}_sense_refresh {tag}_pclk {tag}_vddp {tag}_vwl vdd vss bagel_rowdec

{loads(tag)}
"""

def ic(tag):
    lines = [f".ic v(x{tag}.pd_hv_b)={{vwl}} v(x{tag}.pd_hv)=0"]
    for r in range(16):
        lines.append(f".ic v(x{tag}.xrow{r}.xshifter.x)=0 v(x{tag}.xrow{r}.xshifter.y)={{vwl}} v({tag}_wwl{r})={{vwl}}")
    lines.append(f".ic v(x{tag}.xreplica_shifter.x)=0 v(x{tag}.xreplica_shifter.y)={{vwl}} v(x{tag}.replica_wwl)={{vwl}}")
    return "\n".join(lines)

def checks(tag):
    wwls = " ".join(f"{tag}_wwl{r}" for r in range(16))
    return f"""* {tag}, power-up
foreach wwl {wwls} x{tag}.replica_wwl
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
let i_max = max(i_max, -mean(i(v{tag}_vwl) * window(35e-9, 39.9e-9)) / mean(window(35e-9, 39.9e-9)))

* {tag}, wake
foreach wwl {wwls}
  if peak(v($wwl), 40e-9, 54.9e-9) gt rail_low
    echo $wwl fired on the wake
    let errors = errors + 1
  end
end

* {tag}, pd during the write to row 5
let raise = rising(v({tag}_pd), half, 50e-9)
if raise gt 1
  echo {tag}_pd never rose
  let failed = failed + 1
else
  if trough(v({tag}_wwl5), raise - 20e-12, raise) lt rail_high
    echo {tag}_wwl5 was not high when pd rose
    let failed = failed + 1
  end
  foreach wwl {wwls} x{tag}.replica_wwl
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
  let i_max = max(i_max, -mean(i(v{tag}_vwl) * window(65e-9, 70e-9)) / mean(window(65e-9, 70e-9)))
end
"""

saves = []
for tag in ("held", "collapse"):
    saves += [f"{tag}_wwl{r}" for r in range(16)] + [f"x{tag}.replica_wwl", f"{tag}_pd", f"i(v{tag}_vwl)"]

deck = f"""rowdec_pd
* typed out by scripts/gen_rowdec_pd.py
.include ../cells/bagel_rowdec.spice

.csparam supply = {{vdd}}
.csparam rail = {{vwl}}

* shared stimulus
* pd rises again in the write to row 5 while wwl5 is fully high. the rise follows the supply, because
* at 1.32 v and 0 c the pulse has ended 1.8 ns after the falling edge, and at 1.08 v it has not yet
* risen at 1.6 ns.
.param t_pd_rise = {{vdd > 1.25 ? 56.35n : 56.75n}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vclk clk_in 0 pwl(0 0 49.95n 0 50.05n {{vdd}} 54.95n {{vdd}} 55.05n 0)
vpd_b pd_b_in 0 pwl(0 0 39.95n 0 40.05n {{vdd}} {{t_pd_rise}} {{vdd}} {{t_pd_rise + 0.1n}} 0)
vra0 ra0_in 0 pwl(0 0 50.35n 0 50.45n {{vdd}} 56.95n {{vdd}} 57.05n 0)
vra1 ra1_in 0 0
vra2 ra2_in 0 pwl(0 0 50.35n 0 50.45n {{vdd}} 56.95n {{vdd}} 57.05n 0)
vra3 ra3_in 0 0
vrd rd_in 0 0
vwr wr_in 0 pwl(0 0 50.35n 0 50.45n {{vdd}} 56.95n {{vdd}} 57.05n 0)
vref ref_in 0 0

{side("held", "0 0 39.95n 0 40.05n {vdd}", "vddp at 0 from power-up, then held up through the second power-down")}
{side("collapse", "0 {vdd} 1.95n {vdd} 2.05n 0 39.95n 0 40.05n {vdd} 56.95n {vdd} 57.05n 0", "vddp up at power-up and collapsing 2 ns later, and again just after pd rises in the write")}
* every level shifter starts with its wordline high
{ic("held")}
{ic("collapse")}

.control
set num_threads=1
save {" ".join(saves)}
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

{checks("held")}
{checks("collapse")}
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
"""
Path(__file__).resolve().parent.parent.joinpath('benches', 'rowdec_pd.sp').write_text(deck)
