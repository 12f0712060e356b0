# ----------------------------------------------------------------------------
# test_latchup.py    known answers for the substrate tie reach check
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import latchup  # noqa: E402

STRIP = (0.0, 0.0, 1.0, 100.0)


def drawn(path, ties, nwell=False):
    """A 1 x 100 um N+ strip and pSD ties (x0, y0, x1, y1 in um), as a GDS file."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    box(latchup.ACTIV, *STRIP)
    for x0, y0, x1, y1 in ties:
        box(latchup.ACTIV, x0, y0, x1, y1)
        box(latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if nwell:
        box(latchup.NWELL, -1.0, -1.0, 2.0, 101.0)
    layout.write(str(path))
    return latchup.Layers(str(path))


def column(x):
    """A tie 1 um wide and as tall as the strip, from x."""
    return (x, 0.0, x + 1.0, 100.0)


def test_tie_beside_the_strip_reaches_it(tmp_path):
    assert drawn(tmp_path / "near.gds", [column(1.6)]).beyond(latchup.REACH_UM) == []


def test_tie_beyond_reach_leaves_the_strip(tmp_path):
    layers = drawn(tmp_path / "far.gds", [column(25.0)])
    parts = layers.beyond(latchup.REACH_UM)
    assert len(parts) == 1 and parts[0].width() == 1.0 and parts[0].height() == 100.0
    assert abs(layers.furthest() - 25.0) < 0.15


def test_ties_at_the_ends_leave_the_middle(tmp_path):
    parts = drawn(tmp_path / "ends.gds", [(0.0, -2.0, 1.0, -1.0), (0.0, 101.0, 1.0, 102.0)]).beyond(latchup.REACH_UM)
    assert len(parts) == 1 and abs(parts[0].height() - 62.0) < 0.5


def test_activ_in_nwell_is_not_judged(tmp_path):
    assert drawn(tmp_path / "well.gds", [], nwell=True).beyond(latchup.REACH_UM) == []


def test_no_tie_has_no_distance(tmp_path):
    assert drawn(tmp_path / "none.gds", []).furthest() is None


def test_main_reports_a_miss(tmp_path, capsys):
    drawn(tmp_path / "far.gds", [column(25.0)])
    assert latchup.main([str(tmp_path / "far.gds")]) == 1
    assert "1 parts of N+ Activ" in capsys.readouterr().out
