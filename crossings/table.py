import csv
import math
import re
import sys
from pathlib import Path

# figures that decide, as (figure, test, bound)
CHECKS = {
    "rowdec": [("errors", "==", 0), ("t_write_end_ns", "<", 5)],
    "rowdec_pd": [("errors", "==", 0), ("t_pd_wwl_ns", "<=", 1), ("wwl_max_v", "<", 0.1)],
    "power": [("errors", "==", 0), ("t_vddp_ns", "<=", 11), ("t_bitline_ns", "<=", 11)],
    "bitline": [("read_errors", "==", 0), ("margin_low_mv", ">=", 100), ("margin_high_mv", ">=", 100)],
    "cell_leak": [("dv_wwl_fall_mv", "<=", 170), ("loss_10us_mv", "<=", 300)],
    "wdrv": [("errors", "==", 0)],
}

# figures shown beside them
SHOWN = {
    "rowdec": ["errors", "t_write_end_ns", "t_wwl_min_ns", "t_wen_after_wwl_ns", "t_rwl_ns", "t_sae_ns", "glitch_max_v"],
    "rowdec_pd": ["errors", "t_wwl_off_ns", "t_pd_wwl_ns", "wwl_max_v", "i_vwl_na"],
    "power": ["errors", "t_vddp_ns", "t_bitline_ns", "droop_mv", "i_inrush_ma", "t_off_ns", "i_standby_na"],
    "bitline": ["read_errors", "margin_low_mv", "margin_high_mv", "dv_high_mv", "dv_low_mv", "dv_ref_mv",
                "split_low_mv", "split_high_mv", "t_sae_ns"],
    "cell_leak": ["v_before", "v_node_0", "v_node_10us", "dv_wwl_fall_mv", "loss_10us_mv", "i_gate_na",
                  "i_write_na", "i_junction_na"],
    "wdrv": ["errors", "bit_errors", "window_errors", "idle_errors", "t_hold_slack_ns", "t_setup_slack_ns",
             "t_wbl_on_ns", "t_wbl_off_ns"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:nan|inf|[0-9.]+(?:[eE][-+]?[0-9]+)?))(?:\s|$)")
PARAM = re.compile(r"^\.param\s+(vdd|vwl)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_params(deck):
    params = {}
    for line in deck.read_text(errors="replace").splitlines():
        match = PARAM.match(line)
        if match:
            params[match.group(1)] = float(match.group(2))
    return params


def holds(value, test, bound):
    if value is None or math.isnan(value):
        return False
    return {"==": value == bound, "<": value < bound, "<=": value <= bound, ">=": value >= bound}[test]


def judge(bench, status, figures):
    if status != 0:
        return "FAIL (run failed)", []
    missed = []
    for figure, test, bound in CHECKS.get(bench, []):
        if not holds(figures.get(figure), test, bound):
            missed.append(f"{figure} {test} {bound:g}")
    return ("FAIL" if missed else "pass"), missed


def shown(value):
    return "-" if value is None else f"{value:.4g}"


def main(out):
    out = Path(out)
    rows = []
    with open(out / "cases.tsv") as cases:
        for line in cases:
            name, bench, corner, _, status, seconds, command = line.rstrip("\n").split("\t")
            runs = sorted((out / "runs" / name / "spec" / bench).glob("*/run.log"))
            figures, params = {}, {}
            if len(runs) == 1:
                figures = read_figures(runs[0])
                deck = runs[0].with_name("run.sp")
                if deck.exists():
                    params = read_params(deck)
            elif int(status) == 0:
                status = "1"
            if bench.startswith("cell_leak") and "v_node_0" in figures and "v_node_10us" in figures:
                figures["loss_10us_mv"] = (figures["v_node_0"] - figures["v_node_10us"]) * 1000
            verdict, missed = judge(bench, int(status), figures)
            rows.append({
                "bench": bench, "corner": corner, "vdd": params.get("vdd"), "vwl": params.get("vwl"),
                "figures": figures, "verdict": verdict, "missed": missed,
                "seconds": seconds, "command": command, "log": f"{out}/logs/{name}.log",
            })

    order = {bench: index for index, bench in enumerate(SHOWN)}
    rows.sort(key=lambda row: (order.get(row["bench"], 99), row["corner"], row["vwl"] or 0))

    lines = ["| Bench | Corner | VDD (V) | VWL (V) | Figures | Verdict | Time (s) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = ", ".join(f"{name} {shown(row['figures'].get(name))}" for name in SHOWN.get(row["bench"], []))
        verdict = row["verdict"] + (f": {'; '.join(row['missed'])}" if row["missed"] else "")
        lines.append(f"| {row['bench']} | {row['corner']} | {shown(row['vdd'])} | {shown(row['vwl'])} "
                     f"| {figures} | {verdict} | {row['seconds']} |")
    lines += ["", "Commands:", ""]
    lines += [f"- `{row['command']}`" for row in rows]
    skipped = out / "wdrv_skipped"
    if skipped.exists():
        lines += ["", skipped.read_text().strip()]
    (out / "table.md").write_text("\n".join(lines) + "\n")

    with open(out / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "vdd", "vwl", "figure", "value", "verdict", "seconds", "command"])
        for row in rows:
            for name, value in sorted(row["figures"].items()):
                writer.writerow([row["bench"], row["corner"], row["vdd"], row["vwl"], name, value,
                                 row["verdict"], row["seconds"], row["command"]])

    print("\n".join(lines))
    failed = any(row["verdict"] != "pass" for row in rows) or skipped.exists()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
