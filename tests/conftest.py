import pytest

from tocsin.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def tt_corner(kit):
    return kit.corners()["tt"]
