#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_tap.py  Layout of the inverter tapping one clock phase
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2 as kit  # noqa: E402
from sg13g2 import rect, um, via  # noqa: E402
from phase_path import HEIGHT, LINK, RAIL, ROW_N, ROW_P, mos, strips, to_rail  # noqa: E402

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Rails, rows and the clock height are those of a phase path half, so the
# cells line up in the phase generator with the input facing the path's
# output.
WIDTH  = 4.2
CENTRE = 2.0
GATE   = CENTRE - 0.705
TIE    = 2.8


def draw(layout):
    cell = layout.create_cell("phase_tap")

    # rails and ties
    rect(cell, kit.METAL1, 0, 0, WIDTH, RAIL)
    rect(cell, kit.METAL1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    kit.place(cell, "ptap1", TIE, 0.03, w="1u", l="1u")
    kit.place(cell, "ntap1", TIE, HEIGHT - 1.7, w="1u", l="1u")

    # devices
    n_top = ROW_N + 1.0
    p_bottom = ROW_P - 1.5
    mos(cell, "nmos", CENTRE, ROW_N, 1, 1)
    mos(cell, "pmos", CENTRE, p_bottom, 1.5, 1)
    rect(cell, kit.NWELL, GATE - 0.4, p_bottom - 0.31, WIDTH - 0.1, HEIGHT - 0.05)

    # sources to the rails, drains joined by one line
    source, drain = strips(CENTRE, 1)
    to_rail(cell, source, RAIL - 0.1, ROW_N + 0.1)
    to_rail(cell, source, ROW_P - 0.1, HEIGHT - RAIL + 0.1)
    to_rail(cell, drain, n_top - 0.1, p_bottom + 0.1)

    # gate bars and the poly line between them
    for y in (n_top + 0.285, p_bottom - 0.285):
        rect(cell, kit.GATPOLY, GATE - 0.08, y - 0.15, CENTRE + 0.065, y + 0.15)
    rect(cell, kit.GATPOLY, GATE - 0.08, n_top + 0.135, GATE + 0.08, p_bottom - 0.135)

    # input and output at the clock height
    via(cell, "GatPoly", "Metal2", GATE, LINK)
    rect(cell, kit.METAL2, 0, LINK - 0.1, GATE, LINK + 0.1)
    via(cell, "Metal1", "Metal2", drain, LINK)
    rect(cell, kit.METAL2, drain, LINK - 0.1, WIDTH, LINK + 0.1)

    def box(x1, y1, x2, y2):
        return pya.Box(um(x1), um(y1), um(x2), um(y2))

    ports = {
        "in":  (*kit.METAL2, box(0, LINK - 0.1, 0.5, LINK + 0.1)),
        "out": (*kit.METAL2, box(WIDTH - 0.5, LINK - 0.1, WIDTH, LINK + 0.1)),
        "vdd": (*kit.METAL1, box(0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        "vss": (*kit.METAL1, box(0, 0, WIDTH, RAIL)),
    }
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1] if len(sys.argv) > 1 else out)  # noqa: F821  klayout -rd out=...
