import math

import numpy
import pytest

from pacsink import ngspice, vbias_size
from pacsink.cells import icell, vbias

# Every loop of the probe copy is replaced by a known two-pole loop, so the phase margin that the
# loop deck takes by Tian's method can be checked against the closed form. The 1 GOhm on the driven
# side gives the probe a current to divide by and moves no pole.
LOOP = """rload_{name} {load} 0 1e9
g1_{name} 0 mid_{name} {load} 0 {g1}
r1_{name} mid_{name} 0 {r1}
c1_{name} mid_{name} 0 {c1}
g2_{name} {drive} 0 mid_{name} 0 {g2}
r2_{name} {drive} 0 {r2}
c2_{name} {drive} 0 {c2}
"""
GENERATOR = """.subckt vbias_probe vbias vcasc bias2 bias1 bias0 avdd dvdd vss {ports}
vbias_source line 0 0.789
rbias_source line vbias 440
vcasc_source cline 0 1.519
rcasc_source cline vcasc 440
{loops}
.ends vbias_probe
"""
G1, R1, C1, R2, C2 = 1e-3, 1e5, 1e-12, 1e5, 1e-13


def closed_form(gain, first, second):
    """Phase margin of gain / ((1 + s/first)(1 + s/second)), poles in rad/s."""
    crossing = math.sqrt(0.5 * (-(first**2 + second**2) + math.sqrt((first**2 + second**2) ** 2
                                                                       + 4 * (gain**2 - 1) * first**2 * second**2)))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    loops = {name: G2 for name, G2 in zip(vbias.LOOPS, (2e-4, 5e-4, 1e-3, 2e-3))}
    text = "".join(LOOP.format(name=name, drive=nets[0], load=nets[1], g1=G1, r1=R1, c1=C1, g2=loops[name], r2=R2,
                               c2=C2) for name, nets in vbias.LOOPS.items())
    generator = GENERATOR.format(ports=vbias.probe_ports(), loops=text)
    point = {"bias": {"vbias_v": 0.789, "vcasc_v": 1.519}}
    tt = vbias_size.startpoint.read_specification().corners[0]
    from pacsink import design

    cells = icell.render(design.load()) + "\n" + generator
    job = vbias_size.loop_job(kit, point, tt, cells, settings=(4,))
    folder = tmp_path_factory.mktemp("loop")
    return loops, ngspice.run(job.deck, folder / "run", kit, job.figures)


def test_phase_margin_against_the_closed_form(run):
    loops, figures = run
    for name, g2 in loops.items():
        expected = closed_form(G1 * R1 * g2 * R2, 1 / (R1 * C1), 1 / (R2 * C2))
        assert figures[f"pm_s4_{name}_deg"] == pytest.approx(expected, abs=0.5), name


def test_the_loops_differ(run):
    # unequal loops in the deck give unequal margins, so no loop reads another's probe
    _, figures = run
    margins = [figures[f"pm_s4_{name}_deg"] for name in vbias.LOOPS]
    assert len(set(numpy.round(margins, 1))) == len(margins)
    assert margins == sorted(margins, reverse=True)
