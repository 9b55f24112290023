"""Testbenches of the Vbias generator on a model of the matrix, and the figures taken from what they write."""

import argparse
import math
import os
import sys
from pathlib import Path

from pacsink import design, ngspice

TEMPLATES = Path(__file__).resolve().parent / "templates" / "benches"
BUILD = design.ROOT / "build" / "benches"
NETLISTS = design.ROOT / "build" / "netlist"
LIMITS_FILE = design.ROOT / "signoff" / "csdac8.limits.toml"

BENCHES = ("vbias_fullscale", "vbias_quiescent", "vbias_supply", "vbias_startup", "vbias_kick", "vbias_rout")

# Live state of the bandgap. vbg stayed within 1.035 to 1.047 V in own runs over the three corners,
# -40 to 125 C, AVDD 2.97 to 3.63 V and all 8 settings. The saturated state holds vbg near AVDD
# (2.95 V and more) and the dead one near 0 V, so a figure is only taken inside this window.
VBG_LIVE_V = (0.95, 1.15)

# Operating points start from the live state of the extracted cell at tt, 27 C, AVDD 3.3 V, setting 4
# and code 255 (own run of the extracted netlists of the Mlift core). Nodes that hang from AVDD are given
# as their drop below the run's AVDD.
LIVE_NODES_V = {"vbg": 1.0413, "lift": 2.1463, "collector_low": 1.2147, "drive_low": 1.2136, "nbias": 0.8808,
                "amp_out": 1.6395}
LIVE_DROPS_V = {"drive": 1.0603, "collector": 0.9239, "cascode": 1.3667, "pbias": 1.0293, "rep": 1.0093}
LIVE_LINES_V = {"vbias": 0.7876, "vcasc": 1.4846}
# From that set the plain Newton iteration converges in some 40 iterations at code 0 (tt, 27 C), but
# already at AVDD 2.97 V or -40 C it does not, and ngspice falls back to gmin stepping. A higher
# iteration limit than the default 100 costs more at those points than it saves at the others.

# bandgap voltage for the nodesets of the sizing decks
BANDGAP_V = 1.04

# matrix model
CELLS = 255
LOAD_OHM = 1e3
LOAD_F = 5e-12
LINE_VBIAS_PF = 1.0
LINE_VCASC_PF = 1.0

# settings, supplies and temperatures
SETTINGS = tuple(range(8))
NOMINAL_SETTING = 4
FULL_SCALE_A = 2.0e-3
TEMPS_C = (-40, 27, 125)
AVDD_POINTS_V = (2.97, 3.3, 3.63)
AVDD_NOMINAL_V = 3.3
DVDD_LOW_V, DVDD_NOMINAL_V, DVDD_HIGH_V = 1.08, 1.2, 1.32
SUPPLY_STEPS = 20
VOLTAGE_MATCH_V = 1e-6

# The sink's gate voltage moves by some 100 mV from -40 to 125 C. Less than this means that
# ngspice kept the models at one temperature after `option temp`, and the run is void.
TEMPERATURE_SHIFT_MIN_V = 0.01

# start-up and setting change
SETTLE_BAND = 1e-3
RUNNING_SHARE = 0.5  # a DC full scale below half the nominal one is no running generator
# Each ramp ends at the run's own AVDD, and the 1 us ramp once more at the highest AVDD of the
# specification, where the bandgap once held a second state (npn saturated, vbg near AVDD) at -40 C.
# Every setting starts on every ramp, and each row takes the latest start.
# The npn stalls a coarse transient ("timestep too small" on xqsmall or the big npn). The 1 us ramp
# needs reltol 1e-4 (1e-3 stalls), and steps of at most 250 ns: with 1 us steps it stalled 41 to 54 us
# after the ramp at all 8 settings on the schematic at ff_cold, -40 C (own run of a design point with
# four Czero), and with 250 ns or with trtol 1 it passed. Halfway up a 1 ms ramp, steps of 250 ns to
# 5 us stalled at some corner under either rule and reltol, so that ramp keeps its 100 ns steps.
RAMPS = ({"name": "1us_own", "time": 1e-6, "step": 100e-9, "max_step": 250e-9, "reltol": 1e-4, "high": False},
         {"name": "1us_high", "time": 1e-6, "step": 100e-9, "max_step": 250e-9, "reltol": 1e-4, "high": True},
         {"name": "1ms", "time": 1e-3, "step": 100e-9, "max_step": 100e-9, "reltol": 1e-3, "high": False})
