#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cml_div2.py  Layout of the CML divide-by-two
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
# The master latch lies left of x = 0 and the slave right of it, drawn as
# mirror images. Distances below are from that axis.
TRACK      = 9.2     # track column: clock device and track pair
HOLD       = 13.2    # hold column: clock device and hold pair
PAIR       = 1.0     # offset of each pair device from its column
EDGE       = 15.2    # half width of the cell
HEIGHT     = 23.5
RAIL       = 1.0

ROW1       = 1.6     # bottom of the clock devices (3 um fingers)
ROW2       = 5.2     # bottom of the pairs
BAR        = (4.8, 5.0)
GATE_LOW   = ROW1 - 0.285
LINE_LOW   = 5.7     # drain line of in and qn
LINE_HIGH  = 6.5     # drain line of ip and qp
LOAD       = 16.2    # bottom of the 6 um load bodies
LOAD_PAD   = LOAD - 0.28

BIAS_RES   = 1.6     # XRP and XRN
BIAS_BASE  = 1.65
CLOCK_RISE = 2.6     # clock riser from the plate down to the gate line
CLOCK_P    = 2.6     # long clock line of ckp, to the slave's hold device
CLOCK_N    = 3.4     # long clock line of ckn, to the master's hold device
IDIV_LINE  = 1.37
PLATE      = 0.3     # inner edge of each coupling plate
MIM_BASE   = 15.5

# Link rows between the latches, shielded by vss on Metal4. Each output needs
# its own row, so the Q links drop further to their gates. The stubs on the I
# links make up that difference; they were trimmed until the extracted wiring
# capacitance of ip and qp, and of in and qn, agreed within 0.02 fF.
LINK       = {"in": 9.4, "qn": 10.5, "ip": 11.6, "qp": 12.7}
LINK_STUB  = {"in": 0.75, "qn": 0.0, "ip": 0.8, "qp": 0.0}
SHIELD_X   = 14.9    # vss risers that tie the shields between the links
SHIELD_GAP = 0.47    # vss on Metal3 each side of a track riser
SHIELD_BASE = 7.3    # bottom of the track riser's shields
SHIELD_HOLD = 9.35   # bottom of the hold riser's, trimmed so ip matches in
CLOCK_STUB = CLOCK_N - CLOCK_P   # ckp runs on past its gate by the rows' offset


def shield_rows():
    levels = sorted(LINK.values())
    return [levels[0] - 0.55] + [level + 0.55 for level in levels]


def nmos(cell, x, y, w, ng):
    """NMOS centred on x with its active from y up."""
    width = 0.81 if ng == 1 else 1.32
    kit.place(cell, "nmos", x - width / 2, y, w=f"{w}u", l="0.13u", ng=ng)


def gate(cell, x, y, ng, top="Metal2"):
    """Poly bar joining the fingers and a contact stack centred at (x, y)."""
    reach = 0.065 if ng == 1 else 0.32
    rect(cell, kit.GATPOLY, x - reach, y - 0.15, x + reach, y + 0.15)
    via(cell, "GatPoly", top, x, y)


