import pytest

from pacsink import ngspice

# rppd over the locked corners' resistor extremes and temperatures, for the full_scale record
TEMPS = {"m40": -40, "27": 27, "125": 125}
STEP = """set temp = {temp}
op
let r_{name} = 1 / (-i(v1))
print r_{name}
destroy all"""
DECK = """* rppd of 0.5 x 10 um at one resistor extreme and three temperatures
.lib cornerRES.lib res_{extreme}
xr a 0 0 rppd w=0.5u l=10u b=0
v1 a 0 1
.control
option reltol=1e-6
{steps}
.endc
.end
"""
FULL_SCALE_RATIO = 2.2 / 1.8  # the row's span, max over min


@pytest.fixture(scope="module")
def resistance(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    table = {}
    for extreme in ("typ", "bcs", "wcs"):
        steps = "\n".join(STEP.format(temp=temp, name=name) for name, temp in TEMPS.items())
        run = ngspice.run(DECK.format(extreme=extreme, steps=steps), folder / extreme, kit,
                          tuple(f"r_{name}" for name in TEMPS))
        table[extreme] = {temp: run[f"r_{name}"] for name, temp in TEMPS.items()}
    return table


def test_rppd_spread_of_the_locked_corners(resistance):
    # ff_cold takes res_bcs and ss_hot res_wcs, each at -40, 27 and 125 C
    lowest = min(resistance["bcs"].values())
    highest = max(resistance["wcs"].values())
    typical = resistance["typ"][27]
    assert lowest == pytest.approx(resistance["bcs"][-40]) and highest == pytest.approx(resistance["wcs"][125])
    assert typical == pytest.approx(5218, rel=2e-3)
    assert typical / lowest - 1 == pytest.approx(0.116, abs=2e-3)
    assert 1 - typical / highest == pytest.approx(0.105, abs=2e-3)

    # a current of vbg over rppd spans more than the row allows, even with a perfect reference
    assert highest / lowest == pytest.approx(1.2466, rel=1e-3)
    assert highest / lowest > FULL_SCALE_RATIO


def test_process_spread_alone_fits_the_row(resistance):
    # with the temperature term cancelled only the extremes at one temperature are left
    ratio = resistance["wcs"][27] / resistance["bcs"][27]
    assert ratio == pytest.approx(1.2157, rel=1e-3)
    assert ratio < FULL_SCALE_RATIO
    assert (FULL_SCALE_RATIO / ratio - 1) * 100 == pytest.approx(0.53, abs=0.03)
