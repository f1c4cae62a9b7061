import sys
from pathlib import Path

import klayout.db as db

NAME = "simple_x1"
BOUNDARY = (189, 4)
METAL1 = (8, 0)
TEXT = (8, 25)

# Metal1 in um as (left, bottom, right, top)
# simple_x1.lef is worked out from these coordinates and must be changed with them.
SHAPES = [
    (0.00, -0.22, 1.44, 0.22),  # VSS rail
    (0.00, 4.82, 1.44, 5.26),  # VDD rail
    (0.24, 0.00, 0.40, 1.00),  # strap into the VSS rail
    (0.24, 1.80, 0.56, 2.60),  # input pad
    (1.00, 0.60, 1.24, 2.60),  # output strap, drawn in two overlapping halves
    (1.00, 2.40, 1.24, 4.40),
    (0.24, 3.20, 0.64, 3.60),  # unlabelled, lands in OBS
]
LABELS = {"A": (0.40, 2.20), "Y": (1.12, 2.50), "VDD": (0.72, 5.04), "VSS": (0.72, 0.00)}


def nm(value):
    return int(round(value * 1000))


def draw(path, name=NAME, width=1.44, height=5.04, labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, nm(width), nm(height)))
    metal = top.shapes(layout.layer(*METAL1))
    for left, bottom, right, upper in SHAPES:
        metal.insert(db.Box(nm(left), nm(bottom), nm(right), nm(upper)))
    text = top.shapes(layout.layer(*TEXT))
    # a list of (name, (x, y)) may label one pin twice
    for label, (x, y) in (labels.items() if isinstance(labels, dict) else labels):
        text.insert(db.Text(label, db.Trans(nm(x), nm(y))))
    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    draw(sys.argv[1])
