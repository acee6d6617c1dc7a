import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, cell, column, errors, netlist, sense, waveform  # noqa: E402
from model.waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 10e-12
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def ramp(time, start, duration, low, high):
    return np.interp(time, [0, start, start + duration, 1], [low, low, high, high])


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def read_cycle(q_edges):
    """Clock rising at 10 ns and Q moving through the given (start, low, high) ramps of 100 ps."""
    time = np.arange(0, 25e-9, STEP)
    clock = ramp(time, 9.95e-9, 0.1e-9, 0, VDD) - ramp(time, 14.95e-9, 0.1e-9, 0, VDD)
    q = np.full_like(time, q_edges[0][1])
    for start, low, high in q_edges:
        q = np.where(time >= start, ramp(time, start, 0.1e-9, low, high), q)
    return time, clock, q


# waveform files

def test_wrdata_reads_the_named_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [time, time * 2, -time])
    wave = waveform.read_wrdata(tmp_path / "w.txt", ["v(b)"])
    assert wave["v(b)"][-1] == pytest.approx(-1e-9)
    assert len(wave["time"]) == 11


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_wrdata_missing_column_fails(tmp_path):
    write_table(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0, 1, 2]])
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "w.txt", ["v(b)"])


@pytest.mark.parametrize("body", ["0 1\n1e-9 x\n2e-9 2\n", "0 1\n1e-9 nan\n2e-9 2\n", "0 1\n1e-9\n2e-9 2\n",
                                  "0 1\n2e-9 1\n1e-9 2\n"])
def test_wrdata_garbled_fails(tmp_path, body):
    (tmp_path / "w.txt").write_text("time v(a)\n" + body)
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "w.txt", ["v(a)"])


def test_wrdata_other_scale_fails(tmp_path):
    write_table(tmp_path / "w.txt", ["v-sweep", "v(a)"], [[0, 1, 2], [0, 1, 2]])
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "w.txt", ["v(a)"])


# access time

def test_access_time_falling_q():
    # edge crosses half swing at 10.0 ns, q crosses it at 13.05 ns
    time, clock, q = read_cycle([(0, VDD, VDD), (13e-9, VDD, 0)])
    assert waveform.access_time(time, clock, q, VDD, 5e-9, 0) == pytest.approx(3.05e-9, abs=2e-12)


def test_access_time_rising_q():
    time, clock, q = read_cycle([(0, 0, 0), (11.5e-9, 0, VDD)])
    assert waveform.access_time(time, clock, q, VDD, 5e-9, 1) == pytest.approx(1.55e-9, abs=2e-12)


def test_access_time_takes_the_last_crossing_after_a_glitch():
    time, clock, q = read_cycle([(0, VDD, VDD), (11e-9, VDD, 0), (11.5e-9, 0, VDD), (13e-9, VDD, 0)])
    assert waveform.access_time(time, clock, q, VDD, 5e-9, 0) == pytest.approx(3.05e-9, abs=2e-12)


def test_access_time_wrong_direction_fails():
    time, clock, q = read_cycle([(0, VDD, VDD), (13e-9, VDD, 0)])
    with pytest.raises(WaveformError):
        waveform.access_time(time, clock, q, VDD, 5e-9, 1)


def test_access_time_without_clock_edge_fails():
    time, clock, q = read_cycle([(0, VDD, VDD), (13e-9, VDD, 0)])
    with pytest.raises(WaveformError):
        waveform.access_time(time, np.zeros_like(clock), q, VDD, 5e-9, 0)


def test_access_time_counts_from_the_rising_edge():
    # the falling clock edge at 15 ns must not be taken as the start
    time, clock, q = read_cycle([(0, VDD, VDD), (16e-9, VDD, 0)])
    assert waveform.access_time(time, clock, q, VDD, 5e-9, 0) == pytest.approx(6.05e-9, abs=2e-12)


@pytest.mark.parametrize("times", [[2.1e-9, 3.4e-9], [3.4e-9, 2.1e-9]])
def test_worst_access_in_both_orders(times):
    assert waveform.worst_access(times) == 3.4e-9


def test_worst_access_of_nothing_fails():
    with pytest.raises(WaveformError):
        waveform.worst_access([])


# retention

