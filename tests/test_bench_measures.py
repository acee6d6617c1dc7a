import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_benches  # noqa: E402

STEP = 0.1e-9


def run(circuit, control):
    deck = "\n".join(["measure test", *circuit, ".control", f"tran {STEP * 1e9}n 20n", "linearize", *control, ".endc", ".end", ""])
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def ramp(node, start_ns, low, high):
    return [f"v{node} {node} 0 pwl(0 {low} {start_ns}n {low} {start_ns + 1}n {high})", f"r{node} {node} 0 1k"]


@pytest.mark.parametrize("low, high", [(0, 1.2), (1.2, 0)])
def test_crossing_both_directions(low, high):
    figures = run(ramp("a", 6, low, high), [*gen_benches.crossing("t", "v(a)", 2e-9, 12e-9, STEP, "0.6"), "print t"])
    # ramp from 6 ns to 7 ns crosses half swing at 6.5 ns, 4.5 ns after the window opens
    assert figures["t"] == pytest.approx(4.5e-9, abs=1.5 * STEP)


def test_crossing_takes_the_last_one_before_the_window_closes():
    # rises at 4 ns, glitches back at 5 ns and rises for good at 8 ns; counting the samples on the
    # starting side would time it at 5 ns after the window opens
    circuit = ["va a 0 pwl(0 0 4n 0 4.2n 1.2 5n 1.2 5.2n 0 8n 0 8.2n 1.2)", "ra a 0 1k"]
    figures = run(circuit, [*gen_benches.crossing("t", "v(a)", 2e-9, 12e-9, STEP, "0.6"), "print t"])
    assert figures["t"] == pytest.approx(6.1e-9, abs=1.5 * STEP)


def test_crossing_absent_gives_whole_window():
    figures = run(ramp("a", 15, 0, 1.2), [*gen_benches.crossing("t", "v(a)", 2e-9, 12e-9, STEP, "0.6"), "print t"])
    assert figures["t"] == pytest.approx(10e-9, abs=STEP)


def test_crossing_of_missing_vector_prints_nothing():
    figures = run(ramp("a", 6, 0, 1.2), [*gen_benches.crossing("t", "v(missing)", 2e-9, 12e-9, STEP, "0.6"), "print t"])
    assert "t" not in figures


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_keep_largest_and_smallest_in_both_orders(first, second):
    control = [
        f"let big = {first}", gen_benches.keep_largest("big", str(second)),
        f"let small = {first}", gen_benches.keep_smallest("small", str(second)),
        "print big small",
    ]
    figures = run(ramp("a", 6, 0, 1.2), control)
    assert figures["big"] == 5
    assert figures["small"] == 3


def capture_circuit(word):
    lines = ["vbench vbench 0 1.2"]
    for bit in range(gen_benches.BITS):
        lines += [f"vc{bit} captured{bit} 0 {1.2 if (word >> bit) & 1 else 0}", f"rc{bit} captured{bit} 0 1k"]
    return lines


@pytest.mark.parametrize("stored, wrong", [(0x5555, 0), (0x5554, 1), (0xAAAA, 16), (0x5557, 1)])
def test_check_reads_counts_wrong_bits(stored, wrong):
    sequence = gen_benches.Sequence()
    sequence.check(0, 0x5555)
    figures = run(capture_circuit(stored), [*gen_benches.check_reads(sequence, STEP), "print errors"])
    assert figures["errors"] == wrong


def test_largest_over_a_window():
    control = [f"let top = {gen_benches.largest('v(a)', 1e-9, 5e-9, STEP)}", "print top"]
    figures = run(ramp("a", 6, 0, 1.2), control)
    assert figures["top"] == pytest.approx(0.0, abs=1e-6)


def test_input_launch_follows_the_edge_and_setup():
    sequence = gen_benches.Sequence()
    sequence.idle()
    sequence.write(1, 0x0001)
    sequence.read(1, 0x0001, late=True)
    points = sequence.pin_pwl(lambda values: values["we"])
    # we crosses half swing at the hold limit after edge 0 for cycle 1, and at the setup limit before edge 2
    assert points[1][0] + gen_benches.EDGE / 2 == pytest.approx(sequence.edge(0) + gen_benches.HOLD)
    assert points[3][0] + gen_benches.EDGE / 2 == pytest.approx(sequence.edge(2) - gen_benches.SETUP)


