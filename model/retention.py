import os
import sys
from pathlib import Path

from . import column, spice, waveform
from .bench import environment

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_benches  # noqa: E402

# the stretch asks for 100 us, and a hold read correctly from there up to the first failure is
# searched on transistors alone, so the model sets neither end of the window
SHORTEST = 100e-6
LONGEST = 100e-3
BISECTIONS = 4
BLOCK_FILES = ("bagel_array", "bagel_rowdec", "bagel_precharge", "bagel_wdrv", "bagel_sa", "bagel_power")


def whole_macro_deck(header, netlist_path, root):
    """The retention deck of the bench generator, with its blocks from signoff and the kit's cells."""
    top = []
    for line in (root / "cells/bagel_store.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            name = Path(line.split()[1]).stem
            if name not in BLOCK_FILES and name != "bagel_ctrl":
                raise spice.SimulationError(f"bagel_store.spice includes {name}, which the bench does not supply")
            continue
        top.append(line)
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    includes = [header, f".include {netlist_path}", f".include {cells}", f".include {root / 'build/ctrl/bagel_ctrl.spice'}",
                *top]
    return gen_benches.retention(includes)


def main():
    folder, header_path, netlist_path, vdd, vwl, _ = environment()
    header = spice.header_text(header_path)
    root = Path.cwd()

    # whole macro, 10 us
    found = spice.run("macro", whole_macro_deck(header, netlist_path, root), folder / "macro", timeout=3600)
    errors, hold_max_v = spice.need(found, "errors", "hold_max_v")

    print(f"errors = {errors:g}")
    print(f"hold_max_v = {hold_max_v:.6g}", flush=True)

    # one column, the longest hold
    runs = []

    def reads_correctly(hold):
        correct, level = column.reads_after(header, netlist_path, vdd, vwl, hold, folder / "hold", f"hold_{len(runs)}")
        runs.append((hold, correct, level))
        return correct

    try:
        low, high, _ = waveform.bisect_hold(reads_correctly, SHORTEST, LONGEST, BISECTIONS)
    except waveform.NoBracket as error:
        print(f"no retention figure: {error} between {SHORTEST * 1e6:g} us and {LONGEST * 1e6:g} us")
        return 0
    print(f"t_retention_us = {low * 1e6:.6g}")
    print(f"t_first_failure_us = {high * 1e6:.6g}")
    print(f"column_runs = {len(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
