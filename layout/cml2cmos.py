#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cml2cmos.py  Layout of the CML to CMOS clock buffer
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2 as kit  # noqa: E402
from sg13g2 import rect, um, via, wire  # noqa: E402

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Inputs enter on the left edge, the pre-stage sits in the first column, the
# coupling capacitor over the self-bias resistor in the second and the four
# inverters in the third. NMOS stand on the vss rail, PMOS hang from below
# the well ties under the vdd rail.
HEIGHT     = 14.0
WIDTH      = 32.8
RAIL       = 1.0
ROW_N      = 1.6      # bottom of every NMOS
ROW_P      = 11.6     # top of every PMOS
LINK       = 6.0      # stage-to-stage links and the output

TAIL_LINE  = 2.1      # pair sources and tail drains, Metal2
IP_LINE    = 2.885    # at the pair's gate bars
IN_LINE    = 3.5
IBUF_LINE  = 4.385    # at the tail's gate bar
PREP_STACK = 5.5      # prep up to the capacitor's top plate

DIODE      = 1.4      # XMB
TAIL       = 6.2      # XMT, the pair mirrored about it
PAIR       = 2.6
LOAD       = 7.6      # bottom of the 5 um load bodies

PLATE      = (11.0, 3.0)   # outer corner of the capacitor's Metal5 plate
SELF_BIAS  = (11.4, 4.8)   # XR3, both contacts at the bottom
X_STACK    = 21.0          # x from the bottom plate down to Metal1

# inverters: centre, NMOS w, PMOS w, fingers
STAGES = [(23.0, 3, 4.5, 2), (25.2, 2, 3, 2), (27.4, 4, 6, 2), (30.1, 8, 14, 4)]


def span(ng):
    return 0.30 + 0.51 * ng


def strips(x, ng):
    """Centres of the source and drain strips, sources first and last."""
    return [x - span(ng) / 2 + 0.15 + 0.51 * i for i in range(ng + 1)]


def mos(cell, kind, x, bottom, w, ng):
    kit.place(cell, kind, x - span(ng) / 2, bottom, w=f"{w}u", l="0.13u", ng=ng)


def bar(cell, x, y, ng, left=0.0, right=0.0):
    """Poly bar joining the fingers, centred at height y, stretched sideways."""
    reach = 0.51 * (ng - 1) / 2 + 0.065
    rect(cell, kit.GATPOLY, x - reach - left, y - 0.15, x + reach + right, y + 0.15)


def to_rail(cell, x, low, high):
    rect(cell, kit.METAL1, x - 0.08, low, x + 0.08, high)


# ----------------------------------------------------------------------------
# Pre-stage
# ----------------------------------------------------------------------------
def pre_stage(cell):
    # tail and bias diode
    mos(cell, "nmos", DIODE, ROW_N, 0.5, 1)
    mos(cell, "nmos", TAIL, ROW_N, 10, 4)
    source, drain = strips(DIODE, 1)
    to_rail(cell, source, RAIL - 0.1, ROW_N + 0.1)
    bar(cell, DIODE, ROW_N + 0.785, 1)
    via(cell, "GatPoly", "Metal1", DIODE, ROW_N + 0.835)
    to_rail(cell, drain, ROW_N + 0.4, IBUF_LINE)
    via(cell, "Metal1", "Metal2", drain, IBUF_LINE)

    tail = strips(TAIL, 4)
    for x in tail[0::2]:
        to_rail(cell, x, RAIL - 0.1, ROW_N + 0.1)
    for x in tail[1::2]:
        via(cell, "Metal1", "Metal2", x, TAIL_LINE)
    bar(cell, TAIL, ROW_N + 2.785, 4)
    via(cell, "GatPoly", "Metal2", TAIL - 0.68, ROW_N + 2.785)

    # input pair, mirrored about the tail
    for side, port_line in ((-1, IP_LINE), (1, IN_LINE)):
        x = TAIL + side * PAIR
        mos(cell, "nmos", x, ROW_N, 2, 2)
        outer = strips(x, 2)
        for source in (outer[0], outer[2]):
            via(cell, "Metal1", "Metal2", source, TAIL_LINE)
        bar(cell, x, IP_LINE, 2, left=0.45 if side < 0 else 0.0, right=0.45 if side > 0 else 0.0)
        contact = x + side * 0.62
        via(cell, "GatPoly", "Metal2", contact, IP_LINE)
        if port_line != IP_LINE:
            wire(cell, kit.METAL2, contact, IP_LINE, contact, port_line)

        # load above the drain, top contact in the vdd rail
        kit.place(cell, "rppd", x - 0.25, LOAD, w="0.5u", l="5u", b=0)
        rect(cell, kit.METAL1, x - 0.08, ROW_N + 0.9, x + 0.08, LOAD - 0.2)
        rect(cell, kit.METAL1, x - 0.23, LOAD + 5.13, x + 0.23, HEIGHT - RAIL + 0.1)

    wire(cell, kit.METAL2, TAIL - PAIR - 0.51, TAIL_LINE, TAIL + PAIR + 0.51, TAIL_LINE)

    # input lines from the left edge
    for line, end in ((IP_LINE, TAIL - PAIR - 0.62), (IN_LINE, TAIL + PAIR + 0.62), (IBUF_LINE, TAIL - 0.68)):
        rect(cell, kit.METAL2, 0, line - 0.1, end, line + 0.1)


