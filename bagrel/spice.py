"""Batch ngspice runs of the benches outside signoff, for studies and tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
INCLUDE = ".include ../cells/flash4_latch.spice"
FIGURE = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)


def bench_text(bench, netlist, extra=""):
    """A deck of benches/ with the kit's models and the cell from netlist, extra lines after it."""
    text = (ROOT / "benches" / bench).read_text()
    if INCLUDE not in text:
        raise ValueError(f"benches/{bench} does not include the latch netlist")
    text = re.sub(r"(?m)^\.lib \S+ tt$", f".lib {MODELS} tt", text)
    return text.replace(INCLUDE, f".include {netlist}" + (f"\n{extra}" if extra else ""))


def run_deck(folder, text, timeout=300):
    """Run one deck on one thread in folder, keep its log, and return its printed figures."""
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice is not on PATH")
    if not MODELS.is_file():
        raise RuntimeError(f"{MODELS} is missing")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    (folder / "run.log").write_text(run.stdout)
    if run.returncode != 0:
        raise RuntimeError(f"{folder / 'deck.sp'}: ngspice failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    found = {}
    for name, value in FIGURE.findall(run.stdout):
        try:
            found.setdefault(name, float(value))
        except ValueError:
            continue
    return found


def figure(found, name, deck):
    if name not in found:
        raise RuntimeError(f"{deck}: no {name} printed")
    return found[name]
