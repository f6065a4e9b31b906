import argparse
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, metal, space limit, wider than, run above, neighbour width
SPACE_CLASSES = (
    [("M1.e", "Metal1", 0.22, 0.30, 1.0, 0.2)]
    + [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, 0.2) for n in range(2, 6)]
    + [(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0, 1.0) for n in range(1, 6)]
    + [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0)]
)

STEP = 0.01


class Sketch:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def ring(self, layer, left, bottom, right, top, width):
        outer = db.DPolygon(db.DBox(left, bottom, right, top))
        outer.insert_hole(db.DBox(left + width, bottom + width, right - width, top - width))
        self.top.shapes(self.layout.layer(*layer)).insert(outer)

    def write(self, path):
        self.layout.write(str(path))


def wide_and_neighbour(metal, width, run, space, neighbour_width):
    sketch = Sketch()
    layer = METALS[metal]
    margin = max(1.0, run / 10)
    sketch.box(layer, 0, 0, run + 2 * margin, width)
    sketch.box(layer, margin, width + space, margin + run, width + space + neighbour_width)
    return sketch


def space_cases():
    cases = {}
    for rule, metal, limit, wider_than, run_above, neighbour in SPACE_CLASSES:
        stem = rule.lower().replace(".", "_")
        wide = wider_than + STEP
        run = run_above + STEP
        close = limit - STEP
        cases[f"{stem}_fail"] = (wide_and_neighbour(metal, wide, run, close, neighbour), {rule: 1})
        cases[f"{stem}_pass"] = (wide_and_neighbour(metal, wide, run, limit, neighbour), {})
        cases[f"{stem}_run_at_limit"] = (wide_and_neighbour(metal, wide, run_above, close, neighbour), {})
        cases[f"{stem}_width_at_limit"] = (wide_and_neighbour(metal, wider_than, run, close, neighbour), {})
    return cases


def space_special_cases():
    cases = {}

    # a narrow line between two wide ones is two violations
    sketch = Sketch()
    metal1 = METALS["Metal1"]
    sketch.box(metal1, 0, 0, 4, 0.31)
    sketch.box(metal1, 1, 0.52, 3, 0.72)
    sketch.box(metal1, 0, 0.93, 4, 1.24)
    cases["m1_e_between_two_wide"] = (sketch, {"M1.e": 2})

    # unequal gaps on either side, the closer one below and then above
    for name, below, above in (("m1_e_closer_below", 0.20, 0.21), ("m1_e_closer_above", 0.21, 0.20)):
        sketch = Sketch()
        sketch.box(metal1, 0, 0, 4, 0.31)
        sketch.box(metal1, 1, 0.31 + below, 3, 0.51 + below)
        sketch.box(metal1, 0, 0.51 + below + above, 4, 0.82 + below + above)
        cases[name] = (sketch, {"M1.e": 2})

    # two wide lines facing each other are one violation
    sketch = Sketch()
    sketch.box(metal1, 0, 0, 4, 0.31)
    sketch.box(metal1, 0, 0.52, 4, 0.83)
    cases["m1_e_two_wide_facing"] = (sketch, {"M1.e": 1})

    # lines below the width class may sit closer
    sketch = Sketch()
    sketch.box(metal1, 0, 0, 4, 0.2)
    sketch.box(metal1, 0, 0.4, 4, 0.6)
    cases["m1_e_narrow_pair"] = (sketch, {})
    sketch = Sketch()
    sketch.box(metal1, 0, 0, 20, 1)
    sketch.box(metal1, 0, 1.3, 20, 2.3)
    cases["m1_f_narrow_pair"] = (sketch, {})

    # only the wide end of a line counts toward the run
    for name, wide_end, expected in (("m1_e_wide_end_short", 0.8, {}), ("m1_e_wide_end_long", 1.2, {"M1.e": 1})):
        sketch = Sketch()
        sketch.box(metal1, 0, 0, wide_end, 0.31)
        sketch.box(metal1, wide_end, 0.11, 3, 0.31)
        sketch.box(metal1, 0, 0.52, 3, 0.72)
        cases[name] = (sketch, expected)

    # a 10 um line with a close neighbour breaks both rules
    cases["m1_f_and_e"] = (wide_and_neighbour("Metal1", 10.01, 10.01, 0.21, 1.0), {"M1.e": 1, "M1.f": 1})

    # the kit skips TM2.bR where the wide line lies in an inductor
    sketch = wide_and_neighbour("TopMetal2", 5.01, 50.01, 4.99, 2.0)
    sketch.box(IND, -1, -1, 62, 5.51)
    cases["tm2_br_inductor"] = (sketch, {})
    return cases


