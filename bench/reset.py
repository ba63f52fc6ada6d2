# ==============================================================================
# reset.py -- Icarus reset test of the synthesised logic
# ==============================================================================
"""The reset test: bench/reset_tb.sv on build/synth/linexa_cal.v with the kit's cell models."""

import subprocess
import sys

from .icarus import ROOT, BenchError, counts, kit_cells, run_folder, simulate

NETLIST = ROOT / "build/synth/linexa_cal.v"
COPIES = 3

# UNIT_DELAY gives every flop of the kit 1 ns from clock to output, so no
# two flops of the netlist can race on a shared edge.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def main():
    folder = run_folder("reset")
    try:
        made = subprocess.run(["make", "--no-print-directory", "synth"], cwd=ROOT, capture_output=True, text=True)
        if made.returncode:
            raise BenchError(f"make synth failed: {(made.stderr.strip().splitlines() or ['no message'])[-1]}")
        text = simulate(folder, "reset", [*kit_cells(), NETLIST, ROOT / "bench/reset_tb.sv"], DEFINES)
        found = counts(text, ["finished", "samples", "unknowns"])
        if found["finished"] != COPIES:
            raise BenchError(f"{found['finished']} of {COPIES} copies of the logic raised done")
    except (BenchError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(line)
    print(f"samples = {found['samples']}")
    print(f"unknowns = {found['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
