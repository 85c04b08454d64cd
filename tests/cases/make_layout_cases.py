#!/usr/bin/env python3
"""Small layouts for the tie-distance and wide-metal checks."""

# Each case is a few rectangles. clean holds every rule with a little margin,
# including near misses that the rules allow (a wide line beside a short run,
# narrow lines at the plain minimum space). Each other case breaks one rule.
# The GDS files are written into the folder given, never into the repository.

import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def tie(shapes, x, y):
    shapes.append(("Activ", x, y, x + 1, y + 1))
    shapes.append(("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1))


def pair(shapes, layer, width, space, run, x=0.0, y=0.0, other=0.2):
    """A line of the given width and run, and a narrow neighbour above it."""
    shapes.append((layer, x, y, x + run, y + width))
    shapes.append((layer, x, y + width + space, x + run, y + width + space + other))


CASES = {}

clean = []
tie(clean, 0, 0)
clean.append(("Activ", 5, 0, 15, 2))
clean.append(("NWell", 30, -5, 60, 5))
clean.append(("Activ", 40, 0, 42, 2))
pair(clean, "Metal1", 0.5, 0.25, 3.0, 0, 10)
pair(clean, "Metal1", 0.5, 0.2, 0.8, 10, 10)
pair(clean, "Metal1", 0.25, 0.18, 5.0, 20, 10)
pair(clean, "Metal1", 12.0, 0.65, 12.0, 0, 20)
pair(clean, "Metal2", 0.5, 0.25, 3.0, 0, 40)
pair(clean, "Metal3", 11.0, 0.65, 11.0, 20, 40)
pair(clean, "TopMetal2", 6.0, 5.2, 60.0, 0, 60, other=2.0)
CASES["clean"] = clean

far = []
tie(far, 0, 0)
far.append(("Activ", 5, 0, 30, 2))
CASES["lub_far"] = far

lonely = [("Activ", 0, 0, 2, 2)]
CASES["lub_no_tie"] = lonely

m1e = []
pair(m1e, "Metal1", 0.4, 0.2, 2.0)
CASES["m1_e"] = m1e

m1f = []
pair(m1f, "Metal1", 12.0, 0.4, 12.0)
CASES["m1_f"] = m1f

mne = []
pair(mne, "Metal3", 0.5, 0.22, 2.0)
CASES["mn_e"] = mne

mnf = []
pair(mnf, "Metal2", 11.0, 0.5, 11.0)
CASES["mn_f"] = mnf

tm2 = []
pair(tm2, "TopMetal2", 6.0, 4.0, 60.0, other=2.0)
CASES["tm2_wide"] = tm2


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"wrote {path}")


def main(arguments):
    folder = arguments[0] if arguments else "."
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder, name, shapes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
