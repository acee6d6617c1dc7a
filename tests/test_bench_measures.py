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
    # we rises for cycle 1 at edge 0 plus the hold launch, falls for cycle 2 at the setup limit
    assert points[1][0] == pytest.approx(sequence.edge(0) + gen_benches.LAUNCH)
    assert points[3][0] == pytest.approx(sequence.edge(2) - gen_benches.SETUP - gen_benches.EDGE / 2)
