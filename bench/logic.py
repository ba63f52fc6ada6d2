# ==============================================================================
# logic.py -- self-checking bench of linexa_cal around the model
# ==============================================================================
"""The logic bench: bench/logic_tb.sv once for each fixed draw of I0's offset."""

import random
import sys

from .icarus import ROOT, BenchError, counts, run_folder, simulate

SOURCES = [ROOT / "bench/logic_tb.sv", ROOT / "rtl/linexa_cal.sv", ROOT / "model/linexa_model.sv"]
DRAWS = 14
LOW_DB = -5.5
HIGH_DB = 5.5
CODES = 64
QUARTER = CODES // 4


def offsets():
    """One offset of I0 in dB for each seed 1 to DRAWS, one in each equal slice of LOW_DB to HIGH_DB.

    The range reaches well past the DAC's +4.2 and -2.4 dB about the model's untrimmed level, which is
    about 1 dB low at typical, so the first and last draws end at the rails. span_failures checks that.
    """
    width = (HIGH_DB - LOW_DB) / DRAWS
    return [(seed, LOW_DB + (index + random.Random(seed).random()) * width)
            for index, seed in enumerate(range(1, DRAWS + 1))]


def span_failures(codes):
    """Checks that the draws' codes span the DAC: both rails, and an inner code in every quarter."""
    inner = [code for code in codes if 0 < code < CODES - 1]
    wanted = [("a draw past the low end (code 0)", 0 in codes),
              ("a draw past the high end (code 63)", CODES - 1 in codes)]
    wanted += [(f"an inner code in {QUARTER * quarter} to {QUARTER * quarter + QUARTER - 1}",
                any(QUARTER * quarter <= code < QUARTER * (quarter + 1) for code in inner)) for quarter in range(4)]
    return [what for what, met in wanted if not met], len(wanted)


def main():
    folder = run_folder("logic")
    failures = checks = 0
    codes = []
    try:
        for seed, offset in offsets():
            text = simulate(folder, f"draw{seed:02d}", SOURCES,
                            ["-P", f"logic_tb.I0_OFFSET_DB={offset:.6f}", "-P", f"logic_tb.SEED={seed}"])
            found = counts(text, ["failures", "checks", "code", "perfect"])
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(f"seed {seed}: {line}")
            print(f"seed {seed:2d}: I0 offset {offset:+.3f} dB, code {found['code']}, perfect code {found['perfect']}, "
                  f"{found['failures']} of {found['checks']} checks failed")
            failures += found["failures"]
            checks += found["checks"]
            codes.append(found["perfect"])
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    missed, made = span_failures(codes)
    for what in missed:
        print(f"FAIL span: no {what}")
    print(f"failures = {failures + len(missed)}")
    print(f"checks = {checks + made}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
