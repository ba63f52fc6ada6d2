# ==============================================================================
# icarus.py -- Icarus runs of the logic benches
# ==============================================================================
"""Compiles and runs a testbench with Icarus and reads the counts that it prints."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 120
COUNT = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """Icarus failed, or its output holds no usable count."""


def run_folder(name):
    """signoff's run folder, or build/NAME when the bench runs by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_cells():
    """The kit's Verilog models of sky130_fd_sc_hd: primitives first, then the cells."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    return files


def simulate(folder, name, sources, options=()):
    """Compile sources into folder/NAME.vvp, run it, keep its output in folder/NAME.log and return it."""
    image = Path(folder) / f"{name}.vvp"
    log = Path(folder) / f"{name}.log"
    command = ["iverilog", "-g2012", "-o", str(image), *options, *[str(source) for source in sources]]
    try:
        built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        if built.returncode:
            log.write_text(built.stdout + built.stderr)
            raise BenchError(f"iverilog failed on {name}: {(built.stderr.strip().splitlines() or ['exit code %d' % built.returncode])[-1]}")
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran past {TIMEOUT_S} s") from error
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"vvp failed on {name} with exit code {ran.returncode}")
    return ran.stdout


def counts(text, names):
    """The whole numbers that text prints as "name = N", exactly once each, for every name asked for."""
    found = {}
    for name, value in COUNT.findall(text):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} is printed more than once")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} = {value} is not a whole number")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found
