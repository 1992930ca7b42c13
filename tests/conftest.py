import os
from pathlib import Path

import pytest

from tocsin.corners import kit_corners
from tocsin.kit import Kit

SHARED_CACHE = "TOCSIN_TEST_CACHE"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def tt_corner(kit):
    return kit_corners(kit)["tt"]


# SHARED DECKS
@pytest.fixture(scope="session", autouse=True)
def deck_cache(tmp_path_factory):
    """Deck cache of the session, for fixtures and tests that need values, not a fresh run.

    Every xdist worker uses the same folder, and so does a test run started in a copy of the
    package, which finds it through the environment.
    """
    given = os.environ.get(SHARED_CACHE)
    if given:
        yield Path(given)
        return
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent
    folder = root / "deck_cache"
    folder.mkdir(exist_ok=True)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv(SHARED_CACHE, str(folder))
        yield folder


@pytest.fixture(scope="session")
def spice_share():
    """ngspice jobs one test may run at once, its worker's share of the cores."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, len(os.sched_getaffinity(0)) // workers)