def nplus(sketch, left, bottom, right, top):
    sketch.box(ACTIV, left, bottom, right, top)


def tie(sketch, left, bottom, right, top):
    sketch.box(ACTIV, left, bottom, right, top)
    sketch.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)


def latchup_cases():
    cases = {}

    # the far edge of the N+ area lies 19, 20 or 21 um from the tie
    for reach in (19, 20, 21):
        sketch = Sketch()
        nplus(sketch, 0, 0, 1, 1)
        tie(sketch, reach, 0, reach + 1, 1)
        cases[f"lu_b_tie_at_{reach}"] = (sketch, {"LU.b": 1 if reach > 20 else 0})

    # the far corner of the N+ area lies 19.80 or 21.21 um from the tie
    for offset in (14, 15):
        sketch = Sketch()
        nplus(sketch, 0, 0, 1, 1)
        tie(sketch, offset, offset, offset + 1, offset + 1)
        cases[f"lu_b_tie_diagonal_{offset}"] = (sketch, {"LU.b": 1 if offset > 14 else 0})

    # only the far end of a long strip is out of reach
    sketch = Sketch()
    tie(sketch, -2, 0, -1, 1)
    nplus(sketch, 0, 0, 30, 1)
    cases["lu_b_long_strip"] = (sketch, {"LU.b": 1})

    sketch = Sketch()
    tie(sketch, 0, 0, 1, 1)
    nplus(sketch, -22, 0, -21, 1)
    nplus(sketch, 22, 0, 23, 1)
    cases["lu_b_two_far"] = (sketch, {"LU.b": 2})

    sketch = Sketch()
    tie(sketch, 0, 0, 1, 1)
    nplus(sketch, 19, 0, 20, 1)
    nplus(sketch, 60, 0, 61, 1)
    sketch.box(NWELL, 58, -2, 63, 3)
    cases["lu_b_nwell_far"] = (sketch, {})

    sketch = Sketch()
    tie(sketch, 0, 0, 1, 1)
    nplus(sketch, 80, 0, 81, 1)
    sketch.box(PWELL_BLOCK, 78, -2, 83, 3)
    cases["lu_b_pwell_block_far"] = (sketch, {})

    # an N+ area in the middle of a tie ring, 14.5 um and 49.5 um from it
    for name, side, expected in (("lu_b_ring_small", 30, {}), ("lu_b_ring_large", 100, {"LU.b": 1})):
        sketch = Sketch()
        sketch.ring(ACTIV, 0, 0, side, side, 1)
        sketch.ring(PSD, -0.1, -0.1, side + 0.1, side + 0.1, 1.2)
        nplus(sketch, side / 2 - 0.5, side / 2 - 0.5, side / 2 + 0.5, side / 2 + 0.5)
        cases[name] = (sketch, expected)

    # P+ inside an NWell is no substrate tie
    sketch = Sketch()
    nplus(sketch, 0, 0, 1, 1)
    tie(sketch, 19, 0, 20, 1)
    sketch.box(NWELL, 18, -1, 21, 2)
    cases["lu_b_tie_in_nwell"] = (sketch, {"LU.b": 1})
    return cases


def error_cases():
    cases = {}

    sketch = Sketch("LEFT")
    right = sketch.layout.create_cell("RIGHT")
    sketch.box(METALS["Metal1"], 0, 0, 4, 0.31)
    sketch.box(METALS["Metal1"], 0, 0.52, 4, 0.72)
    sketch.box(METALS["Metal1"], 0, 0, 4, 0.31, cell=right)
    cases["two_top_cells"] = sketch

    # the writer leaves out a ghost cell, so the file refers to a structure it never defines
    sketch = Sketch()
    sketch.box(METALS["Metal1"], 0, 0, 1, 1)
    missing = sketch.layout.create_cell("MISSING")
    missing.ghost_cell = True
    sketch.top.insert(db.DCellInstArray(missing.cell_index(), db.DTrans()))
    cases["undefined_cell"] = sketch

    sketch = Sketch()
    sketch.box((200, 0), 0, 0, 1, 1)
    sketch.box((8, 2), 0, 0, 1, 1)
    cases["no_measured_layer"] = sketch
    return cases


def measured_cases():
    cases = {}
    cases.update(space_cases())
    cases.update(space_special_cases())
    cases.update(latchup_cases())
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    args = parser.parse_args()

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (sketch, _) in measured_cases().items():
        sketch.write(folder / f"{name}.gds")
    for name, sketch in error_cases().items():
        sketch.write(folder / f"{name}.gds")


if __name__ == "__main__":
    main()