STARTUP_WINDOW_S = 150e-6  # past the end of the ramp, beyond the 100 us row
CHANGE = {"low": 0, "high": 7, "up": 5e-6, "down": 55e-6, "stop": 105e-6, "edge": 1e-9, "step": 10e-9,
          "max_step": 100e-9, "reltol": 1e-4}

# kick
# The lines ring for some tens of ns after each step, so the figure 35 ns after the edge needs steps of
# 100 ps at most (1 ns steps moved it from 57 to 18 uV at tt). Each edge starts from the operating point
# of its code, so the replica loop has settled before it.
KICK = {"at": 10e-9, "stop": 50e-9, "edge": 100e-12, "delay": 35e-9, "step": 50e-12,
        "max_step": 100e-12, "gm_step": 1e-3, "reltol": 1e-5}
KICK_STATES = ("the operating point below the gm step", "the operating point above the gm step",
               "the start of the step up", "the end of the step up",
               "the start of the step down", "the end of the step down")

# impedance and the closed-loop step
AC = {"low": 100e3, "high": 100e6, "points": 50}
ROUT_FREQUENCIES_HZ = (1e6, 10e6, 30e6, 50e6)
# Steps of up to 20 ns move the overshoot by 9 points of its 580% at tt on the extracted cell.
STEP = {"low": 3, "high": 4, "at": 1e-6, "edge": 1e-9, "stop": 11e-6, "step": 1e-9, "max_step": 20e-9}
AC_STATES = ("the operating point of the vbias impedance", "the operating point of the vcasc impedance")
STEP_MIN_V = 1e-4

DATA = {
    "vbias_fullscale": "vbias_fullscale.txt",
    "vbias_quiescent": "vbias_quiescent.txt",
    "vbias_supply": {"avdd": "vbias_supply_avdd.txt", "dvdd": "vbias_supply_dvdd.txt"},
    "vbias_startup": {"table": "vbias_startup.txt", "change": "vbias_startup_change.txt",
                      **{ramp["name"]: f"vbias_startup_{ramp['name']}_s{{}}.txt" for ramp in RAMPS}},
    "vbias_kick": "vbias_kick.txt",
    "vbias_rout": {"table": "vbias_rout.txt", "vbias": "vbias_rout_vbias.txt", "vcasc": "vbias_rout_vcasc.txt",
                   "step": "vbias_rout_step.txt"},
}


class BenchError(Exception):
    pass


class FigureError(Exception):
    pass


# RENDERING
def number(value):
    return f"{value:.6g}"


