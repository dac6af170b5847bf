"""npc round the poly licons of the drawn core (the kit's periphery rule licon.15: npc encloses a
licon on poly by 0.1 um). The kit's KLayout deck and Magic's rules, which the sign-off's drc runs,
do not check it, so this test holds layout/devices.py and the drawn core to it."""
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import devices as dv  # noqa: E402
from test_cells import new  # noqa: E402

CORE_GDS = "build/gds/blevreg_core.gds"
ENCLOSURE_NM = 100


def npc_misses(layout):
    """Centres in um of the places where npc encloses a licon on poly by less than 0.1 um, or not at all."""
    if layout.dbu != 0.001:
        raise ValueError(f"database unit {layout.dbu} um, expected 0.001")
    cells = list(layout.top_cells())
    if len(cells) != 1:
        raise ValueError(f"{len(cells)} top cells, expected one")
    top = cells[0]

    def region(name):
        index = layout.find_layer(*dv.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    poly_licons = region("licon") & region("poly")
    if poly_licons.is_empty():
        raise ValueError("no licon on poly to check")
    npc = region("npc")
    places = [pair.bbox().center() for pair in npc.enclosing_check(poly_licons, ENCLOSURE_NM).each()]
    places += [box.bbox().center() for box in (poly_licons - npc).each()]
    return sorted((p.x / 1000, p.y / 1000) for p in places)


def contact(left, right, bottom, top):
    """A 0.17 um licon on a 0.27 um poly head at the origin, with npc reaching the given distances
    past the licon on each side."""
    layout, cell = new("case")
    dv.rect(cell, "poly", -0.05, -0.05, 0.22, 0.22)
    dv.rect(cell, "licon", 0.0, 0.0, 0.17, 0.17)
    dv.rect(cell, "npc", -left, -bottom, 0.17 + right, 0.17 + top)
    return layout


def test_enclosure_of_a_tenth_passes():
    assert npc_misses(contact(0.1, 0.1, 0.1, 0.1)) == []


@pytest.mark.parametrize("sides, place", [
    ((0.09, 0.1, 0.1, 0.1), (-0.045, 0.085)),
    ((0.1, 0.09, 0.1, 0.1), (0.215, 0.085)),
    ((0.1, 0.1, 0.05, 0.1), (0.085, -0.025)),
    ((0.1, 0.1, 0.1, 0.05), (0.085, 0.195)),
])
def test_short_enclosure_is_found_on_its_side(sides, place):
    misses = npc_misses(contact(*sides))
    assert len(misses) == 1
    assert misses[0] == pytest.approx(place, abs=0.011)


def test_licon_outside_npc_is_found():
    layout, cell = new("case")
    dv.rect(cell, "poly", -0.05, -0.05, 0.22, 0.22)
    dv.rect(cell, "licon", 0.0, 0.0, 0.17, 0.17)
    dv.rect(cell, "npc", 2.0, 2.0, 3.0, 3.0)
    assert npc_misses(layout) == [(0.085, 0.085)]


def test_cell_without_poly_licons_fails():
    layout, cell = new("case")
    dv.rect(cell, "npc", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        npc_misses(layout)


@pytest.mark.parametrize("kind, l, gates, thick", [
    ("n", 0.15, ["t"], False),
    ("n", 0.15, ["b"], False),
    ("n", 0.15, ["t", "b", "t"], False),
    ("p", 0.5, ["t", "t", "b", "b"], True),
    ("n", 1.0, ["t"], True),
])
def test_drawn_mosfets_keep_npc_round_their_gate_contacts(kind, l, gates, thick):
    layout, cell = new("case")
    dv.mos(cell, kind, 2.0, l, gates, thick=thick)
    dv.finish(cell)
    assert npc_misses(layout) == []


def test_drawn_core_keeps_npc_round_every_gate_contact():
    if not os.path.exists(CORE_GDS):
        pytest.fail(f"{CORE_GDS} is missing: make layout draws it")
    layout = db.Layout()
    layout.read(CORE_GDS)
    assert npc_misses(layout) == []
