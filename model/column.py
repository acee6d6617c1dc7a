import numpy as np

from . import spice
from .timing import CONTROL_LAUNCH, EDGE
from .waveform import WaveformError, crossings, logic_level, read_wrdata, value_at

ROWS = 16
COLUMNS = 16
WRITE_EDGE = 2e-9
SAMPLE = 9e-9
TEST_ROW = 0
TEST_COLUMN = 7


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level:.4f}" for time, level in points) + ")"


def step_wave(events, vdd):
    """Edges of 100 ps for (time, level) changes, starting low."""
    points, level = [(0.0, 0.0)], 0.0
    for time, high in events:
        new = vdd if high else 0.0
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return pwl(points)


def fixture(header, netlist_path, vdd, vwl, read_edge, read_row, levels, write, tmax, saved, end):
    """The read path on the extracted array: a write of ones into the test row at 2 ns when
    `write` is set, then a read of `read_row` at `read_edge` with the clock stopped between."""
    clock = [(WRITE_EDGE, 1), (WRITE_EDGE + 5e-9, 0), (read_edge, 1), (read_edge + 5e-9, 0)]
    rd = [(read_edge + CONTROL_LAUNCH, 1)]
    wr = [(WRITE_EDGE + CONTROL_LAUNCH, 1), (WRITE_EDGE + 10e-9 + CONTROL_LAUNCH, 0)] if write else []
    wbl = [(WRITE_EDGE + 0.5e-9, 1), (WRITE_EDGE + 10.5e-9, 0)] if write else []
    address = {bit: [(read_edge + CONTROL_LAUNCH, 1)] if (read_row >> bit) & 1 else [] for bit in range(4)}

    lines = [
        "one column read after a hold, extracted array",
        header,
        f".include {netlist_path}",
        f"vvdd vdd 0 {vdd}",
        f"vvddp vddp 0 {vdd}",
        f"vvwl vwl 0 {vwl}",
        "vvss vss 0 0",
        f"vclk clk_in 0 {step_wave(clock, vdd)}",
        "rclk clk_in clk 50",
        f"vrd rd_in 0 {step_wave(rd, vdd)}",
        "rrd rd_in rd 50",
        # the sense latches are written on every read here, since each decision compares sd with q
        f"vrefresh refresh_in 0 {vdd}",
        "rrefresh refresh_in refresh 50",
        f"vwr wr_in 0 {step_wave(wr, vdd)}",
        "rwr wr_in wr 50",
        *[f"vra{bit} ra{bit}_in 0 {step_wave(address[bit], vdd)}\nrra{bit} ra{bit}_in ra{bit} 50" for bit in range(4)],
        "rref vss ref 50",
        "rpd vss pd 50",
        f"vwbl wbl_in 0 {step_wave(wbl, vdd)}",
        *[f"rwbl{column} wbl_in wbl{column} 50" for column in range(COLUMNS)],
    ]
    lines += ["cw_clk clk 0 17f", *[f"cw_ra{bit} ra{bit} 0 17f" for bit in range(4)], "cw_wr wr 0 17f",
              "cw_ref ref 0 11.9f", "cw_pclk pclk 0 11.9f"]
    wwl = " ".join(f"wwl{row}" for row in range(ROWS))
    rwl = " ".join(f"rwl{row}" for row in range(ROWS))
    wbl_pins = " ".join(f"wbl{column}" for column in range(COLUMNS))
    rbl = " ".join(f"rbl{column}" for column in range(COLUMNS))
    lines += [
        f"xrowdec ra0 ra1 ra2 ra3 rd wr ref clk pd {wwl} {rwl} wen sae sae_late sae_late_b sense_refresh pclk vddp vwl vdd vss bagel_rowdec",
        f"xarray {wwl} {rwl} {wbl_pins} {rbl} rblref vddp vss bagel_array",
        f"xprecharge pclk {rbl} rblref vddp bagel_precharge",
    ]
    for column in range(COLUMNS):
        lines += [f"xsa{column} rbl{column} rblref sae sae_late sae_late_b rd refresh sd{column} q{column} vddp vdd vss bagel_sa",
                  f"cw_sd{column} sd{column} 0 3.5f", f"cw_q{column} q{column} 0 10f"]

    # the test row and the read row start from the given levels or 0, and every latch at 0
    # the other storage nodes are left to the operating point, which puts them near 0 through
    # the write devices, because each .ic node made every iteration of the operating point dearer
    initial = []
    for row in sorted({TEST_ROW, read_row}):
        for column in range(COLUMNS):
            initial.append(f"v(xarray.xr{row}c{column}_sn)={levels.get((row, column), 0.0):.4f}")
    for column in range(COLUMNS):
        initial += [f"v(xsa{column}.q_i)=0", f"v(xsa{column}.q_b)={vdd}", f"v(sd{column})=0",
                    f"v(xsa{column}.sd_b)={vdd}"]
    lines += [".ic " + " ".join(initial[index:index + 8]) for index in range(0, len(initial), 8)]

    lines += [
        ".control",
        "set num_threads=1",
        "option noopiter",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran 10p {end * 1e9:.4f}n 0 {tmax * 1e9:.4f}n",
        "wrdata column.txt " + " ".join(f"v({node})" for node in saved),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sense_instant(wave, vdd, read_edge):
    """Rising SAE at a quarter of the supply, where the latch tail starts to conduct."""
    rises = crossings(wave["time"], wave["v(sae)"], vdd / 4, rising=True)
    rises = rises[rises > read_edge]
    if not len(rises):
        raise WaveformError("SAE did not rise in the read cycle")
    return rises[0]


def decision(wave, column, vdd, read_edge):
    """The bit that the sense latch and Q took in the read, which must agree."""
    instant = read_edge + SAMPLE
    sd = logic_level(wave["time"], wave[f"v(sd{column})"], instant, vdd)
    q = logic_level(wave["time"], wave[f"v(q{column})"], instant, vdd)
    if sd != q:
        raise WaveformError(f"column {column}: sd reads {sd} and Q {q}")
    return sd


def trip_level(levels, decisions):
    """Storage level between the highest one that read 0 and the next that read 1."""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    decisions = np.asarray(decisions)[order]
    zeros = np.nonzero(decisions == 0)[0]
    if not len(zeros):
        raise WaveformError("every level read 1")
    highest_zero = zeros[-1]
    if highest_zero == len(levels) - 1:
        raise WaveformError("the highest level read 0")
    return 0.5 * (levels[highest_zero] + levels[highest_zero + 1]), levels[highest_zero], levels[highest_zero + 1]


def trip_pass(header, netlist_path, vdd, vwl, levels, write, folder, name):
    """Read row 1 with each column's cell at its own level, after a write of ones into the
    test row when `write` is set. Returns the decisions, the latch inputs as the tail starts,
    the storage levels when the read starts and rblref as the tail starts.

    The other bits of a word move the trip level, by some 40 mV between a word of zeros and
    a word near the trip level at tt and 85 C, so the staircase and the transistor hold both
    put every bit of the word near the trip level. The levels are taken from the run, since
    writing the row above couples some 50 mV into every cell of the staircase."""
    # the read waits a cycle after the write, because WBL falling couples some 0.3 V onto every
    # rbl through the 6.6 fF that the drawn lines share
    read_edge = WRITE_EDGE + 20e-9
    staircase = [f"xarray.xr1c{column}_sn" for column in range(COLUMNS)]
    saved = ["clk", "sae", "rblref", f"xarray.xr{TEST_ROW}c{TEST_COLUMN}_sn", *staircase]
    saved += [f"sd{column}" for column in range(COLUMNS)] + [f"q{column}" for column in range(COLUMNS)]
    saved += [f"xsa{column}.bit" for column in range(COLUMNS)] + [f"xsa{column}.ref" for column in range(COLUMNS)]
    stored = {(1, column): level for column, level in enumerate(levels)}
    deck = fixture(header, netlist_path, vdd, vwl, read_edge, 1, stored, write, 0.2e-9, saved,
                   read_edge + SAMPLE + 0.2e-9)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(name, deck, folder)
    wave = read_wrdata(folder / "column.txt", [f"v({node})" for node in saved])
    (folder / "column.txt").rename(folder / f"{name}.txt")
    instant = sense_instant(wave, vdd, read_edge)
    decisions = [decision(wave, column, vdd, read_edge) for column in range(COLUMNS)]
    splits = [value_at(wave["time"], wave[f"v(xsa{column}.ref)"] - wave[f"v(xsa{column}.bit)"], instant)
              for column in range(COLUMNS)]
    measured = [value_at(wave["time"], wave[f"v({node})"], read_edge) for node in staircase]
    stored_level = value_at(wave["time"], wave[f"v(xarray.xr{TEST_ROW}c{TEST_COLUMN}_sn)"], read_edge)
    reference = value_at(wave["time"], wave["v(rblref)"], instant)
    return decisions, np.array(splits), np.array(measured), stored_level, reference


def trip(header, netlist_path, vdd, vwl, folder, retries=2):
    """V_trip from a coarse staircase of storage levels, one per column, and a narrow one
    around its result, and the latch input per volt on the storage node there.

    The coarse staircase spreads the other bits of the word over the whole swing, which moved
    its flip by some 40 mV against a word near one level. The narrow staircase therefore spans
    twice the coarse step and moves by its span, a bounded number of times, until it holds
    both decisions."""
    coarse = np.linspace(0.2, 1.0, COLUMNS) * vdd
    decisions, _, measured, stored, _ = trip_pass(header, netlist_path, vdd, vwl, coarse, True, folder,
                                                  "trip_coarse")
    _, low, high = trip_level(measured, decisions)
    span = 2 * (high - low)
    centre = 0.5 * (low + high)
    for attempt in range(retries + 1):
        fine = np.linspace(centre - span / 2, centre + span / 2, COLUMNS)
        decisions, splits, measured, _, reference = trip_pass(header, netlist_path, vdd, vwl, fine, False, folder,
                                                              f"trip_fine_{attempt}")
        if all(decisions):
            centre -= span
        elif not any(decisions):
            centre += span
        else:
            break
    v_trip, _, _ = trip_level(measured, decisions)
    gain = np.polyfit(measured, splits, 1)[0]
    return dict(v_trip=v_trip, gain=gain, v_stored=stored, v_reference=reference, levels=measured, splits=splits,
                decisions=decisions)


def reads_after(header, netlist_path, vdd, vwl, hold, folder, name):
    """Write a word of ones into the test row, hold with the clock stopped and WBL low, and
    read it back. The hold is correct when every bit reads 1."""
    read_edge = WRITE_EDGE + hold
    saved = ["clk", "sae", f"xarray.xr{TEST_ROW}c{TEST_COLUMN}_sn"]
    saved += [f"sd{column}" for column in range(COLUMNS)] + [f"q{column}" for column in range(COLUMNS)]
    deck = fixture(header, netlist_path, vdd, vwl, read_edge, TEST_ROW, {}, True, max(0.2e-9, hold / 400), saved,
                   read_edge + SAMPLE + 0.2e-9)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(name, deck, folder)
    wave = read_wrdata(folder / "column.txt", [f"v({node})" for node in saved])
    (folder / "column.txt").rename(folder / f"{name}.txt")
    sense_instant(wave, vdd, read_edge)
    level = value_at(wave["time"], wave[f"v(xarray.xr{TEST_ROW}c{TEST_COLUMN}_sn)"], read_edge)
    wrong = sum(1 - decision(wave, column, vdd, read_edge) for column in range(COLUMNS))
    return wrong == 0, level
