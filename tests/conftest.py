import pytest

from tocsin.corners import kit_corners
from tocsin.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def tt_corner(kit):
    return kit_corners(kit)["tt"]