def context(point, line_vbias_pf=LINE_VBIAS_PF, line_vcasc_pf=LINE_VCASC_PF, own=None):
    bias = point.get("bias") if isinstance(point, dict) else None
    if not isinstance(bias, dict):
        raise BenchError("design point: no [bias] table with vbias_v and vcasc_v")
    for key in ("vbias_v", "vcasc_v"):
        value = bias.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < max(AVDD_POINTS_V):
            raise BenchError(f"design point: bias.{key} is {value!r}, not a voltage between 0 and {max(AVDD_POINTS_V)} V")
    for name, value in (("vbias", line_vbias_pf), ("vcasc", line_vcasc_pf)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 <= value < 1000:
            raise BenchError(f"{name} line wiring of {value!r} pF is not a capacitance")

    ramp_stop = [ramp["time"] + STARTUP_WINDOW_S for ramp in RAMPS]
    return {
        "fmt": number,
        "own": own,
        "optran": ngspice.SETTLED_TRANSIENT_OP,
        "nodeset": {**{f"v({line})": f"{{min({number(value)},vdd)}}" for line, value in LIVE_LINES_V.items()},
                    **{f"v(xdut.{node})": f"{{min({number(value)},vdd)}}" for node, value in LIVE_NODES_V.items()},
                    **{f"v(xdut.{node})": f"{{max(vdd-{number(drop)},0)}}" for node, drop in LIVE_DROPS_V.items()}},
        "model": {
            "copies": CELLS - 1,
            "line_vbias_f": line_vbias_pf * 1e-12,
            "line_vcasc_f": line_vcasc_pf * 1e-12,
            "load_ohm": CELLS * LOAD_OHM,
            "load_f": LOAD_F / CELLS,
        },
        "settings": SETTINGS,
        "nominal_setting": NOMINAL_SETTING,
        "nominal_bits": " ".join("dvdd" if NOMINAL_SETTING // 2 ** bit % 2 else "0" for bit in (2, 1, 0)),
        "temps": TEMPS_C,
        "avdd_points": AVDD_POINTS_V,
        "avdd": {"low": min(AVDD_POINTS_V), "high": max(AVDD_POINTS_V),
                 "step": (max(AVDD_POINTS_V) - min(AVDD_POINTS_V)) / SUPPLY_STEPS},
        "dvdd": {"low": DVDD_LOW_V, "high": DVDD_HIGH_V, "step": (DVDD_HIGH_V - DVDD_LOW_V) / SUPPLY_STEPS},
        "ramps": [{**ramp, "stop": stop, "data": DATA["vbias_startup"][ramp["name"]]}
                  for ramp, stop in zip(RAMPS, ramp_stop)],
        "change": {**CHANGE, "changes": [(CHANGE["up"], CHANGE["high"]), (CHANGE["down"], CHANGE["low"])]},
        "kick": KICK,
        "ac": AC,
        "step": STEP,
    }


def environment():
    import jinja2

    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_decks(point, own=None, **lines):
    values = context(point, own=own, **lines)
    env = environment()
    return {name: env.get_template(f"{name}.sp.j2").render(values, data=DATA[name]) for name in BENCHES}


def render(point, out_dir, **lines):
    """Write the sign-off decks, without models or cells, into out_dir."""
    from pacsink import ngspice

    return ngspice.write_decks(render_decks(point, **lines), out_dir)


# RUN OUTPUT
def read_table(path):
    """Rows of an echo table as {tag: [tuple of floats, ...]}."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name}: missing, so the deck stopped before writing it")
    rows = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.strip().strip('"').split()
        if not fields:
            continue
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise FigureError(f"{path.name}:{line_number}: cannot read {line.strip()!r}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path.name}:{line_number}: no finite values in {line.strip()!r}")
        rows.setdefault(fields[0], []).append(values)
    if not rows:
        raise FigureError(f"{path.name}: empty")
    return rows


def rows_of(table, tag, width, path):
    rows = table.get(tag)
    if not rows:
        raise FigureError(f"{path}: no {tag!r} rows")
    for row in rows:
        if len(row) != width:
            raise FigureError(f"{path}: a {tag!r} row has {len(row)} values, not {width}: {row}")
    return rows


def read_columns(path, *names):
    """The scale and the named vectors of a wrdata file, one list each."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name}: missing, so the deck stopped before writing it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][1:] != list(names):
        raise FigureError(f"{path.name}: not a wrdata table of {' '.join(names)} with two rows or more")
    columns = [[] for _ in range(len(names) + 1)]
    for line_number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path.name}:{line_number}: cannot read {' '.join(fields)!r}") from None
        if len(values) != len(columns):
            raise FigureError(f"{path.name}:{line_number}: {len(values)} values, not {len(columns)}")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path.name}:{line_number}: value is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise FigureError(f"{path.name}:{line_number}: the scale does not rise")
        for column, value in zip(columns, values):
            column.append(value)
    return tuple(columns)


