"""Datasheet curves: a read and a 10 us hold, each from a run of the bench it names.

The benches write their waveforms with wrdata into the run folder that signoff sim gives them,
under build/plots. Nothing here is committed but the PNG files.
"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.waveform import WaveformError, read_wrdata  # noqa: E402

CONFIG = "signoff/bagel_store.toml"

READ_VECTORS = ["clk", "rwl0", "sae", "rblref", "rbl0", "rbl1", "q0", "q1"]


def run_bench(bench, corner, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{bench} at {corner} failed:\n{result.stdout}\n{result.stderr}")


def read_waves(path, names):
    """The named voltages of a wrdata file, keyed by node."""
    try:
        waves = read_wrdata(path, [f"v({name})" for name in names])
    except WaveformError as error:
        sys.exit(str(error))
    return {"time": waves["time"], **{name: waves[f"v({name})"] for name in names}}


def find_one(folder, name):
    matches = sorted(Path(folder).glob(f"spec/*/*/{name}"))
    if len(matches) != 1:
        sys.exit(f"expected one {name} under {folder}, found {len(matches)}")
    return matches[0]


def plot_read(out, png):
    run_bench("bitline", "tt", "vdd=1.2", out)
    waves = read_waves(find_one(out, "bitline.txt"), READ_VECTORS)
    time_ns = waves["time"] * 1e9
    window = time_ns <= 12.0

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].plot(time_ns[window], waves["clk"][window], label="CLK")
    axes[0].plot(time_ns[window], waves["rwl0"][window], label="RWL0")
    axes[0].plot(time_ns[window], waves["sae"][window], label="SAE")
    axes[1].plot(time_ns[window], waves["rbl0"][window], label="rbl0, stored 0")
    axes[1].plot(time_ns[window], waves["rbl1"][window], label="rbl1, weak stored 1")
    axes[1].plot(time_ns[window], waves["rblref"][window], "k--", label="rblref")
    axes[2].plot(time_ns[window], waves["q0"][window], label="Q0")
    axes[2].plot(time_ns[window], waves["q1"][window], label="Q1")
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(loc="center right", fontsize=7)
    axes[2].set_xlabel("time (ns)")
    figure.suptitle("Read of row 0, bitline bench, tt, 1.2 V, 25 C, extracted array", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def plot_hold(out, png):
    run_bench("cell_leak", "ff", None, out)
    waves = read_waves(find_one(out, "cell_leak.txt"), ["xcell.sn"])
    time_us = waves["time"] * 1e6

    time = waves["time"]
    node = waves["xcell.sn"]
    write = time <= 10e-9

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0))
    axes[0].plot(time[write] * 1e9, node[write])
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("storage node (V)")
    axes[0].set_title("write, WWL falls at 3.2 ns", fontsize=8)
    axes[1].plot(time * 1e6, node)
    axes[1].set_ylim(node[-1] - 0.03, node[-1] + 0.03)
    axes[1].set_xlabel("time (us)")
    axes[1].set_title("hold, WBL low", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Stored high, cell_leak bench, ff, 1.32 V, 85 C, schematic cell", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/plots")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    plot_read(build / "bitline", Path(arguments.doc) / "read_waveforms.png")
    plot_hold(build / "cell_leak", Path(arguments.doc) / "hold_ff.png")


if __name__ == "__main__":
    main()
