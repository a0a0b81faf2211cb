# Guard-ring rule test cases

import os
import sys

import klayout.db as db

# Name the SKY130 layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI1, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
NSDM, PSDM, MET1_LABEL = (93, 44), (94, 20), (68, 5)

# Set the ring's size
# Each ring's inner edge runs round a 4 x 3 um hole with its lower left
# corner at the origin, and its tap is 0.5 um wide.
WIDTH = 0.5
HOLE = (0.0, 0.0, 4.0, 3.0)
SIDES = ("bottom", "top", "left", "right")


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y, layer=MET1_LABEL):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DPoint(x, y))))

    def write(self, folder):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(os.path.join(folder, self.name + ".gds"), options)


def side_box(side, hole=HOLE):
    x0, y0, x1, y1 = hole
    return {
        "bottom": (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0),
        "top": (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
        "left": (x0 - WIDTH, y0 - WIDTH, x0, y1 + WIDTH),
        "right": (x1, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH),
    }[side]


def tap_side(case, kind, x0, y0, x1, y1, contacts=True, cell=None):
    # Draw one tap band with its implant, contacts and metal
    implant = PSDM if kind == "p" else NSDM
    case.box(TAP, x0, y0, x1, y1, cell)
    case.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, cell)
    case.box(LI1, x0, y0, x1, y1, cell)
    case.box(MET1, x0, y0, x1, y1, cell)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    case.box(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085, cell)
    if contacts:
        case.box(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085, cell)


def ring(case, kind, sides=SIDES, hole=HOLE, label="", contacts=True):
    for side in sides:
        tap_side(case, kind, *side_box(side, hole), contacts=contacts)
    if label:
        x0, y0 = hole[0], hole[1]
        case.label(label, x0 + 1.0, y0 - WIDTH / 2)


def transistor(case, kind, x, y, well=False):
    # Draw a 2 x 1 um diffusion crossed by one gate
    implant = NSDM if kind == "n" else PSDM
    case.box(DIFF, x, y, x + 2.0, y + 1.0)
    case.box(POLY, x + 0.9, y - 0.2, x + 1.1, y + 1.2)
    case.box(implant, x - 0.125, y - 0.125, x + 2.125, y + 1.125)
    if well:
        case.box(NWELL, x - 0.5, y - 0.5, x + 2.5, y + 1.5)


def nwell_over(case, hole=HOLE):
    x0, y0, x1, y1 = hole
    margin = WIDTH + 0.2
    case.box(NWELL, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def make_cases():
    cases = []

    # Draw closed rings of both types
    case = Case("closed")
    ring(case, "p", label="vss")
    transistor(case, "n", 1.0, 1.0)
    shifted = (10.0, 0.0, 14.0, 3.0)
    nwell_over(case, shifted)
    ring(case, "n", hole=shifted, label="vdd")
    transistor(case, "p", 11.0, 1.0)
    cases.append(case)

    # Leave out each side of the P+ ring in turn
    for side in SIDES:
        case = Case(f"open_{side}")
        ring(case, "p", [s for s in SIDES if s != side], label="vss")
        if side == "bottom":
            case.label("vss", 1.0, 3.0 + WIDTH / 2)
        transistor(case, "n", 1.0, 1.0)
        cases.append(case)

    # Leave out the N+ ring's right side
    case = Case("open_nwell_ring")
    nwell_over(case)
    ring(case, "n", ["bottom", "top", "left"], label="vdd")
    transistor(case, "p", 1.0, 1.0)
    cases.append(case)

    # Cut the left side by one grid step
    case = Case("hairline_gap")
    ring(case, "p", ["bottom", "top", "right"], label="vss")
    tap_side(case, "p", -WIDTH, -WIDTH, 0.0, 1.5)
    tap_side(case, "p", -WIDTH, 1.505, 0.0, 3.0 + WIDTH)
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)

    # Put each transistor in a ring of the other type
    case = Case("wrong_type_nmos")
    ring(case, "n", label="vss")
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)
    case = Case("wrong_type_pmos")
    nwell_over(case)
    ring(case, "p", label="vdd")
    transistor(case, "p", 1.0, 1.0)
    cases.append(case)

    # Put a transistor outside the ring, in both orders
    case = Case("outside")
    ring(case, "p", label="vss")
    transistor(case, "n", 6.0, 1.0)
    cases.append(case)
    case = Case("second_outside")
    ring(case, "p", label="vss")
    transistor(case, "n", 1.0, 1.0)
    transistor(case, "n", 6.0, 1.0)
    cases.append(case)
    case = Case("first_outside")
    ring(case, "p", hole=(4.0, 0.0, 8.0, 3.0), label="vss")
    transistor(case, "n", 0.0, 1.0)
    transistor(case, "n", 5.0, 1.0)
    cases.append(case)

    # Put the diffusion on the ring's inner edge and one grid step over it
    case = Case("touching")
    ring(case, "p", label="vss")
    transistor(case, "n", 0.0, 1.0)
    cases.append(case)
    case = Case("across")
    ring(case, "p", label="vss")
    transistor(case, "n", -0.005, 1.0)
    cases.append(case)

    # Tie the ring wrongly
    case = Case("no_label")
    ring(case, "p")
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)
    case = Case("other_label")
    ring(case, "p", label="vdd")
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)
    case = Case("both_labels")
    ring(case, "p", label="vss")
    case.label("vdd", 1.0, 3.0 + WIDTH / 2)
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)
    case = Case("no_mcon")
    ring(case, "p", label="vss", contacts=False)
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)

    # Close the ring with a side in a placed cell, as the band-pass does
    case = Case("closed_by_instance")
    ring(case, "p", ["bottom", "left", "right"], label="vss")
    child = case.layout.create_cell("ring_top")
    tap_side(case, "p", *side_box("top"), cell=child)
    case.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    transistor(case, "n", 1.0, 1.0)
    cases.append(case)

    # Leave out a layer
    for layer, name in ((TAP, "tap"), (POLY, "poly")):
        case = Case(f"no_{name}")
        ring(case, "p", label="vss")
        transistor(case, "n", 1.0, 1.0)
        case.layout.clear_layer(case.layout.layer(*layer))
        cases.append(case)

    # Draw no transistor, and one without an implant
    case = Case("no_transistor")
    ring(case, "p", label="vss")
    case.box(DIFF, 1.0, 1.0, 3.0, 2.0)
    case.box(NSDM, 0.875, 0.875, 3.125, 2.125)
    case.box(POLY, 1.0, 2.2, 3.0, 2.4)
    cases.append(case)
    case = Case("no_implant")
    ring(case, "p", label="vss")
    case.box(DIFF, 1.0, 1.0, 3.0, 2.0)
    case.box(POLY, 1.9, 0.8, 2.1, 2.2)
    cases.append(case)

    # Write two top cells
    case = Case("two_tops")
    ring(case, "p", label="vss")
    transistor(case, "n", 1.0, 1.0)
    case.layout.create_cell("stray")
    cases.append(case)
    return cases


def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # Write the drawn cases
    for case in make_cases():
        case.write(folder)
        print(f"make_cases: wrote {case.name}.gds")

    # Write a garbled and an empty file
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58this is no GDS stream\n" * 4)
    open(os.path.join(folder, "empty.gds"), "wb").close()
    print("make_cases: wrote garbled.gds and empty.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
