"""Write a GDS of cell `steps` for the DRC gate: three rule kinds, each drawn one 5 nm grid
step under the kit's rule and, beside it, exactly at the rule (its twin, which must pass).
Metal only (no device, so no latch-up or density rule is involved).

    python3 drc_grid_steps.py OUT.gds        (/usr/bin/python3 with the klayout module)

Rules (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json):
M1.a Metal1 width >= 0.16 um; M1.b Metal1 space >= 0.18 um; V1.c Metal1 enclosure of
Via1 >= 0.01 um (Via1 0.19 um square; the endcap rule V1.c1, 0.05 um on two opposite
sides, is met by every via here). Each structure sits in its own 20 um column, the
violating one at y = 0, its twin at y = 10 um; the test reads back where each error is.
"""
import sys

import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("steps")
M1, V1, M2 = ly.layer(8, 0), ly.layer(19, 0), ly.layer(10, 0)
STEP = 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))


def width(x, y, w):                       # one Metal1 line 2 um long
    box(M1, x, y, x + w, y + 2.0)


def space(x, y, s):                       # two 0.2 um Metal1 lines 1 um long, s apart
    box(M1, x, y, x + 0.2, y + 1.0)
    box(M1, x + 0.2 + s, y, x + 0.4 + s, y + 1.0)


def enclosure(x, y, e):                   # Via1 with Metal1 enclosure e on its left side
    box(V1, x, y, x + 0.19, y + 0.19)
    box(M1, x - e, y - 0.05, x + 1.0, y + 0.24)
    box(M2, x - 0.05, y - 0.05, x + 1.0, y + 0.24)


for col, (draw, rule) in enumerate(((width, 0.16), (space, 0.18), (enclosure, 0.01))):
    x = 20.0 * col
    draw(x, 0.0, round(rule - STEP, 3))   # one grid step under the rule: must fail
    draw(x, 10.0, rule)                   # at the rule: must pass
ly.write(sys.argv[1])