# ----------------------------------------------------------------------------
# Coupling capacitor and self-bias resistor
# ----------------------------------------------------------------------------
def coupling(cell):
    # top plate is prep, reached from the load's drain line
    kit.place(cell, "cmim", PLATE[0] + 0.6, PLATE[1] + 0.6, w="8u", l="8u")
    prep = TAIL + PAIR
    kit.place(cell, "via_stack", prep, PREP_STACK, b_layer="Metal1", t_layer="TopMetal1")
    for metal in (kit.METAL2, kit.METAL3, kit.METAL4):
        rect(cell, metal, prep - 0.2, PREP_STACK - 0.2, prep + 0.2, PREP_STACK + 0.2)
    rect(cell, kit.TOPMETAL1, prep - 0.82, PREP_STACK - 0.82, PLATE[0] + 1.0, PREP_STACK + 0.82)

    # bottom plate is x, down to Metal1 beside the plate
    via(cell, "Metal1", "Metal5", X_STACK, LINK, columns=2, rows=2)
    rect(cell, kit.METAL5, PLATE[0] + 9.0, LINK - 0.3, X_STACK + 0.35, LINK + 0.3)

    # self-bias resistor, x on its left contact and y on its right
    kit.place(cell, "rppd", SELF_BIAS[0], SELF_BIAS[1], w="0.5u", l="6.3u", b=11)
    left = (SELF_BIAS[0] + 0.25, SELF_BIAS[1] - 0.28)
    right = (SELF_BIAS[0] + 7.73, SELF_BIAS[1] - 0.32)
    via(cell, "Metal1", "Metal2", *left)
    wire(cell, kit.METAL2, left[0], left[1], X_STACK, left[1])
    wire(cell, kit.METAL2, X_STACK, left[1], X_STACK, LINK)
    wire(cell, kit.METAL1, right[0], right[1], STAGES[0][0], right[1])


# ----------------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------------
def inverter(cell, x, wn, wp, ng):
    """One inverter. Returns the x of its gate line."""
    n_top = ROW_N + wn / ng
    p_bottom = ROW_P - wp / ng
    mos(cell, "nmos", x, ROW_N, wn, ng)
    mos(cell, "pmos", x, p_bottom, wp, ng)
    lines = strips(x, ng)

    # sources to the rails
    for line in lines[0::2]:
        to_rail(cell, line, RAIL - 0.1, ROW_N + 0.1)
        to_rail(cell, line, ROW_P - 0.1, HEIGHT - RAIL + 0.1)

    # drains joined beyond the gate bars and between the rows
    for line in lines[1::2]:
        to_rail(cell, line, n_top - 0.1, n_top + 0.8)
        to_rail(cell, line, p_bottom - 0.8, p_bottom + 0.1)
    rect(cell, kit.METAL1, lines[1] - 0.08, n_top + 0.55, lines[-2] + 0.08, n_top + 0.8)
    rect(cell, kit.METAL1, lines[1] - 0.08, p_bottom - 0.8, lines[-2] + 0.08, p_bottom - 0.55)
    to_rail(cell, x, n_top + 0.55, p_bottom - 0.55)

    # gate: bars on both devices and one poly line on the left
    gate = x - span(ng) / 2 - 0.3
    reach = 0.51 * (ng - 1) / 2 + 0.065
    bar(cell, x, n_top + 0.285, ng, left=x - gate + 0.08 - reach)
    bar(cell, x, p_bottom - 0.285, ng, left=x - gate + 0.08 - reach)
    rect(cell, kit.GATPOLY, gate - 0.08, n_top + 0.135, gate + 0.08, p_bottom - 0.135)
    via(cell, "GatPoly", "Metal1", gate, LINK)
    return gate


def chain(cell):
    gates = [inverter(cell, *stage) for stage in STAGES]
    wire(cell, kit.METAL1, X_STACK, LINK, gates[0], LINK)
    for (x, *_), gate in zip(STAGES, gates[1:]):
        wire(cell, kit.METAL1, x, LINK, gate, LINK)

    # output to the right edge
    via(cell, "Metal1", "Metal2", STAGES[-1][0], LINK)
    rect(cell, kit.METAL2, STAGES[-1][0], LINK - 0.1, WIDTH, LINK + 0.1)

    # one well over every PMOS and the ties
    rect(cell, kit.NWELL, X_STACK - 0.5, ROW_P - 3.81, WIDTH - 0.2, HEIGHT - 0.05)


def draw(layout):
    cell = layout.create_cell("cml2cmos")

    # rails and substrate and well ties
    rect(cell, kit.METAL1, 0, 0, WIDTH, RAIL)
    rect(cell, kit.METAL1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for x in (0.3, 3.0, 8.3, 12.0, 16.0, 20.0, 24.0, 28.5):
        kit.place(cell, "ptap1", x, 0.03, w="1u", l="1u")
    for x in (X_STACK - 0.2, WIDTH - 1.5):
        kit.place(cell, "ntap1", x, HEIGHT - 1.7, w="1u", l="1u")

    pre_stage(cell)
    coupling(cell)
    chain(cell)

    def box(x1, y1, x2, y2):
        return pya.Box(um(x1), um(y1), um(x2), um(y2))

    ports = {
        "ip":    (*kit.METAL2, box(0, IP_LINE - 0.1, 0.5, IP_LINE + 0.1)),
        "in":    (*kit.METAL2, box(0, IN_LINE - 0.1, 0.5, IN_LINE + 0.1)),
        "i_buf": (*kit.METAL2, box(0, IBUF_LINE - 0.1, 0.5, IBUF_LINE + 0.1)),
        "op":    (*kit.METAL2, box(WIDTH - 0.5, LINK - 0.1, WIDTH, LINK + 0.1)),
        "vdd":   (*kit.METAL1, box(0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        "vss":   (*kit.METAL1, box(0, 0, WIDTH, RAIL)),
    }
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1] if len(sys.argv) > 1 else out)  # noqa: F821  klayout -rd out=...
