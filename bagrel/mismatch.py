"""Threshold and current factor mismatch of nfet_01v8 and pfet_01v8, measured on the kit's
tt models with mismatch switched on and fitted over finger width and length."""

import json
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .circuits import MODELS
from .files import read_mapping
from .kit import check_kit
from .spice import MODELS as LIBRARY, fet_header, read_raw, run_ngspice

PROCESS = "tt"
WIDTHS = (0.42, 1.0, 3.0, 16.0)
LENGTHS = (0.15, 0.3, 1.0, 4.0)
SAMPLES = 200
JOBS = tuple((kind, width, length) for kind in MODELS for width in WIDTHS for length in LENGTHS)
SEEDS = tuple(range(1001, 1001 + len(JOBS)))

# bias and extraction, in device magnitudes
VDS = 0.1
CURRENT = 100e-9
OVERDRIVE = 0.3
STEP = 0.005
TOP = 1.8
TEMPERATURE = 27

RESULT = "mismatch.json"
GENERATOR = "bagrel mismatch"
THRESHOLD_FIT = ("A_mv_um", "a_um", "b_um", "c_um2")
BETA_FIT = ("A_pct_um",)
DELVTO = re.compile(r"^@m\.x(\d+)\.\S+\[delvto\]\s+=\s+(\S+)", re.M)


def run_folder(out, kind, width, length):
    return Path(out) / "mismatch_runs" / f"{kind}_{width:g}_{length:g}"


def probe(kind, number, quantity):
    return f"@m.x{number}.m{MODELS[kind]}[{quantity}]"