def match(value, points, what):
    for point in points:
        if abs(value - point) <= VOLTAGE_MATCH_V:
            return point
    raise FigureError(f"{what} {value:.6g} is none of {', '.join(number(point) for point in points)}")


# FIGURES
def live(bench, where, vbg):
    """vbg of one operating point or transient end, which must lie in the live state's window."""
    low, high = VBG_LIVE_V
    if not isinstance(vbg, (int, float)) or isinstance(vbg, bool) or not low <= vbg <= high:
        raise FigureError(f"{bench}: vbg is {vbg!r} V at {where}, outside the live state's {low} to {high} V, "
                          "so the generator is not running as designed")
    return vbg


def trim_figures(points, nominal, target_a=FULL_SCALE_A):
    """Worst full-scale error of every setting over AVDD and temperature, and the best setting.

    points are (temp_c, setting, avdd_v, icell_a, vbias_v), nominal is (setting, avdd_v, icell_a, vbias_v)."""
    grid = {}
    for temp, setting, avdd, icell, vbias in points:
        temp = match(temp, TEMPS_C, "temperature")
        setting = match(setting, SETTINGS, "setting")
        avdd = match(avdd, AVDD_POINTS_V, "AVDD")
        key = (temp, setting, avdd)
        if key in grid:
            raise FigureError(f"two points at {temp} C, setting {setting}, AVDD {avdd} V")
        grid[key] = (icell, vbias)
    missing = [(temp, setting, avdd) for temp in TEMPS_C for setting in SETTINGS for avdd in AVDD_POINTS_V
               if (temp, setting, avdd) not in grid]
    if missing:
        raise FigureError(f"{len(missing)} points missing, the first at {missing[0]} (C, setting, V)")

    errors = {}
    for setting in SETTINGS:
        errors[setting] = max(abs(CELLS * grid[temp, setting, avdd][0] / target_a - 1) * 100
                              for temp in TEMPS_C for avdd in AVDD_POINTS_V)
    best = min(SETTINGS, key=lambda setting: (errors[setting], setting))

    lines = [grid[temp, NOMINAL_SETTING, AVDD_NOMINAL_V][1] for temp in TEMPS_C]
    shift = max(lines) - min(lines)
    if shift < TEMPERATURE_SHIFT_MIN_V:
        raise FigureError(f"vbias moves by {shift * 1e3:.3g} mV from {min(TEMPS_C)} to {max(TEMPS_C)} C, "
                          "so the models did not follow the temperature")

    setting, _, icell, _ = nominal
    if match(setting, SETTINGS, "setting") != NOMINAL_SETTING:
        raise FigureError(f"the nominal point is at setting {setting:g}, not {NOMINAL_SETTING}")
    figures = {"ifs_ma": CELLS * icell * 1e3, "best_err_pct": errors[best], "best_setting": best,
               "vbias_temp_shift_mv": shift * 1e3}
    figures.update({f"err_s{setting}_pct": errors[setting] for setting in SETTINGS})
    return figures


def quiescent_figures(rows):
    """Largest AVDD current of the generator over the settings, as a magnitude. rows are (setting, i_avdd_a)."""
    currents = {}
    for setting, current in rows:
        setting = match(setting, SETTINGS, "setting")
        if setting in currents:
            raise FigureError(f"two currents at setting {setting}")
        currents[setting] = abs(current)
    missing = [setting for setting in SETTINGS if setting not in currents]
    if missing:
        raise FigureError(f"no current at setting {', '.join(map(str, missing))}")
    worst = max(SETTINGS, key=lambda setting: (currents[setting], -setting))
    return {"iavdd_ua": currents[worst] * 1e6, "iavdd_setting": worst}


