import pytest

from pacsink import design
from pacsink import kit as kits


@pytest.fixture(scope="module")
def kit():
    return kits.open_kit()


@pytest.fixture(scope="module")
def point():
    # the start point sizes the unit cell only; the generator takes its hand-written start sizes
    from pacsink.cells import vbias

    start = design.load(design.STARTPOINT_FILE)
    start.setdefault("vbias", vbias.start_sizes())
    return start