# ----------------------------------------------------------------------------
# One latch
# ----------------------------------------------------------------------------
def latch(cell, side, track_inner):
    """side -1 draws the master, +1 the slave.

    track_inner names the drain line ("high" or "low") of the track device
    next to the centre. The slave's track pair has its drains swapped
    against the master's: the four links run round a loop, and the swap
    makes the I links exactly as long as the Q links.
    """
    def x(distance):
        return side * distance

    # clock devices, sources down to vss
    for column in (TRACK, HOLD):
        nmos(cell, x(column), ROW1, 6, 2)
        gate(cell, x(column), GATE_LOW, 2)
        for strip in (-0.51, 0.51):
            rect(cell, kit.METAL1, x(column) + strip - 0.08, RAIL - 0.1,
                 x(column) + strip + 0.08, ROW1 + 0.1)

        # tail node: drain up to the bar, pair sources down to it
        rect(cell, kit.METAL1, x(column) - 0.08, ROW1 + 2.9, x(column) + 0.08, BAR[1])
        rect(cell, kit.METAL1, x(column) - PAIR - 0.59, BAR[0],
             x(column) + PAIR + 0.59, BAR[1])
        for offset in (-PAIR, PAIR):
            for strip in (-0.51, 0.51):
                rect(cell, kit.METAL1, x(column + offset) + strip - 0.08, BAR[0],
                     x(column + offset) + strip + 0.08, ROW2 + 0.1)

    # pairs and their gate contacts
    for column, w in ((TRACK, 4), (HOLD, 6)):
        for offset in (-PAIR, PAIR):
            nmos(cell, x(column + offset), ROW2, w, 2)
            gate(cell, x(column + offset), ROW2 + w / 2 + 0.285, 2)

    # drain lines
    for y in (LINE_LOW, LINE_HIGH):
        wire(cell, kit.METAL2, x(TRACK - PAIR - 0.4), y, x(EDGE), y)
    inner = -PAIR if track_inner == "high" else PAIR
    drains = {"high": [HOLD + PAIR, TRACK + inner], "low": [HOLD - PAIR, TRACK - inner]}
    for line, y in (("high", LINE_HIGH), ("low", LINE_LOW)):
        for distance in drains[line]:
            via(cell, "Metal1", "Metal2", x(distance), y)

    # hold pair cross-coupling
    via(cell, "Metal2", "Metal3", x(HOLD - PAIR), LINE_HIGH)
    via(cell, "Metal2", "Metal3", x(HOLD - PAIR), ROW2 + 3.285)
    wire(cell, kit.METAL3, x(HOLD - PAIR), LINE_HIGH, x(HOLD - PAIR), ROW2 + 3.285)
    via(cell, "Metal2", "Metal3", x(HOLD + PAIR), LINE_LOW)
    via(cell, "Metal2", "Metal3", x(HOLD + PAIR), ROW2 + 3.285)
    wire(cell, kit.METAL3, x(HOLD + PAIR), LINE_LOW, x(HOLD + PAIR), ROW2 + 3.285)

    # loads, top contacts on the vdd rail
    for column, y in ((HOLD, LINE_HIGH), (TRACK, LINE_LOW)):
        kit.place(cell, "rppd", x(column) - 1.0, LOAD, w="2u", l="6u", b=0)
        via(cell, "Metal1", "Metal3", x(column), LOAD_PAD, columns=2)
        via(cell, "Metal2", "Metal3", x(column), y)
        wire(cell, kit.METAL3, x(column), y, x(column), LOAD_PAD)

    # vss shields on both sides of each riser. Without them the track riser
    # couples to the other latch's links as they drop to the track gates,
    # which alone cost 0.16 degrees of quadrature. The hold riser gets the
    # same over a shorter length, so that both outputs of the latch carry
    # the same load.
    for column, base in ((TRACK, SHIELD_BASE), (HOLD, SHIELD_HOLD)):
        for offset in (-SHIELD_GAP, SHIELD_GAP):
            wire(cell, kit.METAL3, x(column + offset), base, x(column + offset), shield_rows()[-1])
            for y in [row for row in shield_rows() if row > base]:
                via(cell, "Metal3", "Metal4", x(column + offset), y, grow=False)

    # clock gate line from the riser to the track device
    wire(cell, kit.METAL2, x(CLOCK_RISE), GATE_LOW, x(TRACK), GATE_LOW)