def change_pct(volts, currents, low, nominal, high, what):
    """Largest change of the current over a supply sweep, relative to its value at the nominal supply."""
    if len(volts) != len(currents) or len(volts) < 3:
        raise FigureError(f"{what}: a sweep of {len(volts)} points")
    if min(volts) > low + VOLTAGE_MATCH_V or max(volts) < high - VOLTAGE_MATCH_V:
        raise FigureError(f"{what}: the sweep covers {min(volts):.6g} to {max(volts):.6g} V, not {low} to {high} V")
    at_nominal = [current for volt, current in zip(volts, currents) if abs(volt - nominal) <= VOLTAGE_MATCH_V]
    if len(at_nominal) != 1:
        raise FigureError(f"{what}: {len(at_nominal)} points at {nominal} V")
    reference = at_nominal[0]
    if not reference > 0:
        raise FigureError(f"{what}: the full scale at {nominal} V is {reference:.6g} A")
    return max(abs(current / reference - 1) for current in currents) * 100


def settle_time(times, values, final, origin, begin, end, band=SETTLE_BAND):
    """Time from origin at which the waveform enters, and stays within, band x |final| of final.

    Only samples from begin to end count. A waveform outside the band at end never settled and
    has no time. A waveform that is settled before origin gives 0."""
    # times come back from text with 9 digits, so the window's ends take a relative slack
    slack = 1e-9 * max(abs(begin), abs(end))
    window = [(time, value) for time, value in zip(times, values) if begin - slack <= time <= end + slack]
    if len(window) < 2 or window[-1][0] < end * (1 - 1e-9) - 1e-15:
        raise FigureError(f"the waveform does not reach from {begin:.6g} s to {end:.6g} s")
    limit = band * abs(final)
    if not limit > 0:
        raise FigureError(f"no band around a final value of {final:.6g}")
    outside = [index for index, (_, value) in enumerate(window) if abs(value - final) > limit]
    if not outside:
        return max(window[0][0] - origin, 0.0)
    last = outside[-1]
    if last == len(window) - 1:
        raise FigureError(f"never settles within {band:.3g} of {final:.6g}: {window[-1][1]:.6g} at {end:.6g} s")
    (t0, v0), (t1, v1) = window[last], window[last + 1]
    edge = final + math.copysign(limit, v0 - final)
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return max(crossing - origin, 0.0)


def running(current, what, target_a=FULL_SCALE_A):
    if not current >= RUNNING_SHARE * target_a / CELLS:
        raise FigureError(f"{what}: the DC cell current of {current:.6g} A is no running generator")
    return current


def kick_figures(kick, cell):
    """Line errors 35 ns after the code steps, in mV and as output current in LSB.

    kick is (vbias up, vbias down, vcasc up, vcasc down) in V, cell is (icell_a, gm_s) at code 255.
    The kick grows with the cells that switch and the error with the cells left on. A step up from 0
    to k therefore errs most at k = 255, and a step down from 255 to k at k = 127.5, where half the
    full-scale kick meets half the cells. So the down figure is referred to a quarter of 255 cells."""
    icell, gm = cell
    if not icell > 0 or not gm > 0:
        raise FigureError(f"the cell at code 255 carries {icell:.6g} A at {gm:.6g} A/V")
    up, down, casc_up, casc_down = (abs(value) for value in kick)
    return {
        "kick_up_mv": up * 1e3,
        "kick_down_mv": down * 1e3,
        "kick_up_lsb": CELLS * gm * up / icell,
        "kick_down_lsb": CELLS / 4 * gm * down / icell,
        "kick_casc_up_mv": casc_up * 1e3,
        "kick_casc_down_mv": casc_down * 1e3,
        "gm_us": gm * 1e6,
    }


def impedance_figures(frequencies, impedances, prefix):
    """|Z| at the listed frequencies, its largest value over the sweep and its peaking above the first point."""
    if min(frequencies) > AC["low"] * (1 + 1e-6) or max(frequencies) < AC["high"] * (1 - 1e-6):
        raise FigureError(f"{prefix}: the sweep covers {min(frequencies):.6g} to {max(frequencies):.6g} Hz")
    if not all(value > 0 for value in impedances):
        raise FigureError(f"{prefix}: an impedance is not positive")
    figures = {}
    for frequency in ROUT_FREQUENCIES_HZ:
        index = next(index for index, value in enumerate(frequencies) if value >= frequency)
        if frequencies[index] == frequency or index == 0:
            value = impedances[index]
        else:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            z0, z1 = math.log(impedances[index - 1]), math.log(impedances[index])
            value = math.exp(z0 + (z1 - z0) * (math.log(frequency) - f0) / (f1 - f0))
        figures[f"{prefix}_{frequency / 1e6:g}mhz_ohm"] = value
    largest = max(impedances)
    figures[f"{prefix}_max_ohm"] = largest
    figures[f"{prefix}_peak_db"] = 20 * math.log10(largest / impedances[0])
    return figures