def mismatch_deck(kind, width, length, samples, seed):
    """Samples instances of one geometry on shared nodes, their gates swept at a small drain voltage."""
    sign = 1 if kind == "nfet" else -1
    # the seed goes into the deck, because ngspice 45 draws AGAUSS without regard to a
    # rndseed set in .spiceinit, so runs with it alone differ from one another
    lines = [f"mismatch of {MODELS[kind]} at W={width:g} L={length:g}, {samples} samples",
             f".option seed={int(seed)}",
             fet_header(PROCESS, mismatch=True),
             f".temp {TEMPERATURE}",
             "vg g 0 0",
             f"vd d 0 {sign * VDS:g}"]
    lines += [f"x{number} d g 0 0 {MODELS[kind]} W={width:g} L={length:g}" for number in range(samples)]

    probes = [probe(kind, number, "id") for number in range(samples)]
    lines += [".control", "set filetype=binary"]
    lines += [f"save {' '.join(probes[start:start + 40])}" for start in range(0, samples, 40)]
    lines += [f"dc vg 0 {sign * TOP:g} {sign * STEP:g}", "write sweep.raw"]
    lines += [f"print {probe(kind, number, 'delvto')}" for number in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def thresholds(gate, currents, target):
    """Gate voltage of every sample where its current first reaches target, by log interpolation.

    gate is the rising sweep, currents holds one row of current magnitudes a sample."""
    gate = numpy.asarray(gate, dtype=float)
    currents = numpy.atleast_2d(numpy.asarray(currents, dtype=float))
    found = numpy.empty(len(currents))
    for number, current in enumerate(currents):
        if current[0] >= target:
            raise ValueError(f"sample {number}: current {current[0]:.3g} A at the start of the sweep "
                             f"is already at or above {target:.3g} A")
        above = numpy.nonzero(current >= target)[0]
        if above.size == 0:
            raise ValueError(f"sample {number}: current stays below {target:.3g} A up to {gate[-1]:g} V")
        index = above[0]
        low, high = numpy.log(max(current[index - 1], 1e-30)), numpy.log(current[index])
        share = (numpy.log(target) - low) / (high - low)
        found[number] = gate[index - 1] + share * (gate[index] - gate[index - 1])
    return found


def currents_at(gate, currents, voltages):
    """The current of every sample at its own gate voltage, by linear interpolation."""
    gate = numpy.asarray(gate, dtype=float)
    found = numpy.empty(len(voltages))
    for number, (current, voltage) in enumerate(zip(currents, voltages)):
        if not gate[0] <= voltage <= gate[-1]:
            raise ValueError(f"sample {number}: {voltage:.4g} V is outside the sweep, {gate[0]:g} to {gate[-1]:g} V")
        found[number] = numpy.interp(voltage, gate, current)
    return found


def spread(width, length, gate, currents):
    """Threshold and current factor of every sample of one geometry."""
    target = CURRENT * width / length
    vt = thresholds(gate, currents, target)
    on = currents_at(gate, currents, vt + OVERDRIVE)
    return vt, on / on.mean() - 1


def measure_point(kind, width, length, samples, seed, folder):
    """Run one deck of samples instances and return the spreads at that width and length."""
    if samples < 3:
        raise ValueError(f"{samples} samples are too few for a standard deviation")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    printed = run_ngspice(folder, mismatch_deck(kind, width, length, samples, seed))
    deck = folder / "deck.sp"

    raw = folder / "sweep.raw"
    vectors = read_raw(raw)
    sweep = vectors.get("v(v-sweep)")
    count = int(round(TOP / STEP)) + 1
    if sweep is None or sweep.size != count:
        raise RuntimeError(f"{raw}: expected a gate sweep of {count} points")
    gate = numpy.abs(sweep)
    names = [probe(kind, number, "id") for number in range(samples)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RuntimeError(f"{raw}: no vector {missing[0]}")
    currents = numpy.abs(numpy.array([vectors[name] for name in names]))
    raw.unlink()

    delvto = {int(number): float(value) for number, value in DELVTO.findall(printed)}
    if sorted(delvto) != list(range(samples)):
        raise RuntimeError(f"{deck}: delvto printed for {len(delvto)} of {samples} instances")
    delvto = numpy.array([delvto[number] for number in range(samples)])
    if delvto.std() == 0:
        raise RuntimeError(f"{deck}: every instance has the same delvto, so no mismatch was drawn")

    try:
        vt, beta = spread(width, length, gate, currents)
    except ValueError as error:
        raise RuntimeError(f"{deck}: {error}") from None

    return {
        "w": width,
        "l": length,
        "sigma_vt_mv": float(vt.std(ddof=1) * 1e3),
        "sigma_beta_pct": float(beta.std(ddof=1) * 100),
        "samples": samples,
        "seed": seed,
        "vt_mean_v": float(vt.mean()),
        "sigma_delvto_mv": float(delvto.std(ddof=1) * 1e3),
        "vt_per_delvto": float(numpy.polyfit(delvto, vt, 1)[0]),
        "beta_vt_correlation": float(numpy.corrcoef(vt, beta)[0, 1]),
    }


def threshold_model(parameters, width, length):
    """sigma_vt in mV from (A, a, b, c), widths and lengths in um."""
    scale, a, b, c = parameters
    area = width * length
    return scale / numpy.sqrt(area) * (1 + a / length) * (1 + b / width) * (1 + c / area)


def columns(points):
    width = numpy.array([point["w"] for point in points], dtype=float)
    length = numpy.array([point["l"] for point in points], dtype=float)
    weight = numpy.array([point["samples"] - 1 for point in points], dtype=float)
    return width, length, weight


def fit_threshold(points, iterations=100):
    """A, a, b and c of sigma_vt(W, L), by weighted Gauss-Newton on log sigma.

    The weight of a point is its sample count less one, to which the inverse variance of
    the log of a sample standard deviation is proportional."""
    if len(points) < len(THRESHOLD_FIT):
        raise ValueError(f"{len(points)} points are too few for the {len(THRESHOLD_FIT)} parameters of sigma_vt")
    width, length, weight = columns(points)
    sigma = numpy.array([point["sigma_vt_mv"] for point in points], dtype=float)
    if numpy.any(sigma <= 0):
        raise ValueError("a sigma_vt that is not positive cannot be fitted in log")
    target = numpy.log(sigma)
    root = numpy.sqrt(weight)
    inverses = (1 / length, 1 / width, 1 / (width * length))

    def residual(values):
        factors = [1 + values[k + 1] * inverses[k] for k in range(3)]
        if any(numpy.any(factor <= 0) for factor in factors):
            return None, None
        model = values[0] - 0.5 * numpy.log(width * length) + sum(numpy.log(factor) for factor in factors)
        jacobian = numpy.column_stack([numpy.ones_like(width)] +
                                      [inverses[k] / factors[k] for k in range(3)])
        return target - model, jacobian

    values = numpy.array([numpy.average(target + 0.5 * numpy.log(width * length), weights=weight), 0, 0, 0])
    error, jacobian = residual(values)
    cost = float(numpy.sum(weight * error ** 2))
    for _ in range(iterations):
        step, _, rank, _ = numpy.linalg.lstsq(root[:, None] * jacobian, root * error, rcond=None)
        if rank < len(values):
            raise ValueError(f"the {len(points)} points do not determine A, a, b and c (rank {rank})")

        # halve the step until the cost falls and every factor stays positive
        share = 1.0
        while share > 1e-6:
            trial = values + share * step
            trial_error, trial_jacobian = residual(trial)
            if trial_error is not None:
                trial_cost = float(numpy.sum(weight * trial_error ** 2))
                if trial_cost <= cost:
                    break
            share /= 2
        else:
            trial, trial_error, trial_jacobian, trial_cost = values, error, jacobian, cost

        moved = numpy.max(numpy.abs(trial - values))
        values, error, jacobian, cost = trial, trial_error, trial_jacobian, trial_cost
        if moved < 1e-10:
            break
    else:
        raise RuntimeError(f"sigma_vt fit did not converge in {iterations} iterations")

    parameters = [float(numpy.exp(values[0]))] + [float(value) for value in values[1:]]
    fit = dict(zip(THRESHOLD_FIT, parameters))
    fit["rms_log"] = float(numpy.sqrt(numpy.average(error ** 2, weights=weight)))
    return fit


def fit_beta(points):
    """A_beta of sigma_beta(W, L) = A_beta / sqrt(W L), weighted as the threshold fit."""
    if len(points) < len(BETA_FIT):
        raise ValueError("no points to fit sigma_beta")
    width, length, weight = columns(points)
    sigma = numpy.array([point["sigma_beta_pct"] for point in points], dtype=float)
    if numpy.any(sigma <= 0):
        raise ValueError("a sigma_beta that is not positive cannot be fitted in log")
    scaled = numpy.log(sigma * numpy.sqrt(width * length))
    centre = numpy.average(scaled, weights=weight)
    return {"A_pct_um": float(numpy.exp(centre)),
            "rms_log": float(numpy.sqrt(numpy.average((scaled - centre) ** 2, weights=weight)))}


def build_mismatch(out, workers):
    """Every job on its own run folder and seed, the fits per kind, written to out/mismatch.json."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    def job(entry):
        (kind, width, length), seed = entry
        return kind, measure_point(kind, width, length, SAMPLES, seed, run_folder(out, kind, width, length))

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(JOBS)))) as pool:
        done = list(pool.map(job, zip(JOBS, SEEDS)))

    points = {kind: [point for done_kind, point in done if done_kind == kind] for kind in MODELS}
    fits = {kind: {"sigma_vt": fit_threshold(points[kind]), "sigma_beta": fit_beta(points[kind])}
            for kind in MODELS}
    result = {
        "generator": GENERATOR,
        "models": str(LIBRARY),
        "section": f"{PROCESS}_mm",
        "samples": SAMPLES,
        "seeds": list(SEEDS),
        "bias": {"vds_v": VDS, "current_per_square_a": CURRENT, "overdrive_v": OVERDRIVE,
                 "step_v": STEP, "temperature_c": TEMPERATURE},
        "points": points,
        "fits": fits,
        "seconds": round(time.monotonic() - start, 1),
        "workers": workers,
    }
    (out / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result


def command(args):
    check_kit(args.kit)
    if args.workers < 1:
        raise ValueError("--workers must be at least 1")
    result = build_mismatch(args.out, args.workers)
    for kind in MODELS:
        fit = result["fits"][kind]
        print(f"{kind}: sigma_vt = {fit['sigma_vt']['A_mv_um']:.3f} mV um, "
              f"a = {fit['sigma_vt']['a_um']:.4f}, b = {fit['sigma_vt']['b_um']:.4f}, "
              f"c = {fit['sigma_vt']['c_um2']:.4f}; sigma_beta = {fit['sigma_beta']['A_pct_um']:.4f} % um")
    print(f"wrote {Path(args.out) / RESULT} in {result['seconds']} s with {args.workers} workers")
    return 0


class Mismatch:
    """The fitted mismatch of each device kind. Widths are per finger, in um."""

    def __init__(self, path, result):
        self.path = path
        self.result = result
        self.fits = {}
        self.bounds = {}
        try:
            if result["generator"] != GENERATOR:
                raise ValueError(f"generator is {result['generator']!r}")
            for kind in MODELS:
                fit = result["fits"][kind]
                self.fits[kind] = ([float(fit["sigma_vt"][name]) for name in THRESHOLD_FIT],
                                   float(fit["sigma_beta"]["A_pct_um"]))
                points = result["points"][kind]
                widths = [float(point["w"]) for point in points]
                lengths = [float(point["l"]) for point in points]
                measured = [float(point[name]) for point in points for name in ("sigma_vt_mv", "sigma_beta_pct")]
                if not numpy.all(numpy.isfinite(self.fits[kind][0] + measured)):
                    raise ValueError(f"{kind} holds a value that is not finite")
                self.bounds[kind] = (min(widths), max(widths), min(lengths), max(lengths))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: not a mismatch result ({error}); run bagrel mismatch") from None

    def checked(self, kind, w, l, fingers):
        if kind not in self.fits:
            raise ValueError(f"no mismatch fit for {kind!r}; kinds are {', '.join(self.fits)}")
        least_w, most_w, least_l, most_l = self.bounds[kind]
        if not least_w - 1e-9 <= w <= most_w + 1e-9:
            raise ValueError(f"{kind}: W = {w:g} um is outside the measured {least_w:g} to {most_w:g} um")
        if not least_l - 1e-9 <= l <= most_l + 1e-9:
            raise ValueError(f"{kind}: L = {l:g} um is outside the measured {least_l:g} to {most_l:g} um")
        if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
            raise ValueError(f"fingers = {fingers} is not a whole number of at least 1")
        return self.fits[kind]

    def sigma_vt(self, kind, w, l, fingers=1):
        """Threshold sigma in mV of a device of fingers fingers, each w wide."""
        parameters, _ = self.checked(kind, w, l, fingers)
        return float(threshold_model(parameters, w, l) / numpy.sqrt(fingers))

    def sigma_beta(self, kind, w, l, fingers=1):
        """Current factor sigma in % of a device of fingers fingers, each w wide."""
        _, scale = self.checked(kind, w, l, fingers)
        return float(scale / numpy.sqrt(w * l * fingers))

    def points(self, kind):
        """The measured points of one kind, as written by bagrel mismatch."""
        if kind not in self.fits:
            raise ValueError(f"no mismatch points for {kind!r}")
        return [dict(point) for point in self.result["points"][kind]]


def load_mismatch(folder="build/tables"):
    path = Path(folder) / RESULT
    return Mismatch(path, read_mapping(path, "no mismatch result; run bagrel mismatch"))
