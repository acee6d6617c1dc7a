import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import cell, column, errors, sense, spice, waveform

# the median is compared with the transistors, because a transient run has neither mismatch
# nor noise and so sits at the middle of the distribution
P_COMPARED = 0.5
P_DATASHEET = 1e-6
WINDOW = 1.25
WIDEN = 1.5
WIDENINGS = 2
# the search stops at a bracket 4 % wide, which the usual 1.25 window reaches in four
# bisections (six column runs) and the widest, after two widenings on one side, in six (ten runs)
RESOLUTION = 1.04
BISECTIONS = 6


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VWL", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set; run this bench through signoff")
        values[name] = os.environ[name]
    return (Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], Path(values["SIGNOFF_NETLIST"]),
            float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_VWL"]), float(values["SIGNOFF_TEMP"]))


def transistor_retention(reads_correctly, estimate):
    """Bracket the hold at which the stored high first reads wrong, starting from the model's
    estimate, widening a bounded number of times when the first guess misses, and bisecting
    until the bracket is RESOLUTION wide."""
    shortest, longest = estimate / WINDOW, estimate * WINDOW
    results = []
    for _ in range(WIDENINGS + 1):
        correct = reads_correctly(shortest)
        results.append((shortest, correct))
        if correct:
            break
        shortest /= WIDEN
    for _ in range(WIDENINGS + 1):
        correct = reads_correctly(longest)
        results.append((longest, correct))
        if not correct:
            break
        longest *= WIDEN
    low, high = waveform.retention_bracket(results)
    for _ in range(BISECTIONS):
        if high / low <= RESOLUTION:
            break
        middle = math.sqrt(low * high)
        results.append((middle, reads_correctly(middle)))
        low, high = waveform.retention_bracket(results)
    return low, high, results


def judged_difference(t_model, low, high):
    """The bracket end farther from the model, and the model's difference from it in percent."""
    farther = max((low, high), key=lambda end: abs(t_model - end) / end)
    return farther, (t_model - farther) / farther * 100


def main():
    folder, header_path, netlist_path, vdd, vwl, temperature = environment()
    header = spice.header_text(header_path)
    netlist_text = spice.netlist_text(netlist_path)
    figures = {}

    # cell leakage, capacitance and noise
    stored_cell = cell.characterise(header, netlist_text, column.TEST_ROW, column.TEST_COLUMN, vdd, vwl, temperature,
                                    folder / "cell")
    leakage = stored_cell["leakage"][stored_cell["temperature"]]
    levels = leakage["v-sweep"]
    C_sn = errors.interpolated(stored_cell["c_levels"], stored_cell["c_sn"])
    I_leak = errors.interpolated(levels, leakage["i_total"])

    # sense pair
    pair = sense.characterise(header, netlist_text, vdd, folder / "sense")

    # trip level and stored level on the column
    trip = column.trip(header, netlist_path, vdd, vwl, folder / "trip")

    # spread of the cell's own trip level
    spread = cell.trip_spread(header, netlist_text, column.TEST_ROW, column.TEST_COLUMN, vdd, trip["v_trip"],
                              trip["v_reference"], folder / "cell")

    model = errors.RetentionModel(C_sn, I_leak, trip["v_stored"], trip["v_trip"], stored_cell["sigma_ktc"],
                                  pair["sigma_offset"], trip["gain"], spread["sigma_cell"])
    without_cell = errors.RetentionModel(C_sn, I_leak, trip["v_stored"], trip["v_trip"], stored_cell["sigma_ktc"],
                                         pair["sigma_offset"], trip["gain"])
    t_model = model.t_ret(P_COMPARED)

    # transistors, a word of ones held on the column fixture
    runs = []

    def reads_correctly(hold):
        correct, level = column.reads_after(header, netlist_path, vdd, vwl, hold, folder / "hold",
                                            f"hold_{len(runs)}")
        runs.append((hold, correct, level))
        return correct

    low, high, _ = transistor_retention(reads_correctly, t_model)
    t_judged, difference = judged_difference(t_model, low, high)

    V_0 = trip["v_stored"]
    at_stored = {name: float(np.interp(V_0, levels, leakage[name])) for name in
                 ("i_total", "i_gate", "i_channel", "i_junction")}
    figures.update(
        i_leak_pa=at_stored["i_total"] * 1e12,
        i_gate_pa=at_stored["i_gate"] * 1e12,
        i_subthreshold_pa=at_stored["i_channel"] * 1e12,
        i_junction_pa=at_stored["i_junction"] * 1e12,
        c_sn_ff=float(C_sn(V_0)) * 1e15,
        sigma_ktc_mv=stored_cell["sigma_ktc"] * 1e3,
        ktc_mv=errors.kTC(float(C_sn(V_0)), temperature) * 1e3,
        sigma_offset_mv=pair["sigma_offset"] * 1e3,
        offset_mv=pair["v_offset"] * 1e3,
        sigma_cell_mv=spread["sigma_cell"] * 1e3,
        cell_shift_mean_mv=float(np.mean(spread["shifts"])) * 1e3,
        i_read_trip_ua=spread["i_read"] * 1e6,
        v_reference_v=trip["v_reference"],
        v_stored_v=V_0,
        v_trip_v=trip["v_trip"],
        latch_gain=trip["gain"],
        sigma_sn_mv=model.sigma_sn * 1e3,
        sigma_sn_no_cell_mismatch_mv=without_cell.sigma_sn * 1e3,
        t_ret_model_us=t_model * 1e6,
        t_ret_ppm_us=model.t_ret(P_DATASHEET) * 1e6,
        t_ret_ppm_no_cell_mismatch_us=without_cell.t_ret(P_DATASHEET) * 1e6,
        t_pass_us=low * 1e6,
        t_fail_us=high * 1e6,
        bracket_width_pct=(high / low - 1) * 100,
        t_judged_us=t_judged * 1e6,
        transistor_runs=len(runs),
    )
    # leakage over temperature, with the read path held at the corner's temperature
    for point, table in stored_cell["leakage"].items():
        if point == stored_cell["temperature"]:
            continue
        cooler = errors.RetentionModel(C_sn, errors.interpolated(table["v-sweep"], table["i_total"]), V_0,
                                       trip["v_trip"], stored_cell["sigma_ktc"], pair["sigma_offset"], trip["gain"],
                                       spread["sigma_cell"])
        figures[f"i_leak_{point:g}c_pa"] = float(np.interp(V_0, table["v-sweep"], table["i_total"])) * 1e12
        figures[f"t_ret_{point:g}c_us"] = cooler.t_ret(P_COMPARED) * 1e6

    figures["retention_difference_pct"] = difference
    figures["retention_error_pct"] = abs(difference)

    with open(folder / "model_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_hold_us", "v_sn_v", "p_error", "p_error_no_cell_mismatch"])
        for hold in np.geomspace(t_model / 20, t_model * 2, 300):
            writer.writerow([f"{hold * 1e6:.6g}", f"{float(model.V_sn(hold)):.6g}", f"{float(model.P_error(hold)):.6g}",
                             f"{float(without_cell.P_error(hold)):.6g}"])
    with open(folder / "transistor_reads.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_hold_us", "correct", "v_sn_v"])
        for hold, correct, level in runs:
            writer.writerow([f"{hold * 1e6:.6g}", int(correct), f"{level:.6g}"])

    print("kT/C noise is an estimate from .noise in the write state; ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