def overshoot_pct(times, values, before, after, at, stop):
    """Largest excursion beyond the final value after a step, in percent of the step; 0 for none."""
    step = after - before
    if not abs(step) >= STEP_MIN_V:
        raise FigureError(f"a step of {step * 1e3:.3g} mV is too small to judge")
    if not times or times[-1] < stop * (1 - 1e-9):
        raise FigureError(f"the waveform does not reach {stop:.6g} s")
    excursions = [(value - after) / step for time, value in zip(times, values) if time >= at]
    if not excursions:
        raise FigureError(f"no samples after the step at {at:.6g} s")
    return max(max(excursions), 0.0) * 100


# POST STEPS
def post_fullscale(folder):
    path = Path(folder) / DATA["vbias_fullscale"]
    table = read_table(path)
    nominal = rows_of(table, "nominal", 5, path.name)
    if len(nominal) != 1:
        raise FigureError(f"{path.name}: {len(nominal)} nominal rows")
    setting, avdd, icell, vbias, vbg = nominal[0]
    live("vbias_fullscale", f"the nominal point (setting {setting:g}, AVDD {avdd:g} V)", vbg)
    points = []
    for temp, setting, avdd, icell, vbias, vbg in rows_of(table, "point", 6, path.name):
        live("vbias_fullscale", f"{temp:g} C, setting {setting:g}, AVDD {avdd:g} V", vbg)
        points.append((temp, setting, avdd, icell, vbias))
    return trim_figures(points, nominal[0][:4])


def post_quiescent(folder):
    path = Path(folder) / DATA["vbias_quiescent"]
    rows = []
    for setting, current, vbg in rows_of(read_table(path), "supply", 3, path.name):
        live("vbias_quiescent", f"setting {setting:g}", vbg)
        rows.append((setting, current))
    return quiescent_figures(rows)


def post_supply(folder):
    names = DATA["vbias_supply"]
    figures = {}
    for supply, figure, low, nominal, high in (
            ("avdd", "fs_change_pct", min(AVDD_POINTS_V), AVDD_NOMINAL_V, max(AVDD_POINTS_V)),
            ("dvdd", "dvdd_change_pct", DVDD_LOW_V, DVDD_NOMINAL_V, DVDD_HIGH_V)):
        volts, currents, vbgs = read_columns(Path(folder) / names[supply], "icell", "vbg")
        for volt, vbg in zip(volts, vbgs):
            live("vbias_supply", f"{supply.upper()} {volt:.6g} V", vbg)
        figures[figure] = change_pct(volts, currents, low, nominal, high, supply.upper())
    return figures


def dc_by_setting(table, tag, path):
    """DC full scale of every setting from the rows under tag, (setting, icell_a, vbg_v)."""
    currents = {}
    for setting, current, vbg in rows_of(table, tag, 3, path.name):
        setting = match(setting, SETTINGS, "setting")
        if setting in currents:
            raise FigureError(f"{path.name}: two {tag!r} rows at setting {setting}")
        live("vbias_startup", f"the DC point {tag!r} at setting {setting}", vbg)
        currents[setting] = running(current, f"{tag} at setting {setting}")
    missing = [setting for setting in SETTINGS if setting not in currents]
    if missing:
        raise FigureError(f"{path.name}: no {tag!r} row at setting {', '.join(map(str, missing))}")
    return currents


