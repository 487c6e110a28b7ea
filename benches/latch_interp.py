"""Threshold of an interpolating latch at T_2, with one tail per half or one shared tail."""

import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bagrel.circuits import Cell  # noqa: E402
from bagrel.circuits.latch import latch_cell  # noqa: E402
from bagrel.netlist import write_netlist  # noqa: E402
from bagrel.sizing import load_sizing  # noqa: E402
from bagrel.spice import bench_text, figure, run_deck  # noqa: E402

GAIN = 345 / 75


def split_tail(cell, mismatch):
    """One tail per half, each of half the fingers, tail a wider by the mismatch."""
    devices = []
    for device in cell.devices:
        if device.name == "mtail":
            half = device.fingers // 2
            devices.append(replace(device, name="mtail_a", drain="tail_a", fingers=half,
                                   width=device.width * (1 + mismatch)))
            devices.append(replace(device, name="mtail_b", drain="tail_b", fingers=half))
        elif device.name.startswith("mina_"):
            devices.append(replace(device, source="tail_a"))
        elif device.name.startswith("minb_"):
            devices.append(replace(device, source="tail_b"))
        else:
            devices.append(device)
    return Cell(cell.name, cell.ports, tuple(devices))


def wider(cell, name, mismatch):
    devices = tuple(replace(device, width=device.width * (1 + mismatch)) if device.name == name else device
                    for device in cell.devices)
    return Cell(cell.name, cell.ports, devices)


def threshold_mv(cell, folder, tag, cm_difference=0.0):
    """Shift of both preamplifier outputs at which the decision flips, mV."""
    run = folder / tag
    run.mkdir(parents=True, exist_ok=True)
    netlist = write_netlist(cell, run / "flash4_latch.spice")
    text = bench_text("latch_interp.sp", netlist)
    text = text.replace(".param cm_a={vdd-0.6} cm_b={vdd-0.6}",
                        f".param cm_a={{vdd-0.6-{cm_difference / 2}}} cm_b={{vdd-0.6+{cm_difference / 2}}}")
    return figure(run_deck(run, text), "threshold_mv", run)


def main():
    folder = ROOT / "build" / "interp"
    shared = latch_cell(load_sizing(ROOT / "design" / "flash4.sizing.json")["latch"])

    cases = {
        "split": split_tail(shared, 0.0),
        "split_1pct": split_tail(shared, 0.01),
        "shared": shared,
        "shared_1pct": wider(shared, "mina_p", 0.01),
    }
    found = {tag: threshold_mv(cell, folder, tag) for tag, cell in cases.items()}
    for tag in ("split", "shared"):
        shift = found[f"{tag}_1pct"] - found[tag]
        print(f"{tag}_shift_mv = {shift:.3f}")
        print(f"{tag}_shift_at_input_mv = {shift / GAIN:.3f}")

    # common-mode difference between the two preamplifiers, 20 mV each way
    low = threshold_mv(shared, folder, "shared_cm_low", -0.02)
    high = threshold_mv(shared, folder, "shared_cm_high", 0.02)
    print(f"cm_slope = {(high - low) / 40:.4f}")
    for tag, value in found.items():
        print(f"{tag}_threshold_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
