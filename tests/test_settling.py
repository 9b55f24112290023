import math

import numpy as np
import pytest

from pacsink import ngspice
from pacsink.settling import NotSettled, SettlingError, edge_time, last_exit, read_wrdata

TAU = 1e-9
BAND = 1 / 510  # 0.5 LSB of a full-scale 8-bit step
LN_510_TAU = 6.2344e-9  # ln(510) = 6.2344


def rc_step(stop=20e-9, count=200_001):
    times = np.linspace(0, stop, count)
    return times, 1 - np.exp(-times / TAU)


# SINGLE POLE

def test_rc_step_settles_in_ln510_tau():
    times, values = rc_step()
    assert last_exit(times, values, 1.0, BAND, 0.0) == pytest.approx(LN_510_TAU, rel=1e-3)


# Two responses per direction: the plain pole reaches the final value from the starting side, and a
# fast pole under a slow 10 % overshoot reaches it from the far side. The overshoot leaves the band at
# tau_slow ln(0.1 x 510) = 3.9318 ns, when the fast pole is down by exp(-78).
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize(
    "shape, expected, far_side",
    [("plain", LN_510_TAU, False), ("overshoot", 3.9318e-9, True)],
)
def test_direction_and_side(rising, shape, expected, far_side):
    times = np.linspace(0, 20e-9, 200_001)
    if shape == "plain":
        step = 1 - np.exp(-times / TAU)
    else:
        step = 1 + 0.1 * np.exp(-times / TAU) - 1.1 * np.exp(-times / 50e-12)
    values = step if rising else 1 - step
    final = 1.0 if rising else 0.0

    settled = last_exit(times, values, final, BAND, 0.0)
    assert settled == pytest.approx(expected, rel=1e-3)

    # side the final value was reached from, just before the exit
    before = np.interp(settled - 0.1e-9, times, values)
    above = before > final
    assert above == (far_side == rising)


# DESIGN REVIEW R9

def test_slow_tail_needs_the_dc_reference():
    full_scale = 1.0
    lsb = full_scale / 255
    times = np.linspace(0, 400e-9, 40_001)
    values = full_scale - (full_scale - lsb) * np.exp(-times / 1e-9) - lsb * np.exp(-times / 200e-9)

    # against the DC value: 200 ns x ln(1 LSB / 0.5 LSB) = 138.63 ns; the 1 ns pole adds exp(-138)
    settled = last_exit(times, values, full_scale, lsb / 2, 0.0)
    assert settled == pytest.approx(138.63e-9, rel=1e-3)

    # cut at 40 ns, the output is still 1 LSB x exp(-0.2) = 0.819 LSB away
    early = times <= 40e-9
    with pytest.raises(NotSettled) as raised:
        last_exit(times[early], values[early], full_scale, lsb / 2, 0.0)
    assert raised.value.error / lsb == pytest.approx(0.819, abs=1e-3)

    # a 60 ns window cannot show that against the DC value
    window = times <= 60e-9
    with pytest.raises(NotSettled):
        last_exit(times[window], values[window], full_scale, lsb / 2, 0.0)

    # against the mean of its last 5 ns it wrongly passes before 40 ns
    tail = window & (times >= 55e-9)
    reference = values[tail].mean()
    assert last_exit(times[window], values[window], reference, lsb / 2, 0.0) < 40e-9


# BAND LIMIT