def startup_figures(folder, dc, dc_high, high_ramp):
    """Start time of every setting on every ramp, and the latest of each row."""
    names = DATA["vbias_startup"]
    figures = {}
    for ramp in RAMPS:
        run = ramp if high_ramp or not ramp["high"] else next(other for other in RAMPS if other["name"] == "1us_own")
        for setting in SETTINGS:
            times, currents, vbgs = read_columns(Path(folder) / names[run["name"]].format(setting), "icell", "vbg")
            live("vbias_startup", f"the end of the {run['name']} ramp at setting {setting}", vbgs[-1])
            target = (dc_high if ramp["high"] else dc)[setting]
            seconds = settle_time(times, currents, target, run["time"], 0.0, run["time"] + STARTUP_WINDOW_S)
            figures[f"tstart_{ramp['name']}_s{setting}_us"] = seconds * 1e6
        figures[f"tstart_{ramp['name']}_us"] = max(figures[f"tstart_{ramp['name']}_s{setting}_us"]
                                                   for setting in SETTINGS)
    figures["tstart_1us_us"] = max(figures["tstart_1us_own_us"], figures["tstart_1us_high_us"])
    return figures


def post_startup(folder):
    names = DATA["vbias_startup"]
    path = Path(folder) / names["table"]
    table = read_table(path)
    supply = rows_of(table, "supply", 1, path.name)
    if len(supply) != 1:
        raise FigureError(f"{path.name}: {len(supply)} supply rows")
    avdd = supply[0][0]
    high_ramp = avdd < max(AVDD_POINTS_V) - VOLTAGE_MATCH_V
    if avdd > max(AVDD_POINTS_V) + VOLTAGE_MATCH_V:
        raise FigureError(f"{path.name}: the run's AVDD of {avdd:.6g} V is above {max(AVDD_POINTS_V)} V")
    dc = dc_by_setting(table, "dc", path)
    # at the highest AVDD the two 1 us ramps are one, and so are their DC values
    dc_high = dc_by_setting(table, "dc_high", path) if high_ramp else dc
    if not high_ramp and "dc_high" in table:
        raise FigureError(f"{path.name}: 'dc_high' rows at a run already at the highest AVDD")

    figures = startup_figures(folder, dc, dc_high, high_ramp)
    times, currents, vbgs = read_columns(Path(folder) / names["change"], "icell", "vbg")
    live("vbias_startup", "the end of the setting change", vbgs[-1])
    up = settle_time(times, currents, dc[CHANGE["high"]], CHANGE["up"], CHANGE["up"], CHANGE["down"])
    down = settle_time(times, currents, dc[CHANGE["low"]], CHANGE["down"], CHANGE["down"], CHANGE["stop"])
    figures.update(tset_up_us=up * 1e6, tset_down_us=down * 1e6)
    return figures


def post_kick(folder):
    path = Path(folder) / DATA["vbias_kick"]
    table = read_table(path)
    kick, cell = rows_of(table, "kick", 4, path.name), rows_of(table, "cell", 2, path.name)
    states = rows_of(table, "vbg", len(KICK_STATES), path.name)
    if len(kick) != 1 or len(cell) != 1 or len(states) != 1:
        raise FigureError(f"{path.name}: {len(kick)} kick rows, {len(cell)} cell rows and {len(states)} vbg rows")
    for where, vbg in zip(KICK_STATES, states[0]):
        live("vbias_kick", where, vbg)
    return kick_figures(kick[0], cell[0])


def post_rout(folder):
    names = DATA["vbias_rout"]
    path = Path(folder) / names["table"]
    table = read_table(path)
    states = rows_of(table, "ac", len(AC_STATES), path.name)
    if len(states) != 1:
        raise FigureError(f"{path.name}: {len(states)} ac rows")
    for where, vbg in zip(AC_STATES, states[0]):
        live("vbias_rout", where, vbg)
    figures = {}
    for line, prefix in (("vbias", "rout"), ("vcasc", "rcasc")):
        figures.update(impedance_figures(*read_columns(Path(folder) / names[line], "z"), prefix))
    dc = {}
    for setting, volts, vbg in rows_of(table, "dc", 3, path.name):
        live("vbias_rout", f"the operating point at setting {setting:g}", vbg)
        dc[match(setting, SETTINGS, "setting")] = volts
    if set(dc) != {STEP["low"], STEP["high"]}:
        raise FigureError(f"{path.name}: vbias at settings {sorted(dc)}, not {STEP['low']} and {STEP['high']}")
    times, volts, vbgs = read_columns(Path(folder) / names["step"], "vline", "vbg")
    live("vbias_rout", "the end of the setting step", vbgs[-1])
    figures["overshoot_pct"] = overshoot_pct(times, volts, dc[STEP["low"]], dc[STEP["high"]], STEP["at"], STEP["stop"])
    return figures


