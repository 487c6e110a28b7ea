"""Batch ngspice runs of the benches outside signoff, for studies and tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .corners import corner_named

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
# the decks of benches/ include their fragments and cells relative to that folder
SPICEINIT = f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath {ROOT / 'benches'} )\n"
INCLUDE = ".include ../cells/flash4_latch.spice"
DECK_LIBRARY = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
FIGURE = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)
# ngspice writes device quantities of current or voltage type as i(@...) and v(@...)
WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


def fet_header(process, mismatch=False):
    """The kit's transistor models alone at one process corner, with nominal passives.

    The .lib sections also read the legacy discrete and specialized cells, which hold no
    1.8 V transistor. A one-device deck took 6.4 s with the tt section and 0.2 s with these
    files, and gave the same drain current. With mismatch every instance draws its own
    deviation, as in the tt_mm section, and .option seed gives the same draws as there."""
    kit = MODELS.parent
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_nom.spice",
             f".include {kit}/continuous/parameters_cap_nom.spice",
             f".include {kit}/continuous/models_global.spice",
             f".include {kit}/continuous/models_fet.spice"]
    return "\n".join(lines)


def corner_header(corner):
    """The kit's model files for a corner, with resistors and capacitors at their own corner."""
    kit = MODELS.parent
    passive = {"low": "low", "nominal": "nom", "high": "high"}
    rescap = {"low": "low", "nominal": "typical", "high": "high"}
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{corner.process}.spice",
             f".include {kit}/continuous/parameters_res_{passive[corner.res]}.spice",
             f".include {kit}/continuous/parameters_cap_{passive[corner.cap]}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{corner.process}.spice",
              f".include {kit}/corners/{corner.process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
              f".include {kit}/rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice",
              f".temp {corner.temp:g}"]
    return "\n".join(lines)


def corner_deck(deck, corner, replaced):
    """A deck of benches/ at one corner, with each line of replaced found exactly once and swapped."""
    text = Path(deck).read_text()
    lines = {DECK_LIBRARY: corner_header(corner), ".param vdd=1.8": f".param vdd={corner.vdd:g}", **replaced}
    for line, replacement in lines.items():
        if text.count(line) != 1:
            raise ValueError(f"{deck}: expected one line with {line!r}")
        text = text.replace(line, replacement)
    return text


def bench_text(bench, netlist, extra=""):
    """A deck of benches/ at tt with the cell from netlist, extra lines after it."""
    return corner_deck(ROOT / "benches" / bench, corner_named("tt"),
                       {INCLUDE: f".include {netlist}" + (f"\n{extra}" if extra else "")})


def run_ngspice(folder, text, timeout=300):
    """Run one deck in batch mode on one thread in folder, keep its log, and return what it printed."""
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice is not on PATH")
    if not MODELS.is_file():
        raise RuntimeError(f"{MODELS} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder / 'deck.sp'}: ngspice did not finish within {timeout} s") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "simulation(s) aborted" in run.stdout:
        raise RuntimeError(f"{folder / 'deck.sp'}: ngspice failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def run_deck(folder, text, timeout=300):
    """Run one deck on one thread in folder and return its printed figures."""
    found = {}
    for name, value in FIGURE.findall(run_ngspice(folder, text, timeout=timeout)):
        try:
            found.setdefault(name, float(value))
        except ValueError:
            continue
    return found


def read_raw(path):
    """The vectors of a binary ngspice raw file holding one real plot, by name."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in header[number + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RuntimeError(f"{path}: complex plots are not read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RuntimeError(f"{path}: header without variable and point counts") from None
    if len(names) != count:
        raise RuntimeError(f"{path}: {len(names)} variable names for {count} variables")
    values = numpy.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise RuntimeError(f"{path}: {values.size} values where {count} x {points} were expected")
    table = values.reshape(points, count)
    return {WRAPPED.sub(r"\1", name): table[:, index].copy() for index, name in enumerate(names)}


def figure(found, name, deck):
    if name not in found:
        raise RuntimeError(f"{deck}: no {name} printed")
    return found[name]