def draw(layout):
    cell = layout.create_cell("cml_div2")

    # rails and substrate ties
    rect(cell, kit.METAL1, -EDGE, 0, EDGE, RAIL)
    rect(cell, kit.METAL1, -EDGE, HEIGHT - RAIL, EDGE, HEIGHT)
    for x in (-11.2, -5.2, 5.2, 11.2):
        kit.place(cell, "ptap1", x - 0.5, 0.0, w="1u", l="1u")

    # master and slave
    latch(cell, -1, "high")
    latch(cell, +1, "low")

    # links: each output to the other latch's track gate
    links = (("ip", -HOLD, TRACK - PAIR), ("in", -TRACK, TRACK + PAIR),
             ("qp", HOLD, -(TRACK - PAIR)), ("qn", TRACK, -(TRACK + PAIR)))
    for net, start, end in links:
        y = LINK[net]
        outward = LINK_STUB[net] if start > 0 else -LINK_STUB[net]
        via(cell, "Metal3", "Metal4", start, y, grow=False)
        via(cell, "Metal3", "Metal4", end, y, grow=False)
        wire(cell, kit.METAL4, start + outward, y, end, y)
        wire(cell, kit.METAL3, end, y, end, ROW2 + 2.285)
        via(cell, "Metal2", "Metal3", end, ROW2 + 2.285)

    # vss shields above, below and between the links
    shields = shield_rows()
    for y in shields:
        wire(cell, kit.METAL4, -SHIELD_X, y, SHIELD_X, y)
    for side in (-1, 1):
        via(cell, "Metal1", "Metal3", side * SHIELD_X, RAIL / 2)
        wire(cell, kit.METAL3, side * SHIELD_X, RAIL / 2, side * SHIELD_X, shields[-1])
        for y in shields:
            via(cell, "Metal3", "Metal4", side * SHIELD_X, y, grow=False)

    # bias diode, gate and drain joined at the top
    nmos(cell, 0, ROW1, 3, 1)
    gate(cell, 0, ROW1 + 3.285, 1, top="Metal3")
    rect(cell, kit.METAL1, -0.335, ROW1 + 3.0, -0.175, ROW1 + 3.39)
    rect(cell, kit.METAL1, -0.335, ROW1 + 3.18, 0.0, ROW1 + 3.39)
    rect(cell, kit.METAL1, 0.175, RAIL - 0.1, 0.335, ROW1 + 0.1)
    wire(cell, kit.METAL3, 0, IDIV_LINE, 0, ROW1 + 3.285)
    via(cell, "Metal2", "Metal3", 0, IDIV_LINE)

    # clock bias resistors, i_div below and the clock plate above
    for side in (-1, 1):
        kit.place(cell, "rppd", side * BIAS_RES - 0.25, BIAS_BASE, w="0.5u", l="20u", b=0)
        via(cell, "Metal1", "Metal2", side * BIAS_RES, BIAS_BASE - 0.28)
        via(cell, "Metal1", "Metal5", side * BIAS_RES, BIAS_BASE + 20.28, columns=2)
    wire(cell, kit.METAL2, -BIAS_RES, IDIV_LINE, BIAS_RES, IDIV_LINE)

    # coupling capacitors, bottom plates on the clock nodes
    for side in (-1, 1):
        left = PLATE + 0.6 if side > 0 else -(PLATE + 6.6)
        kit.place(cell, "cmim", left, MIM_BASE, w="6u", l="6u")
        rect(cell, kit.TOPMETAL1, side * 4.72, MIM_BASE + 5.0, side * 3.08, HEIGHT)

        # riser from the plate down to the clock gate lines
        via(cell, "Metal2", "Metal3", side * CLOCK_RISE, GATE_LOW)
        via(cell, "Metal3", "Metal5", side * CLOCK_RISE, MIM_BASE - 0.35, columns=2)
        wire(cell, kit.METAL3, side * CLOCK_RISE, GATE_LOW, side * CLOCK_RISE, MIM_BASE - 0.35)

    # long clock lines to the far hold devices
    for side, y, stub in ((-1, CLOCK_P, CLOCK_STUB), (1, CLOCK_N, 0.0)):
        via(cell, "Metal3", "Metal4", side * CLOCK_RISE, y)
        via(cell, "Metal2", "Metal4", -side * HOLD, y)
        wire(cell, kit.METAL4, side * CLOCK_RISE, y, -side * (HOLD + stub), y)
        wire(cell, kit.METAL2, -side * HOLD, y, -side * HOLD, GATE_LOW)

    # ports
    def box(x1, y1, x2, y2):
        return pya.Box(um(x1), um(y1), um(x2), um(y2))

    ports = {
        "inp":   (*kit.TOPMETAL1, box(-4.72, HEIGHT - 1.0, -3.08, HEIGHT)),
        "inn":   (*kit.TOPMETAL1, box(3.08, HEIGHT - 1.0, 4.72, HEIGHT)),
        "ip":    (*kit.METAL2, box(-EDGE, LINE_HIGH - 0.1, -EDGE + 0.5, LINE_HIGH + 0.1)),
        "in":    (*kit.METAL2, box(-EDGE, LINE_LOW - 0.1, -EDGE + 0.5, LINE_LOW + 0.1)),
        "qp":    (*kit.METAL2, box(EDGE - 0.5, LINE_HIGH - 0.1, EDGE, LINE_HIGH + 0.1)),
        "qn":    (*kit.METAL2, box(EDGE - 0.5, LINE_LOW - 0.1, EDGE, LINE_LOW + 0.1)),
        "i_div": (*kit.METAL3, box(-0.1, IDIV_LINE, 0.1, ROW1 + 3.285)),
        "vdd":   (*kit.METAL1, box(-EDGE, HEIGHT - RAIL, EDGE, HEIGHT)),
        "vss":   (*kit.METAL1, box(-EDGE, 0, EDGE, RAIL)),
    }
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1] if len(sys.argv) > 1 else out)  # noqa: F821  klayout -rd out=...