POSTS = {
    "vbias_fullscale": post_fullscale,
    "vbias_quiescent": post_quiescent,
    "vbias_supply": post_supply,
    "vbias_startup": post_startup,
    "vbias_kick": post_kick,
    "vbias_rout": post_rout,
}


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {number(value)}", file=out)


# OWN RUNS
def own_setup(kit, condition, cells):
    """What a deck for our own runs adds: the kit's models at a corner, its temperature and supplies, the cells."""
    return {
        "libraries": kit.block_lines(condition.process, condition.extreme),
        "temp": condition.temp,
        "vdd": condition.avdd,
        "dvdd": condition.dvdd,
        "cells": [str(Path(path).resolve()) for path in cells],
    }


def own_decks(point, corner, cell, **lines):
    """Decks with the kit's models, the corner's temperature and supplies, and both cells."""
    from pacsink import kit as kits
    from pacsink import startpoint

    pdk = kits.open_kit()
    condition = startpoint.corner(startpoint.read_specification(LIMITS_FILE), corner)
    return pdk, render_decks(point, own=own_setup(pdk, condition, [NETLISTS / "icell.spice", cell]), **lines)


def run_own(point, corner, cell, work, names=BENCHES, workers=2):
    from pacsink import ngspice

    pdk, decks = own_decks(point, corner, cell)
    jobs = [ngspice.Job(name=name, deck=decks[name], post=lambda folder, _, name=name: POSTS[name](folder))
            for name in names]
    return {job.name: job.result for job in ngspice.run_many(jobs, Path(work) / corner, pdk, workers=workers)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink vbias_benches")
    commands = parser.add_subparsers(dest="command")
    post = commands.add_parser("post", help="figures of one run, from the files that its deck wrote")
    post.add_argument("bench", choices=BENCHES)
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    run = commands.add_parser("run", help="our own ngspice runs with the kit's models, two at a time")
    run.add_argument("--cell", default=str(NETLISTS / "vbias.spice"))
    run.add_argument("--corner", default="tt")
    run.add_argument("--work", default=str(design.ROOT / "build" / "work" / "vbias_benches"))
    run.add_argument("--design", default=str(design.DESIGN_FILE))
    run.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--design", default=str(design.DESIGN_FILE))
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    if args.command == "post":
        try:
            figures = POSTS[args.bench](args.folder)
        except FigureError as error:
            raise SystemExit(f"{args.bench}: {error}") from None
        print_figures(figures)
        return

    try:
        point = design.load(args.design)
        if args.command == "run":
            from pacsink import ngspice

            unknown = sorted(set(args.benches) - set(BENCHES))
            if unknown:
                raise SystemExit(f"pacsink vbias_benches: no bench {', '.join(unknown)}; known: {', '.join(BENCHES)}")

            try:
                results = run_own(point, args.corner, args.cell, args.work, args.benches)
            except (ngspice.SimulationError, FigureError) as error:
                raise SystemExit(f"pacsink vbias_benches: {error}") from None
            for name, figures in results.items():
                for figure, value in figures.items():
                    print(f"{name}.{figure} = {number(value)}")
            return
        paths = render(point, args.out)
    except (design.DesignError, BenchError) as error:
        raise SystemExit(f"pacsink vbias_benches: {error}") from None
    for path in paths:
        print(f"bench: {path}")


if __name__ == "__main__":
    main()
