"""Monte Carlo of one unit cell with the kit's own mismatch sections."""

import argparse
import math
import statistics
import sys
from pathlib import Path

from scipy import stats

from pacsink import design, netlist, ngspice
from pacsink import kit as kits

BUILD = design.ROOT / "build" / "montecarlo"
TEMPLATES = "sizing"
TEMPLATE = "cell_mc.sp.j2"

# CONDITIONS OF THE ESTIMATE
PROCESS = "tt"
TEMP_C = 27.0
DVDD_V = 1.2
VOUT_V = 1.3
UNIT_CURRENT_UA = 2000 / 255  # 2.0 mA full scale over 255 cells
VCASC_OFFSET_V = 0.7
ESTIMATE = "tt"  # the [estimate] table whose conditions the run takes

# SAMPLING
SAMPLES = 200
FIRST_SEED = 1
WORKERS = 2
CONFIDENCE = 0.95

# SERVO
SERVO_LOW_V = 0.3
SERVO_HIGH_V = 1.5
SERVO_STEPS = 40
SERVO_TOLERANCE = 1e-4  # relative to the unit current

# The mismatch spread is about 2% of the current, so the default reltol of 1e-3 would
# add solver noise that is not small against the tail of the sample.
RELTOL = 1e-6
VBIAS_TOLERANCE_V = 1e-6  # ngspice prints 7 digits

FIGURES = ("icell_a", "vbias_v", "vcasc_v", "delvto_sink")


class MonteCarloError(Exception):
    pass


def _number(table, key, default, origin, positive=True):
    if key not in table:
        return default
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MonteCarloError(f"{origin}.{key} is {value!r}, not a number")
    if positive and not value > 0:
        raise MonteCarloError(f"{origin}.{key} = {value} is not positive")
    return float(value)


def _table(point, *keys):
    table, origin = point, ""
    for key in keys:
        origin = f"{origin}.{key}" if origin else key
        if key not in table:
            return {}, origin
        table = table[key]
        if not isinstance(table, dict):
            raise MonteCarloError(f"[{origin}] is not a table")
    return table, origin


def conditions(point):
    """Process, temperature, supplies and bias of the run, from the point where it has them."""
    estimate, estimate_origin = _table(point, "estimate", ESTIMATE)
    bias, bias_origin = _table(point, "bias")
    process = estimate.get("process", PROCESS)
    if process not in kits.PROCESSES:
        raise MonteCarloError(f"{estimate_origin}.process is {process!r}; known: {', '.join(kits.PROCESSES)}")
    return {
        "process": process,
        "temp_c": _number(estimate, "temp_c", TEMP_C, estimate_origin, positive=False),
        "dvdd_v": _number(estimate, "dvdd_v", DVDD_V, estimate_origin),
        "vout_v": _number(estimate, "vout_v", VOUT_V, estimate_origin),
        "unit_current_ua": _number(bias, "unit_current_ua", UNIT_CURRENT_UA, bias_origin),
        "vcasc_offset_v": _number(bias, "vcasc_offset_v", VCASC_OFFSET_V, bias_origin),
    }


def mismatch_lines(kit, process):
    """The .lib lines of both MOS families at one process corner, with mismatch."""
    lines = []
    for family, library in kits.CORNER_LIBRARIES.items():
        name = f"mos_{process}_mismatch"
        if name not in kits.library_sections(kit.corner_library(family)):
            raise MonteCarloError(f"{kit.corner_library(family)}: no section {name}")
        lines.append(f".lib {library} {name}")
    return lines


def deck(kit, point, condition, title, vbias=None, seed=None):
    """Servo deck without mismatch when vbias is None, else one mismatch sample at that vbias."""
    servo = None
    if vbias is None:
        servo = {"low": SERVO_LOW_V, "high": SERVO_HIGH_V, "steps": SERVO_STEPS}
        libraries = kit.corner_lines(condition["process"])
        vbias = (SERVO_LOW_V + SERVO_HIGH_V) / 2
    else:
        libraries = mismatch_lines(kit, condition["process"])
    return ngspice.render(
        TEMPLATE, TEMPLATES, title=title, libraries=libraries, seed=seed, reltol=RELTOL,
        temp=f"{condition['temp_c']:g}", icell=netlist.render_icell(point), vout=f"{condition['vout_v']:.6g}",
        dvdd=f"{condition['dvdd_v']:.6g}", vbias=f"{vbias:.9g}", vcasc=f"{vbias + condition['vcasc_offset_v']:.9g}",
        offset=f"{condition['vcasc_offset_v']:.6g}",
        current=f"{condition['unit_current_ua'] * 1e-6:.10g}", servo=servo,
    )


def _run(jobs, root, kit, workers):
    try:
        return [job.result for job in ngspice.run_many(jobs, root, kit, workers)]
    except ngspice.SimulationError as error:
        raise MonteCarloError(str(error)) from error


