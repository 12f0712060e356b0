# ----------------------------------------------------------------------------
# latchup.py    substrate ties within reach of every part of N+ Activ
# ----------------------------------------------------------------------------
#
# The kit's rule LU.b (SG13G2 Layout Rules, section 7.2) asks that any
# portion of N+ Activ in PWell lie within 20 um of a pSD-PWell tie. The kit's
# KLayout deck flags only a whole N+ shape that no grown tie touches, so a
# 100 um strip with ties at its two ends passes it. This reads the rule as it
# is written: N+ Activ in PWell, less the ties grown by 20 um, must be empty.
# It also prints the furthest distance, to 0.1 um.
#
#   python3 layout/latchup.py build/layout/trim_dac.gds [...]
#
# Layers are the kit's (SG13G2 Layout Rules, section 3): Activ 1/0,
# pSD 14/0, NWell 31/0, nSD:block 7/21, PWell:block 46/21.

import sys

import klayout.db as kdb

REACH_UM = 20.0
STEP_UM = 0.1

ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


class Layers:
    """N+ Activ in PWell and the pSD-PWell ties of a GDS file's top cell."""

    def __init__(self, path):
        layout = kdb.Layout()
        layout.read(path)
        cell = layout.top_cell()
        activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
        pwell = kdb.Region(cell.bbox().enlarged(1, 1)) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
        self.name, self.dbu = cell.name, layout.dbu
        self.n_activ = ((activ - psd - region(layout, cell, NSD_BLOCK)) & pwell).merged()
        self.ties = ((activ & psd) & pwell).merged()

    def beyond(self, reach_um):
        """The parts of N+ Activ further than reach_um from every tie, as bounding boxes in um."""
        grown = self.ties.sized(int(round(reach_um / self.dbu)))  # corners rounded, as a distance is
        parts = [polygon.to_dtype(self.dbu).bbox() for polygon in (self.n_activ - grown).merged().each()]
        return sorted(parts, key=lambda box: (box.left, box.bottom))

    def furthest(self):
        """The distance from the furthest part of N+ Activ to a tie, rounded up to STEP_UM; None without ties."""
        if self.n_activ.is_empty():
            return 0.0
        if self.ties.is_empty():
            return None
        low, high = 0, 1
        while self.beyond(high * STEP_UM):
            low, high = high, 2 * high
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if self.beyond(middle * STEP_UM) else (low, middle)
        return high * STEP_UM


def main(paths):
    status = 0
    for path in paths:
        layers = Layers(path)
        parts, furthest = layers.beyond(REACH_UM), layers.furthest()
        span = "no tie" if furthest is None else f"furthest {furthest:.1f} um"
        if not parts:
            print(f"{layers.name}: every part of N+ Activ in PWell within {REACH_UM:g} um of a substrate tie ({span})")
            continue
        status = 1
        where = ", ".join(f"({part.center().x:.1f}, {part.center().y:.1f})" for part in parts[:3])
        print(f"{layers.name}: {len(parts)} parts of N+ Activ in PWell over {REACH_UM:g} um from a substrate tie"
              f" ({span}), at {where}" + (f" and {len(parts) - 3} more" if len(parts) > 3 else ""))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) if sys.argv[1:] else "usage: latchup.py GDS [...]")
