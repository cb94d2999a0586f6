"""Shared test fixtures"""

import pytest

from wearpath import characterize
from wearpath.characterize import Characterizer
from wearpath.kit import Kit
from wearpath.ngspice import Runner

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def small_inverter(tmp_path_factory):
    """Characterise inv_1 on a 2 by 2 grid, once for every test that needs simulated tables.

    The grid is held at 2 by 2 against the bound too, since these tests need
    simulated tables and not accurate ones.
    """
    build = tmp_path_factory.mktemp("small_inverter")
    saved = characterize.GRID_POINTS, characterize.MAX_AXIS_POINTS, characterize.BOUND_SHARE_AT_CENTRE
    characterize.GRID_POINTS, characterize.MAX_AXIS_POINTS, characterize.BOUND_SHARE_AT_CENTRE = 2, 2, float("inf")
    try:
        kit = Kit()
        characterizer = Characterizer(kit, "hvt", CORNER, Runner(build), build)
        print("characterising inv_1 on a 2 by 2 grid", flush=True)
        works = characterizer.characterize(["inv_1"])
    finally:
        characterize.GRID_POINTS, characterize.MAX_AXIS_POINTS, characterize.BOUND_SHARE_AT_CENTRE = saved
    return build, kit, characterizer, works
