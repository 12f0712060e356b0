# ----------------------------------------------------------------------------
# test_latchup.py    known answers for the substrate tie reach check
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import latchup  # noqa: E402

ACTIV, PSD, NWELL = latchup.ACTIV, latchup.PSD, latchup.NWELL


def strip_with_ties(path, ties, nwell=False):
    """A 1 x 100 um N+ strip and 1 um pSD ties at the given x, each 100 um tall."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    box(ACTIV, 0.0, 0.0, 1.0, 100.0)
    for x in ties:
        box(ACTIV, x, 0.0, x + 1.0, 100.0)
        box(PSD, x - 0.03, -0.03, x + 1.03, 100.03)
    if nwell:
        box(NWELL, -1.0, -1.0, 2.0, 101.0)
    layout.write(str(path))
    return str(path)


def test_tie_beside_the_strip_reaches_it(tmp_path):
    _, parts = latchup.unreached(strip_with_ties(tmp_path / "near.gds", [1.6]))
    assert parts == []


def test_tie_beyond_reach_leaves_the_strip(tmp_path):
    _, parts = latchup.unreached(strip_with_ties(tmp_path / "far.gds", [25.0]))
    assert len(parts) == 1 and parts[0].width() == 1.0 and parts[0].height() == 100.0


def test_ties_at_the_ends_leave_the_middle(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    cell.shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0.0, 0.0, 1.0, 100.0))
    for y in (-2.0, 101.0):
        cell.shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0.0, y, 1.0, y + 1.0))
        cell.shapes(layout.layer(*PSD)).insert(kdb.DBox(-0.03, y - 0.03, 1.03, y + 1.03))
    layout.write(str(tmp_path / "ends.gds"))
    _, parts = latchup.unreached(str(tmp_path / "ends.gds"))
    assert len(parts) == 1 and abs(parts[0].height() - 62.0) < 0.5


def test_activ_in_nwell_is_not_judged(tmp_path):
    _, parts = latchup.unreached(strip_with_ties(tmp_path / "well.gds", [], nwell=True))
    assert parts == []


def test_main_reports_a_miss(tmp_path, capsys):
    assert latchup.main([strip_with_ties(tmp_path / "far.gds", [25.0])]) == 1
    assert "1 parts of N+ Activ" in capsys.readouterr().out


def test_furthest_distance(tmp_path):
    layers = latchup.Layers(strip_with_ties(tmp_path / "far.gds", [25.0]))
    assert abs(layers.furthest() - 25.0) < 0.15
    assert latchup.Layers(strip_with_ties(tmp_path / "none.gds", [])).furthest() is None