@pytest.mark.parametrize("results", [
    [(10e-6, True), (15e-6, False), (20e-6, True), (30e-6, False)],
    [(30e-6, False), (20e-6, True), (15e-6, False), (10e-6, True)],
])
def test_retention_bracket_takes_the_shortest_failure_in_both_orders(results):
    assert waveform.retention_bracket(results) == (10e-6, 15e-6)


@pytest.mark.parametrize("results", [
    [(10e-6, True), (20e-6, True)],
    [(10e-6, False), (20e-6, False)],
    [(10e-6, False), (20e-6, True)],
    [],
])
def test_retention_bracket_without_a_bracket_fails(results):
    with pytest.raises(waveform.NoBracket):
        waveform.retention_bracket(results)


def test_bisect_hold_brackets_a_known_retention():
    low, high, results = waveform.bisect_hold(lambda hold: hold < 27.3e-6, 10e-6, 100e-6, 6)
    assert low < 27.3e-6 < high
    assert high / low == pytest.approx(10 ** (1 / 64))
    assert len(results) == 8


def test_bisect_hold_outside_its_window_fails():
    with pytest.raises(WaveformError):
        waveform.bisect_hold(lambda hold: hold < 5e-6, 10e-6, 100e-6, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_level_between_the_highest_zero_and_the_next_one(order):
    levels = np.array([0.50, 0.55, 0.60, 0.65, 0.70])
    decisions = np.array([0, 0, 1, 0, 1])
    level, low, high = column.trip_level(levels[::order], decisions[::order])
    assert (low, high) == (0.65, 0.70)
    assert level == pytest.approx(0.675)


@pytest.mark.parametrize("decisions", [[1, 1, 1], [0, 0, 0], [1, 1, 0]])
def test_trip_level_outside_the_staircase_fails(decisions):
    with pytest.raises(WaveformError):
        column.trip_level([0.5, 0.6, 0.7], decisions)


def sense_wave(sd, q):
    time = np.arange(0, 30e-9, 0.1e-9)
    return {"time": time, "v(sd7)": np.full_like(time, sd), "v(q7)": np.full_like(time, q)}


@pytest.mark.parametrize("level, bit", [(VDD, 1), (0.0, 0)])
def test_decision_reads_agreeing_latches(level, bit):
    assert column.decision(sense_wave(level, level), 7, VDD, 12e-9) == bit


@pytest.mark.parametrize("sd, q", [(VDD, 0.0), (0.6, 0.6)])
def test_decision_fails_on_disagreement_or_a_middle_level(sd, q):
    with pytest.raises(WaveformError):
        column.decision(sense_wave(sd, q), 7, VDD, 12e-9)


def sae_wave(falls, rises):
    """SAE high from an earlier cycle, falling at `falls` and rising at `rises`, 100 ps edges."""
    time = np.arange(0, 30e-9, STEP)
    sae = VDD - ramp(time, falls, 0.1e-9, 0, VDD) + ramp(time, rises, 0.1e-9, 0, VDD)
    return {"time": time, "v(sae)": sae}


@pytest.mark.parametrize("falls, rises", [(12e-9, 13e-9), (13e-9, 14e-9)])
def test_sense_instant_is_the_rising_edge_beside_a_falling_one(falls, rises):
    # a quarter of the swing is crossed 25 ps into the rising ramp
    assert column.sense_instant(sae_wave(falls, rises), VDD, 10e-9) == pytest.approx(rises + 25e-12, abs=1e-12)


def test_sense_instant_ignores_a_rise_before_the_read():
    wave = sae_wave(12e-9, 13e-9)
    with pytest.raises(WaveformError):
        column.sense_instant(wave, VDD, 14e-9)


# error model

def constant_model(current=1e-12, sigma_offset=10e-3, gain=1.0):
    return errors.RetentionModel(C_sn=lambda v: np.full_like(v, 17e-15), I_leak=lambda v: np.full_like(v, current),
                                 V_0=1.1, V_trip=0.65, sigma_kTC=0.5e-3, sigma_offset=sigma_offset, gain=gain)


def test_median_retention_of_a_constant_leak():
    # 17 fF falling 0.45 V at 1 pA takes 7.65 ms
    assert constant_model().t_ret(0.5) == pytest.approx(7.65e-3, rel=1e-3)
    assert constant_model(current=2e-12).t_ret(0.5) == pytest.approx(3.825e-3, rel=1e-3)


def test_error_probability_rises_with_hold():
    model = constant_model()
    sigma = math.hypot(0.5e-3, 10e-3)
    one_sigma_early = 17e-15 * (0.45 - sigma) / 1e-12
    assert model.P_error(one_sigma_early) == pytest.approx(0.1587, abs=1e-3)
    assert model.P_error(1e-3) < 1e-9 < model.P_error(7e-3) < 0.5 < model.P_error(8e-3)


def test_offset_referred_through_the_latch_gain():
    assert constant_model(gain=0.5).sigma_sn == pytest.approx(math.hypot(0.5e-3, 20e-3))


def test_retention_at_a_rare_error_comes_earlier():
    model = constant_model()
    sigma = math.hypot(0.5e-3, 10e-3)
    assert model.t_ret(1e-6) == pytest.approx(17e-15 * (0.45 - 4.7534 * sigma) / 1e-12, rel=1e-3)


def resistor_model(resistance=10e9, capacitance=15e-15):
    return errors.RetentionModel(C_sn=lambda v: np.full_like(v, capacitance), I_leak=lambda v: v / resistance,
                                 V_0=1.1, V_trip=0.65, sigma_kTC=0.5e-3, sigma_offset=10e-3, gain=1.0)


@pytest.mark.parametrize("level", [1.0, 0.8, 0.65, 0.4])
def test_decay_through_a_resistor(level):
    # t = RC ln(V_0 / V), 150 us for 10 Gohm and 15 fF
    assert resistor_model().decay_time(level) == pytest.approx(150e-6 * math.log(1.1 / level), rel=1e-4)


def test_median_retention_through_a_resistor():
    assert resistor_model().t_ret(0.5) == pytest.approx(150e-6 * math.log(1.1 / 0.65), rel=1e-4)
    assert float(resistor_model().V_sn(150e-6)) == pytest.approx(1.1 / math.e, rel=1e-4)


def test_cell_spread_adds_to_the_node_sigma():
    model = errors.RetentionModel(C_sn=lambda v: np.full_like(v, 17e-15), I_leak=lambda v: np.full_like(v, 1e-12),
                                  V_0=1.1, V_trip=0.65, sigma_kTC=0.5e-3, sigma_offset=10e-3, gain=0.5,
                                  sigma_cell=28e-3)
    sigma = math.sqrt(0.5e-3 ** 2 + 20e-3 ** 2 + 28e-3 ** 2)
    assert model.sigma_sn == pytest.approx(sigma)
    assert model.t_ret(1e-6) == pytest.approx(17e-15 * (0.45 - 4.7534 * sigma) / 1e-12, rel=1e-3)
    assert model.t_ret(0.5) == pytest.approx(constant_model().t_ret(0.5))


def test_leak_that_charges_the_node_fails():
    with pytest.raises(ValueError):
        constant_model(current=-1e-12)


def test_kTC_of_one_femtofarad():
    assert errors.kTC(1e-15, 27) == pytest.approx(2.035e-3, rel=1e-3)


# extracted cell

EXTRACTED = """.subckt bagel_array wwl0 rwl0 wbl0 rbl0 vss
X1 vss xr0c0_sn xr0c0_mid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u
X2 xr0c0_sn wwl0 wbl0 vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=1u
X3 vss xr0c0_sn cap_cmim l=2.83u w=2.83u
X4 xr0c0_mid rwl0 rbl0 vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.8u
X5 xr0c1_sn wwl0 wbl1 vss sg13_hv_nmos w=0.3u l=1u
C1 xr0c0_sn xr0c1_sn 7.5e-16
C2 rbl0 vss 5e-15
.ends
"""


def test_cell_slice_takes_its_devices_and_node_capacitance():
    lines, outside = netlist.cell_elements(netlist.subcircuit(EXTRACTED, "bagel_array"), 0, 0)
    roles = sorted(line.split()[0] for line in lines)
    assert roles == ["cc1", "xcap", "xread", "xstore", "xwrite"]
    assert outside == ["rbl0", "rwl0", "vss", "wbl0", "wwl0", "xr0c1_sn"]


def test_cell_slice_without_its_capacitor_fails():
    text = EXTRACTED.replace("X3 vss xr0c0_sn cap_cmim l=2.83u w=2.83u\n", "")
    with pytest.raises(ValueError):
        netlist.cell_elements(netlist.subcircuit(text, "bagel_array"), 0, 0)


def test_read_path_copy_takes_the_storage_and_read_devices():
    lines, _ = netlist.cell_elements(netlist.subcircuit(EXTRACTED, "bagel_array"), 0, 0)
    copy = sorted(line.split()[:5] for line in cell.read_path(lines, 0, 0, 3))
    assert copy == [["xread3", "mid3", "rwl", "bitline3", "0"], ["xstore3", "0", "gate3", "mid3", "0"]]


def test_word_mates_follow_the_storage_node_and_other_rows_hold():
    lines = cell.sources(["rbl7", "wwl0", "xr0c6_sn", "xr10c7_sn", "xr2c7_sn"], VDD, "xr1c7_sn")
    assert lines == ["vhold_rbl7 rbl7 0 1.2", "vhold_wwl0 wwl0 0 0.0", "vhold_xr0c6_sn xr0c6_sn 0 0.0",
                     "vhold_xr10c7_sn xr10c7_sn 0 0.0", "vhold_xr2c7_sn xr2c7_sn 0 0.0"]
    lines = cell.sources(["xr1c6_sn", "xr11c6_sn"], VDD, "xr1c7_sn")
    assert lines == ["vword_xr1c6_sn xr1c6_sn xr1c7_sn 0", "vhold_xr11c6_sn xr11c6_sn 0 0.0"]


@pytest.mark.parametrize("retention, runs", [(21e-3, 6), (12e-3, 7), (40e-3, 7), (8e-3, 8)])
def test_transistor_search_brackets_and_widens(retention, runs):
    holds = []

    def reads_correctly(hold):
        holds.append(hold)
        return hold < retention

    low, high, results = bench.transistor_retention(reads_correctly, 22e-3)
    assert low < retention < high
    assert high / low <= bench.RESOLUTION
    assert len(holds) == runs
    if runs == 6:
        assert high / low == pytest.approx(1.25 ** (2 / 16))


@pytest.mark.parametrize("t_model, farther", [(21e-3, 20e-3), (20.5e-3, 20e-3), (20.9e-3, 20e-3), (25e-3, 20e-3),
                                              (15e-3, 20.8e-3)])
def test_judged_difference_takes_the_farther_end(t_model, farther):
    end, difference = bench.judged_difference(t_model, 20e-3, 20.8e-3)
    assert end == farther
    assert difference == pytest.approx((t_model - farther) / farther * 100)


def test_transistor_search_outside_its_widenings_fails():
    with pytest.raises(waveform.NoBracket):
        bench.transistor_retention(lambda hold: hold < 1e-3, 22e-3)


# sense pair offset on the kit's devices

def kit_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("".join(f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi",)))
    return folder


def kit_header():
    return f".lib {KIT / 'models/cornerMOSlv.lib'} mos_tt\n.option seed=1\n.temp 25\n"


@pytest.mark.parametrize("shortened, sign", [(None, 0), ("xpull_ref", 1), ("xpull_bit", -1)])
def test_sense_offset_of_a_short_pair_device_has_its_sign(tmp_path, shortened, sign):
    # a pair device at 0.13 um needs more gate voltage than its 0.3 um partner at the same current,
    # and the ref-side device's gate is the bit side, so a short ref-side device needs rbl above rblref
    text = (ROOT / "cells/bagel_sa.spice").read_text()
    if shortened:
        line = next(line for line in text.splitlines() if line.startswith(shortened + " "))
        text = text.replace(line, line.replace("l=0.3u", "l=0.13u"))
    pair = sense.characterise(kit_header(), text, VDD, kit_folder(tmp_path))
    if sign:
        assert sign * pair["v_offset"] > 10e-3
    else:
        assert abs(pair["v_offset"]) < 1e-3
    assert 3e-3 < pair["sigma_offset"] < 30e-3


# whole-macro retention deck

def test_retention_deck_takes_the_given_includes():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches

    committed = gen_benches.retention().splitlines()
    assert committed[1] == ".include ../cells/bagel_store.spice"
    built = gen_benches.retention(["* header", ".include netlist.spice"]).splitlines()
    assert built[:3] == [committed[0], "* header", ".include netlist.spice"]
    assert built[3:] == committed[2:]
