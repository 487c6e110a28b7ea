import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
STICKY = ROOT / "tests/cases/sticky_latch.spice"


def bench_on_stand_in(folder, bench, stand_in, sticky, figure):
    """A latch bench run on a stand-in latch, with its return code and the values printed for figure."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert MODELS.is_file(), f"{MODELS} is missing"
    text = (ROOT / "benches" / bench).read_text()
    text = re.sub(r"(?m)^\.lib \S+ tt$", f".lib {MODELS} tt", text)
    include = ".include ../cells/flash4_latch.spice"
    assert include in text
    text = text.replace(include, f".include {stand_in}\n.param sticky={sticky}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(rf"^{figure}\s+=\s+(\S+)", run.stdout, re.M)
    return run.returncode, [float(value) for value in found]
