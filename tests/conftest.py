import pytest

from pacsink import design
from pacsink import kit as kits


@pytest.fixture(scope="module")
def kit():
    return kits.open_kit()


@pytest.fixture(scope="module")
def point():
    return design.load(design.STARTPOINT_FILE)