def wake_and(sequence, commands):
    gen_benches.wake_up(sequence)
    for enable in commands:
        if enable:
            sequence.read(0, 0)
        else:
            sequence.idle()


def test_refresh_waits_for_an_idle_edge():
    sequence = gen_benches.Sequence()
    wake_and(sequence, [1] * 40 + [0] * 3)
    # wake edge is cycle 2, the request is raised at its 32nd edge (cycle 33)
    # and served at the first edge with CE low, after the 40 reads
    assert gen_benches.refreshes(sequence) == [(43, 0)]


def test_refresh_every_32_edges_in_order():
    sequence = gen_benches.Sequence()
    wake_and(sequence, [0] * 97)
    assert gen_benches.refreshes(sequence) == [(34, 0), (66, 1), (98, 2)]


def test_refresh_timer_restarts_after_power_down():
    sequence = gen_benches.Sequence()
    wake_and(sequence, [0] * 40)
    sequence.pd(sequence.edge(len(sequence.cycles)) - 5e-9, 1)
    sequence.idle(2)
    sequence.pd(sequence.edge(len(sequence.cycles)) - 5e-9, 0)
    sequence.idle(40)
    restart = 43 + 2
    assert gen_benches.refreshes(sequence) == [(34, 0), (restart + 32, 0)]


def wordline_circuit(rwl_rows, wwl_rows, width_ns, rwl_start=31, wwl_start=36):
    # the refresh cycle below is cycle 2, whose high phase is 30 ns to 35 ns
    lines = ["vbench vbench 0 1.2", "vvwl vwl 0 3.3"]
    for row in range(gen_benches.ROWS):
        for line, rows, start, level in (("rwl", rwl_rows, rwl_start, 1.2), ("wwl", wwl_rows, wwl_start, 3.3)):
            node = f"xdut.{line}{row}"
            if row in rows:
                shape = f"pwl(0 0 {start}n 0 {start + 0.05}n {level} {start + width_ns}n {level} {start + width_ns + 0.05}n 0)"
            else:
                shape = "0"
            lines += [f"v{line}{row} {node} 0 {shape}", f"r{line}{row} {node} 0 1k"]
    return lines


def run_refresh_check(circuit, print_step_ns=0.5):
    control = [
        *gen_benches.check_refresh(three_cycles(), 2, 0),
        "linearize",
        "let wordline_errors = $wordline_errors",
        "print wordline_errors",
    ]
    deck = "\n".join(["wordline test", *circuit, ".control", f"tran {print_step_ns}n 45n 0 0.01n", *control, ".endc", ".end", ""])
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    match = re.search(r"^wordline_errors = (\S+)$", result.stdout, re.M)
    return float(match.group(1)) if match else None


def three_cycles():
    sequence = gen_benches.Sequence()
    sequence.idle(3)
    return sequence


@pytest.mark.parametrize("rwl_rows, wwl_rows, wrong", [
    ({0}, {0}, 0),
    ({0}, set(), 1),
    (set(), {0}, 1),
    ({0}, {0, 5}, 1),
    ({0, 15}, {0}, 1),
    ({1}, {1}, 4),
])
def test_check_refresh_counts_missing_and_stray_wordlines(rwl_rows, wwl_rows, wrong):
    assert run_refresh_check(wordline_circuit(rwl_rows, wwl_rows, 1.5)) == wrong


@pytest.mark.parametrize("rwl_start, wwl_start, wrong", [(36, 36, 1), (31, 31, 1), (36, 31, 2), (26, 41, 2)])
def test_check_refresh_wants_each_pulse_in_its_phase(rwl_start, wwl_start, wrong):
    circuit = wordline_circuit({0}, {0}, 1.5, rwl_start=rwl_start, wwl_start=wwl_start)
    assert run_refresh_check(circuit) == wrong


def test_check_refresh_sees_a_pulse_narrower_than_the_print_step():
    assert run_refresh_check(wordline_circuit({0}, {0}, 0.2), print_step_ns=0.5) == 0


def test_check_refresh_of_missing_wordline_prints_nothing():
    circuit = [line for line in wordline_circuit({0}, {0}, 1.5) if "wwl7" not in line]
    assert run_refresh_check(circuit) is None