def servo_vbias(kit, point, condition, root):
    """vbias at which the cell without mismatch sinks the unit current."""
    job = ngspice.Job("servo", deck(kit, point, condition, "servo"), FIGURES)
    result = _run([job], root, kit, 1)[0]
    current = condition["unit_current_ua"] * 1e-6
    miss = abs(result["icell_a"] / current - 1)
    if miss > SERVO_TOLERANCE:
        raise MonteCarloError(
            f"vbias servo missed the unit current {current * 1e6:.5g} uA by {miss:.3g} of it: "
            f"{result['icell_a'] * 1e6:.5g} uA at vbias {result['vbias_v']:.5g} V")
    return result


def sample(kit, point, condition, vbias, seeds, root, workers=WORKERS):
    """Cell current and sink threshold shift of each seed, all at one vbias."""
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError(f"seeds {list(seeds)} repeat; every sample needs its own seed and folder")
    jobs = [ngspice.Job(f"seed_{seed:04d}", deck(kit, point, condition, f"seed {seed}", vbias, seed), FIGURES)
            for seed in seeds]
    results = _run(jobs, root, kit, workers)
    for seed, result in zip(seeds, results):
        if not result["icell_a"] > 0:
            raise MonteCarloError(f"seed {seed}: cell current {result['icell_a']} A is not positive")
        if abs(result["vbias_v"] - vbias) > VBIAS_TOLERANCE_V:
            raise MonteCarloError(f"seed {seed}: vbias {result['vbias_v']} V is not the servo's {vbias} V")
    return results


def spread(values, confidence=CONFIDENCE):
    """Mean, sample standard deviation and its two-sided confidence interval (chi-square)."""
    count = len(values)
    if count < 2:
        raise MonteCarloError(f"{count} value(s) give no standard deviation")
    mean = statistics.fmean(values)
    deviation = statistics.stdev(values)
    free = count - 1
    tail = (1 - confidence) / 2
    low = deviation * math.sqrt(free / stats.chi2.ppf(1 - tail, free))
    high = deviation * math.sqrt(free / stats.chi2.ppf(tail, free))
    return mean, deviation, low, high


def cell_sigma(kit, point, samples=SAMPLES, seed=FIRST_SEED, workers=WORKERS, root=BUILD):
    """sigma(I)/I of one cell over `samples` seeds from `seed` on, at the servoed nominal vbias."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MonteCarloError(f"samples = {samples!r}: a standard deviation needs at least 2")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MonteCarloError(f"seed = {seed!r}: ngspice takes a positive integer seed")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise MonteCarloError(f"workers = {workers!r}: a whole number of 1 or more")
    try:
        design.check(point)
    except design.DesignError as error:
        raise MonteCarloError(str(error)) from error
    condition = conditions(point)
    root = Path(root)

    nominal = servo_vbias(kit, point, condition, root)
    vbias = nominal["vbias_v"]

    seeds = list(range(seed, seed + samples))
    results = sample(kit, point, condition, vbias, seeds, root / "samples", workers)
    currents = [result["icell_a"] for result in results]
    mean, deviation, low, high = spread(currents)
    shifts = [result["delvto_sink"] for result in results]

    return {
        **condition,
        "vbias_v": vbias,
        "vcasc_v": nominal["vcasc_v"],
        "nominal_ua": nominal["icell_a"] * 1e6,
        "samples": len(currents),
        "seeds": (seeds[0], seeds[-1]),
        "mean_ua": mean * 1e6,
        "sigma_ua": deviation * 1e6,
        "sigma_pct": deviation / mean * 100,
        "sigma_low_pct": low / mean * 100,
        "sigma_high_pct": high / mean * 100,
        "confidence": CONFIDENCE,
        "sink_delvto_sigma_mv": statistics.stdev(shifts) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink montecarlo")
    parser.add_argument("--design", default=str(design.STARTPOINT_FILE))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=FIRST_SEED)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    try:
        point = design.load(args.design)
        kit = kits.open_kit()
        result = cell_sigma(kit, point, args.samples, args.seed, args.workers, args.out)
    except (design.DesignError, kits.KitError, MonteCarloError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    print(f"montecarlo: {result['process']}, {result['temp_c']:g} C, DVDD {result['dvdd_v']:g} V, "
          f"output {result['vout_v']:g} V, vbias {result['vbias_v']:.5f} V, vcasc {result['vcasc_v']:.5f} V")
    print(f"montecarlo: {result['samples']} samples, seeds {result['seeds'][0]} to {result['seeds'][1]}")
    print(f"montecarlo: mean {result['mean_ua']:.4f} uA (nominal {result['nominal_ua']:.4f} uA)")
    print(f"montecarlo: sigma {result['sigma_pct']:.3f}% ({result['confidence']:.0%} interval "
          f"{result['sigma_low_pct']:.3f} to {result['sigma_high_pct']:.3f}%)")
    print(f"montecarlo: sink delvto sigma {result['sink_delvto_sigma_mv']:.3f} mV")
    estimate = point.get("estimate", {}).get(ESTIMATE, {}).get("sigma_pct")
    if isinstance(estimate, (int, float)) and estimate > 0:
        print(f"montecarlo: estimate {estimate:g}%, Monte Carlo over estimate {result['sigma_pct'] / estimate:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