def bump(peaks, final=0.5):
    """Flat at final with single-sample excursions {time_ns: error in bands} on a 1 ns grid."""
    times = np.arange(11) * 1e-9
    values = np.full(11, final)
    for at, error in peaks.items():
        values[at] = final + error * BAND
    return times, values


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_just_past_the_band_counts(sign):
    times, values = bump({5: sign * 1.001})
    # crossing at 5 ns + 1 ns x 0.001 / 1.001
    assert last_exit(times, values, 0.5, BAND, 0.0) == pytest.approx(5.000999e-9, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_just_inside_the_band_does_not_count(sign):
    times, values = bump({5: sign * 0.999})
    assert last_exit(times, values, 0.5, BAND, 0.0) == 0.0


@pytest.mark.parametrize(
    "peaks, expected",
    [
        ({3: 1.5, 7: -1.2}, 7.166667e-9),  # 7 ns + 1 ns x 0.2 / 1.2
        ({3: -1.2, 7: 1.5}, 7.333333e-9),  # 7 ns + 1 ns x 0.5 / 1.5
    ],
    ids=["larger-first", "smaller-first"],
)
def test_last_excursion_wins_over_the_largest(peaks, expected):
    times, values = bump(peaks)
    assert last_exit(times, values, 0.5, BAND, 0.0) == pytest.approx(expected, rel=1e-6)


def test_samples_before_start_are_ignored():
    times, values = bump({3: 2.0})
    assert last_exit(times, values, 0.5, BAND, 5e-9) == 0.0


def test_value_at_start_is_interpolated():
    times, values = bump({3: 2.0})
    # at 3.25 ns the error is 1.5 bands, and the band edge is passed at 3.5 ns
    assert last_exit(times, values, 0.5, BAND, 3.25e-9) == pytest.approx(0.25e-9, rel=1e-9)


def test_last_sample_outside_is_not_settled():
    times, values = bump({10: -1.5})
    with pytest.raises(NotSettled) as raised:
        last_exit(times, values, 0.5, BAND, 0.0)
    assert raised.value.outside_at == pytest.approx(10e-9)
    assert raised.value.error == pytest.approx(1.5 * BAND)
    assert isinstance(raised.value, SettlingError)


def test_unfinished_rc_step_is_not_settled():
    times, values = rc_step(stop=5e-9, count=5001)
    with pytest.raises(NotSettled) as raised:
        last_exit(times, values, 1.0, BAND, 0.0)
    assert raised.value.error == pytest.approx(math.exp(-5), rel=1e-9)


# EDGE TIME

PULSE_TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
PULSE = np.array([0.0, 1.0, 1.0, 0.0, 0.0])


@pytest.mark.parametrize(
    "level, after, expected",
    [
        (0.5, None, 0.5),
        (0.25, None, 0.25),
        (0.5, 1.0, 2.5),  # falling edge
        (0.25, 1.0, 2.75),
        (0.5, 0.5, 0.5),  # on the level at `after`
        (0.5, 0.6, 2.5),
    ],
)
def test_edge_time(level, after, expected):
    assert edge_time(PULSE_TIMES, PULSE, level, after) == pytest.approx(expected)


def test_edge_on_a_sample():
    assert edge_time([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5) == 1.0


@pytest.mark.parametrize("level, after", [(1.5, None), (-0.5, None), (0.5, 3.0)])
def test_edge_never_crossed(level, after):
    with pytest.raises(SettlingError, match="never crosses"):
        edge_time(PULSE_TIMES, PULSE, level, after)


# INPUT CHECKS

GOOD_TIMES = [0.0, 1.0, 2.0]
GOOD_VALUES = [0.0, 1.0, 1.0]


@pytest.mark.parametrize(
    "times, values, match",
    [
        ([0.0, 1.0], [0.0, 1.0, 1.0], "2 times against 3 values"),
        ([0.0], [0.0], "at least 2"),
        ([0.0, 1.0, 1.0], GOOD_VALUES, "not strictly increasing"),
        ([0.0, 2.0, 1.0], GOOD_VALUES, "not strictly increasing"),
        ([0.0, math.nan, 2.0], GOOD_VALUES, "finite"),
        (GOOD_TIMES, [0.0, math.inf, 1.0], "finite"),
        (GOOD_TIMES, [0.0, math.nan, 1.0], "finite"),
        (GOOD_TIMES, ["0", "abc", "1"], "must be numbers"),
        (None, GOOD_VALUES, "one-dimensional"),
    ],
)
def test_bad_waveform(times, values, match):
    with pytest.raises(SettlingError, match=match):
        last_exit(times, values, 1.0, 0.1, 0.0)
    with pytest.raises(SettlingError, match=match):
        edge_time(times, values, 0.5)


@pytest.mark.parametrize(
    "final, band, start, match",
    [
        (1.0, 0.0, 0.0, "must be positive"),
        (1.0, -0.1, 0.0, "must be positive"),
        (1.0, math.nan, 0.0, "not finite"),
        (math.inf, 0.1, 0.0, "not finite"),
        (1.0, 0.1, -0.1, "outside the waveform"),
        (1.0, 0.1, 2.1, "outside the waveform"),
        (1.0, 0.1, None, "not a number"),
    ],
)
def test_bad_limits(final, band, start, match):
    with pytest.raises(SettlingError, match=match):
        last_exit(GOOD_TIMES, GOOD_VALUES, final, band, start)


@pytest.mark.parametrize(
    "level, after, match",
    [(math.nan, None, "not finite"), (0.5, -1.0, "outside the waveform"), (0.5, 2.5, "outside the waveform")],
)
def test_bad_edge_limits(level, after, match):
    with pytest.raises(SettlingError, match=match):
        edge_time(GOOD_TIMES, GOOD_VALUES, level, after)


def test_start_on_the_last_sample():
    assert last_exit(GOOD_TIMES, GOOD_VALUES, 1.0, 0.1, 2.0) == 0.0


# WRDATA FILES

def wrdata_line(*fields):
    return "".join(f" {field:.8e}" for field in fields) + " \n"


GOOD_FILE = (
    wrdata_line(0.0, 0.0, 0.0, 0.2)
    + wrdata_line(1e-9, 0.5, 1e-9, 0.4)
    + wrdata_line(2e-9, 1.0, 2e-9, 0.9)
)


def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(GOOD_FILE)
    times, vectors = read_wrdata(path, ["v(in)", "v(out)"])
    assert times.tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["v(in)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["v(out)"].tolist() == [0.2, 0.4, 0.9]


@pytest.mark.parametrize(
    "text, match",
    [
        ("", "empty"),
        ("  \n\n", "empty"),
        (GOOD_FILE.replace("5.00000000e-01", "nan", 1), "'nan' is not finite"),
        (GOOD_FILE.replace("5.00000000e-01", "inf", 1), "'inf' is not finite"),
        (GOOD_FILE.replace("5.00000000e-01", "abc", 1), "'abc' is not a number"),
        (" time v(in) time v(out)\n" + GOOD_FILE, "'time' is not a number"),
        (GOOD_FILE + wrdata_line(3e-9, 1.0, 3e-9), "3 fields where line 1 has 4"),
        (wrdata_line(0.0, 0.0, 0.0) + wrdata_line(1e-9, 1.0, 1e-9), "3 columns; 4 expected"),
        (GOOD_FILE.replace(" \n", " 0.0 \n"), "5 columns; 4 expected"),
        (wrdata_line(0.0, 0.0, 0.0, 0.0), "at least 2"),
        (GOOD_FILE.replace("2.00000000e-09", "1.00000000e-09"), "not strictly increasing"),
        (GOOD_FILE.replace(" 2.00000000e-09 9.", " 2.00000001e-09 9."), "time column of v\\(out\\) differs"),
        (GOOD_FILE.replace("\n", "\n\n", 1), "blank line"),
    ],
    ids=[
        "empty",
        "whitespace",
        "nan",
        "inf",
        "abc",
        "header",
        "ragged",
        "three-columns",
        "five-columns",
        "one-row",
        "time-repeats",
        "time-columns-differ",
        "blank-line",
    ],
)
def test_bad_wrdata(tmp_path, text, match):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(SettlingError, match=match):
        read_wrdata(path, ["v(in)", "v(out)"])


def test_missing_wrdata(tmp_path):
    with pytest.raises(SettlingError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_unreadable_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SettlingError, match="cannot be read"):
        read_wrdata(path, ["v(out)"])


def test_wrdata_names_must_match_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(GOOD_FILE)
    with pytest.raises(SettlingError, match="4 columns; 2 expected"):
        read_wrdata(path, ["v(out)"])


# NGSPICE RC BENCH

# The DC value comes from an operating point of a copy of the network held at the final input.
RC_DECK = """* settling of a single RC pole
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
V2 in_dc 0 1
R2 in_dc out_dc 1k
C2 out_dc 0 1p
.control
tran 1p 20n 0 1p
wrdata rc.txt v(in) v(out)
op
let final = v(out_dc)
print final
.endc
.end
"""


def test_ngspice_rc_step(kit, tmp_path):
    folder = tmp_path / "rc"
    result = ngspice.run(RC_DECK, folder, kit, ("final",))
    assert result["final"] == pytest.approx(1.0, rel=1e-6)

    times, vectors = read_wrdata(folder / "rc.txt", ["v(in)", "v(out)"])
    edge = edge_time(times, vectors["v(in)"], 0.5)
    assert edge == pytest.approx(1.005e-9, rel=1e-3)

    settled = last_exit(times, vectors["v(out)"], result["final"], BAND, edge)
    assert settled == pytest.approx(LN_510_TAU, rel=1e-2)
