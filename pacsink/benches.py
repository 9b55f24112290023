"""Testbenches of the unit cell, rendered from the design point for signoff."""

import argparse
import math
from pathlib import Path

import jinja2

from pacsink import design, ngspice
from pacsink import startpoint

TEMPLATES = Path(__file__).resolve().parent / "templates" / "benches"
BUILD = design.ROOT / "build" / "benches"

BENCHES = ("icell_unit", "icell_zout", "icell_margin", "icell_off", "icell_order", "icell_zcheck", "icell_cap")

# unit current, load and output range from the locked limits, as the start point takes them
SPEC = startpoint.budget(startpoint.read_specification())
UNIT_CURRENT_A = SPEC["unit_current_ua"] * 1e-6
AVDD_MAX_V = SPEC["vout_max_v"]

# vbias servo
VCASC_SLOPE_MAX = 3.0
SERVO_VOUT_V = 2.3
SERVO_SPAN_V = 0.5  # either side of the design point's vbias
SERVO_STEPS = 26
SERVO_TOLERANCE = 1e-4  # relative to the unit current

# The impedance comes from a current difference of about 2e-5 of the cell current,
# so the solver must converge far below its default relative tolerance.
SOLVER = {"reltol": 1e-7}

ZOUT_STEP_V = 0.01
ZOUT_POINTS_V = (round(SPEC["vout_min_v"], 3), 3.3, AVDD_MAX_V)
LOAD_OHM = startpoint.LOAD_R

ORDER_LOAD_OHM = 255 * LOAD_OHM  # the cell's share of the load

# Output capacitance from the AC current. 1 MHz is three decades or more below the poles of the
# extracted wire on iout (34 Ohm against fF) and of the cell's inner nodes (kOhm against fF).
CAP_FREQUENCY_HZ = 1e6
CAP_POINTS_V = (1.3, 3.3)
CAP_OFF_INPUTS = ("vrow", "vprev", "vcol")  # driven to DVDD, so the select logic turns the cell off


class BenchError(Exception):
    pass


def bias_point(point, origin="design point"):
    """vbias_v and vcasc_v from [bias], or from [bench] while the design point has no [bias].

    With vcasc_offset_v in [bias], vcasc follows the servoed vbias as vcasc_slope vbias + vcasc_offset_v
    (slope 1 when not given), as the design's vcasc generator does; vcasc_v is then only its value at the
    design's own point.
    """
    if "bias" in point:
        table, name = point["bias"], "bias"
    elif "bench" in point:
        table, name = point["bench"], "bench"
    else:
        raise BenchError(f"{origin}: no [bias] table (nor [bench]) with vbias_v and vcasc_v")
    if not isinstance(table, dict):
        raise BenchError(f"{origin}: [{name}] is not a table")
    values = {"vcasc_offset_v": None, "vcasc_slope": 1.0}
    for key in ("vbias_v", "vcasc_v", "vcasc_offset_v", "vcasc_slope"):
        if key in ("vcasc_offset_v", "vcasc_slope") and key not in table:
            continue
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"{origin}: {name}.{key} is {value!r}, not a number")
        if key in ("vbias_v", "vcasc_v") and not 0 < value < AVDD_MAX_V:
            raise BenchError(f"{origin}: {name}.{key} = {value} V is outside 0 to {AVDD_MAX_V} V")
        if key == "vcasc_slope" and not 0 < value <= VCASC_SLOPE_MAX:
            raise BenchError(f"{origin}: {name}.vcasc_slope = {value} is outside 0 to {VCASC_SLOPE_MAX}")
        if key == "vcasc_offset_v" and not -AVDD_MAX_V < value < AVDD_MAX_V:
            raise BenchError(f"{origin}: {name}.vcasc_offset_v = {value} V is outside -{AVDD_MAX_V} to {AVDD_MAX_V} V")
        values[key] = float(value)
    if values["vcasc_offset_v"] is not None:
        law = values["vcasc_slope"] * values["vbias_v"] + values["vcasc_offset_v"]
        if not values["vbias_v"] < law < AVDD_MAX_V:
            raise BenchError(f"{origin}: the vcasc law gives {law:.4g} V at vbias {values['vbias_v']} V, "
                             f"outside vbias to {AVDD_MAX_V} V")
    return values


def number(value):
    return f"{value:.6g}"


def tag(volts):
    return number(volts).replace(".", "v")


def context(point, origin):
    bias = bias_point(point, origin)
    return {
        "origin": origin,
        "fmt": number,
        "bias": bias,
        "sink": point["icell"]["sink"],
        "iunit": f"{UNIT_CURRENT_A:.10g}",
        "solver": SOLVER,
        "servo": {
            "vout": SERVO_VOUT_V,
            "low": max(bias["vbias_v"] - SERVO_SPAN_V, 0.05),
            "high": bias["vbias_v"] + SERVO_SPAN_V,
            "steps": SERVO_STEPS,
            "tolerance": SERVO_TOLERANCE,
        },
        "zout": {
            "step": ZOUT_STEP_V,
            "code_step": LOAD_OHM * UNIT_CURRENT_A,
            "points": [{"v": volts, "tag": tag(volts)} for volts in ZOUT_POINTS_V],
        },
        "order": {"rload_ohm": ORDER_LOAD_OHM},
        "cap": {
            "frequency": CAP_FREQUENCY_HZ,
            "points": [{"v": volts, "tag": tag(volts)} for volts in CAP_POINTS_V],
            "states": [
                {"name": "on", "setup": []},
                {"name": "off", "setup": [f"alter {source} dc = dvdd_v" for source in CAP_OFF_INPUTS]},
            ],
        },
    }


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(point, origin="design/csdac8.toml"):
    values = context(point, origin)
    env = environment()
    return {name: env.get_template(f"{name}.sp.j2").render(values) for name in BENCHES}


def write(point, out, origin="design/csdac8.toml"):
    return ngspice.write_decks(render(point, origin), out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink benches")
    parser.add_argument("--design", default=str(design.DESIGN_FILE))
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    path = Path(args.design)
    try:
        point = design.load(path)
        origin = design.relative(path)
        paths = write(point, args.out, origin)
    except (design.DesignError, BenchError) as error:
        raise SystemExit(f"pacsink benches: {error}") from None
    for path in paths:
        print(f"bench: {path}")


if __name__ == "__main__":
    main()
