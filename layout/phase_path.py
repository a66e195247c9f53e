#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_path.py  Layout of the differential phase path
# ----------------------------------------------------------------------------
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2 as kit  # noqa: E402
from sg13g2 import rect, um, via, wire  # noqa: E402

# ----------------------------------------------------------------------------
# Device sizes (um), as in circuits/phase_path.sp
# ----------------------------------------------------------------------------
# Every column is placed from this table, so a resize is an edit here and a
# re-run. The lower half is the upper one mirrored, so chain B must keep the
# sizes of chain A, the X inverters those of the Y ones, and XM2, XR2, XCB
# and XRB those of XM1, XR1, XCA and XRA. XMB and XMT are drawn as two
# halves in parallel, one on each side of the centre line. A stage whose X
# and Y inverters are left out is drawn without a cross-coupled pair.
SIZES = {
    "XMB":  dict(w=2,    l=0.5,  ng=1),
    "XMT":  dict(w=80,   l=0.5,  ng=16),
    "XM1":  dict(w=6,    l=0.13, ng=3),
    "XM2":  dict(w=6,    l=0.13, ng=3),
    "XR1":  dict(w=2,    l=6,    b=0),
    "XR2":  dict(w=2,    l=6,    b=0),
    "XCA":  dict(w=10,   l=10),
    "XCB":  dict(w=10,   l=10),
    "XRA":  dict(w=0.5,  l=6.3,  b=5),
    "XRB":  dict(w=0.5,  l=6.3,  b=5),

    "XN1A": dict(w=5,    l=0.2,  ng=2),
    "XP1A": dict(w=14.1, l=0.2,  ng=6),
    "XN1B": dict(w=5,    l=0.2,  ng=2),
    "XP1B": dict(w=14.1, l=0.2,  ng=6),
    "XN2A": dict(w=4,    l=0.13, ng=2),
    "XP2A": dict(w=6,    l=0.13, ng=3),
    "XN2B": dict(w=4,    l=0.13, ng=2),
    "XP2B": dict(w=6,    l=0.13, ng=3),
    "XN3A": dict(w=8,    l=0.13, ng=4),
    "XP3A": dict(w=14,   l=0.13, ng=7),
    "XN3B": dict(w=8,    l=0.13, ng=4),
    "XP3B": dict(w=14,   l=0.13, ng=7),

    "XN2X": dict(w=1,    l=0.13, ng=1),
    "XP2X": dict(w=1.5,  l=0.13, ng=1),
    "XN2Y": dict(w=1,    l=0.13, ng=1),
    "XP2Y": dict(w=1.5,  l=0.13, ng=1),
    "XN3X": dict(w=2,    l=0.13, ng=1),
    "XP3X": dict(w=3.5,  l=0.13, ng=2),
    "XN3Y": dict(w=2,    l=0.13, ng=1),
    "XP3Y": dict(w=3.5,  l=0.13, ng=2),
}

STAGES = "123"
METALS = {"Metal2": kit.METAL2, "Metal4": kit.METAL4}
MIRRORED = [("XM1", "XM2"), ("XR1", "XR2"), ("XCA", "XCB"), ("XRA", "XRB")] + \
           [(f"X{kind}{stage}{upper}", f"X{kind}{stage}{lower}")
            for kind in "NP" for stage in STAGES for upper, lower in (("A", "B"), ("Y", "X"))
            if f"X{kind}{stage}{upper}" in SIZES or f"X{kind}{stage}{lower}" in SIZES]

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# The upper half holds the ip side of the buffer and chain A, drawn in its
# own frame with the vss rail at the bottom. The lower half is the same cell
# mirrored about the centre line. Inputs enter on the left edge and the
# clocks leave on the right one. NMOS stand on the vss rail, PMOS hang from
# below the well ties under the vdd rail.
HEIGHT     = 14.0     # one half, rail to rail
RAIL       = 1.0
ROW_N      = 1.6      # bottom of every NMOS
ROW_P      = 11.6     # top of every PMOS
LINK       = 6.0      # stage outputs and the clock
AXIS_GAP   = 0.4      # between the halves' vss rails
LIFT       = AXIS_GAP / 2

INPUT      = 0.5      # ip contact, left of the pair
TAIL_LINE  = 2.1      # tail drains and pair sources, Metal2
CN_STACK   = 5.5      # cn up to the capacitor's top plate
BIAS_BASE  = 2.0      # bottom of the self-bias resistor's body
OP_LINE    = 0.8      # op under xa's wire, and the vss screen under the chain
OP_CHAIN   = 1.3      # op under the chain, between the screen and the NMOS row
CROSS_JOG  = 2.0      # riser of a stage output, left of the cross-coupled gate
BRIDGE     = 0.35     # the cross links change sides this far about the centre line
GAP        = 0.6      # between columns


def check():
    for upper, lower in MIRRORED:
        if SIZES.get(upper) != SIZES.get(lower):
            raise ValueError(f"{upper} and {lower} are drawn as mirror images and must have one size")


def shared(name):
    """Size of one of the two parallel halves of a device on the centre line."""
    size = dict(SIZES[name])
    size["w"] = size["w"] / 2
    if size["ng"] % 2 == 0:
        size["ng"] //= 2
    return size


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def pitch(l=0.13):
    return l + 0.38


def span(ng, l=0.13):
    return 0.30 + pitch(l) * ng


def strips(x, ng, l=0.13):
    """Centres of the source and drain strips, sources first and last."""
    return [x - span(ng, l) / 2 + 0.15 + pitch(l) * i for i in range(ng + 1)]


def mos(cell, kind, x, bottom, w, ng, l=0.13):
    kit.place(cell, kind, x - span(ng, l) / 2, bottom, w=f"{w:g}u", l=f"{l:g}u", ng=ng)


def bar(cell, x, y, ng, l=0.13, left=0.0):
    """Poly bar joining the fingers, centred at height y, stretched to the left."""
    reach = pitch(l) * (ng - 1) / 2 + l / 2
    rect(cell, kit.GATPOLY, x - reach - left, y - 0.15, x + reach, y + 0.15)


def to_rail(cell, x, low, high):
    rect(cell, kit.METAL1, x - 0.08, low, x + 0.08, high)


def finger(size):
    """Finger width as the kit's PCell draws it, cut down to the 5 nm grid."""
    return math.floor(size["w"] / size["ng"] * 200 + 1e-6) / 200


def width(size):
    return span(size["ng"], size["l"])


# ----------------------------------------------------------------------------
# CML buffer
# ----------------------------------------------------------------------------
def buffer(cell):
    """Pair device, load, tail and bias diode of one half. Returns the x of
    the pair and of the buffer's right edge, and the height of ip."""
    pair, load, tail, diode = SIZES["XM1"], SIZES["XR1"], shared("XMT"), shared("XMB")
    bar_y = ROW_N - 0.285

    # Every gate bar lies below its device, so the input enters low and
    # close to the edge and the divider sees little more than the gates.
    pair_x = INPUT + 0.45 + width(pair) / 2
    tail_x = pair_x + width(pair) / 2 + GAP + width(tail) / 2
    diode_x = tail_x + width(tail) / 2 + GAP + width(diode) / 2
    riser = diode_x + width(diode) / 2 + 0.45
    for size, x in ((pair, pair_x), (tail, tail_x), (diode, diode_x)):
        mos(cell, "nmos", x, ROW_N, size["w"], size["ng"], size["l"])

    # pair: sources to the tail line, drains joined above and up to the load
    top = ROW_N + finger(pair)
    lines = strips(pair_x, pair["ng"], pair["l"])
    rect(cell, kit.GATPOLY, INPUT - 0.15, bar_y - 0.15, lines[-1] - 0.19, bar_y + 0.15)
    via(cell, "GatPoly", "Metal2", INPUT, bar_y)
    rect(cell, kit.METAL2, 0, bar_y - 0.1, INPUT, bar_y + 0.1)
    for x in lines[0::2]:
        via(cell, "Metal1", "Metal2", x, TAIL_LINE)
    drains = lines[1::2]
    for x in drains:
        to_rail(cell, x, top - 0.1, top + 0.5)
    rect(cell, kit.METAL1, drains[0] - 0.08, top + 0.25, drains[-1] + 0.08, top + 0.5)
    base = HEIGHT - RAIL - load["l"] - 0.3
    to_rail(cell, pair_x, top + 0.25, base - 0.2)
    kit.place(cell, "rppd", pair_x - load["w"] / 2, base, w=f"{load['w']:g}u", l=f"{load['l']:g}u", b=0)
    rect(cell, kit.METAL1, pair_x - load["w"] / 2 + 0.02, base + load["l"] + 0.13,
         pair_x + load["w"] / 2 - 0.02, HEIGHT - RAIL + 0.1)

    # tail: sources to vss, drains to the tail line and across the centre line
    tail_lines = strips(tail_x, tail["ng"], tail["l"])
    for x in tail_lines[0::2]:
        to_rail(cell, x, RAIL - 0.1, ROW_N + 0.1)
    for x in tail_lines[1::2]:
        via(cell, "Metal1", "Metal2", x, TAIL_LINE)
    wire(cell, kit.METAL2, lines[0], TAIL_LINE, tail_lines[-2], TAIL_LINE)
    middle = tail_lines[1::2][len(tail_lines) // 4]
    via(cell, "Metal2", "Metal3", middle, TAIL_LINE)
    wire(cell, kit.METAL3, middle, -LIFT, middle, TAIL_LINE)

    # diode beside the tail on one gate bar, i_buf up from the centre line
    diode_lines = strips(diode_x, diode["ng"], diode["l"])
    for x in diode_lines[0::2]:
        to_rail(cell, x, RAIL - 0.1, ROW_N + 0.1)
    for x in diode_lines[1::2]:
        via(cell, "Metal1", "Metal2", x, TAIL_LINE)
    rect(cell, kit.GATPOLY, tail_lines[0] + 0.19, bar_y - 0.15, riser + 0.15, bar_y + 0.15)
    via(cell, "GatPoly", "Metal2", riser, bar_y)
    wire(cell, kit.METAL2, diode_lines[1], TAIL_LINE, riser, TAIL_LINE)
    wire(cell, kit.METAL2, riser, -LIFT, riser, TAIL_LINE)
    rect(cell, kit.METAL2, 0, -LIFT - 0.1, riser, -LIFT + 0.1)
    return pair_x, riser + 0.45, bar_y


# ----------------------------------------------------------------------------
# Coupling capacitor and self-bias resistor
# ----------------------------------------------------------------------------
def coupling(cell, pair_x, start):
    """Capacitor from cn to xa, resistor from xa to op under it. Returns the x
    of the bottom plate's stack and of the resistor's op contact."""
    cap, bias = SIZES["XCA"], SIZES["XRA"]
    if bias["b"] % 2 == 0:
        raise ValueError("XRA needs an odd number of bends, for both contacts at the bottom")

    # top plate is cn, reached from the pair's drain line
    plate = start + 0.8
    bottom = (HEIGHT - cap["l"]) / 2
    kit.place(cell, "cmim", plate, bottom, w=f"{cap['w']:g}u", l=f"{cap['l']:g}u")
    kit.place(cell, "via_stack", pair_x, CN_STACK, b_layer="Metal1", t_layer="TopMetal1")
    for metal in (kit.METAL2, kit.METAL3, kit.METAL4):
        rect(cell, metal, pair_x - 0.2, CN_STACK - 0.2, pair_x + 0.2, CN_STACK + 0.2)
    rect(cell, kit.TOPMETAL1, pair_x - 0.82, CN_STACK - 0.82, plate + 1.0, CN_STACK + 0.82)

    # bottom plate is xa, down to Metal1 beside the plate
    stack = plate + cap["w"] + 1.2
    via(cell, "Metal1", "Metal5", stack, LINK, columns=2, rows=2)
    rect(cell, kit.METAL5, plate + cap["w"] - 1.0, LINK - 0.3, stack + 0.35, LINK + 0.3)

    # resistor at the chain's end of the plate, xa on its right contact and
    # op on its left one
    stripes = bias["b"] + 1
    span_x = stripes * bias["w"] + (stripes - 1) * 0.18
    left = plate + cap["w"] - span_x - 0.3
    kit.place(cell, "rppd", left, BIAS_BASE, w=f"{bias['w']:g}u", l=f"{bias['l']:g}u", b=bias["b"])
    contact_y = BIAS_BASE - 0.28
    xa = left + span_x - bias["w"] / 2
    op = left + bias["w"] / 2
    via(cell, "Metal1", "Metal2", xa, contact_y)
    wire(cell, kit.METAL2, xa, contact_y, stack, contact_y)
    wire(cell, kit.METAL2, stack, contact_y, stack, LINK)
    via(cell, "Metal1", "Metal2", op, contact_y)
    wire(cell, kit.METAL2, op, contact_y, op, OP_LINE)
    return stack, op


# ----------------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------------
def inverter(cell, x, gate, n, p):
    """One inverter centred on x with its gate line at gate. Returns the x of
    its PMOS sources."""
    n_top = ROW_N + finger(n)
    p_bottom = ROW_P - finger(p)
    mos(cell, "nmos", x, ROW_N, n["w"], n["ng"], n["l"])
    mos(cell, "pmos", x, p_bottom, p["w"], p["ng"], p["l"])
    n_lines = strips(x, n["ng"], n["l"])
    p_lines = strips(x, p["ng"], p["l"])

    # sources to the rails
    for line in n_lines[0::2]:
        to_rail(cell, line, RAIL - 0.1, ROW_N + 0.1)
    for line in p_lines[0::2]:
        to_rail(cell, line, ROW_P - 0.1, HEIGHT - RAIL + 0.1)

    # drains joined beyond the gate bars and between the rows
    for line in n_lines[1::2]:
        to_rail(cell, line, n_top - 0.1, n_top + 0.8)
    for line in p_lines[1::2]:
        to_rail(cell, line, p_bottom - 0.8, p_bottom + 0.1)
    n_drains, p_drains = n_lines[1::2], p_lines[1::2]
    rect(cell, kit.METAL1, min(n_drains[0], x) - 0.08, n_top + 0.55, max(n_drains[-1], x) + 0.08, n_top + 0.8)
    rect(cell, kit.METAL1, min(p_drains[0], x) - 0.08, p_bottom - 0.8, max(p_drains[-1], x) + 0.08, p_bottom - 0.55)
    to_rail(cell, x, n_top + 0.55, p_bottom - 0.55)

    # gate bars on both devices and one poly line on the left
    for size, y in ((n, n_top + 0.285), (p, p_bottom - 0.285)):
        reach = pitch(size["l"]) * (size["ng"] - 1) / 2 + size["l"] / 2
        bar(cell, x, y, size["ng"], size["l"], left=x - gate + 0.08 - reach)
    rect(cell, kit.GATPOLY, gate - 0.08, n_top + 0.135, gate + 0.08, p_bottom - 0.135)
    return p_lines[0::2]


def chain(cell, stack, bias):
    """The stages and their cross-coupled inverters. Returns the cross
    gates' x and the cell's width."""
    cursor = stack + 0.65
    source = stack
    crosses, risers, tops, ties = [], [], [], []
    for stage in STAGES:
        n, p = SIZES[f"XN{stage}A"], SIZES[f"XP{stage}A"]
        half = max(width(n), width(p)) / 2
        gate = cursor + 0.25
        x = gate + 0.3 + half
        sources = inverter(cell, x, gate, n, p)
        ties.append(sources[len(sources) // 2])
        via(cell, "GatPoly", "Metal1", gate, LINK)
        wire(cell, kit.METAL1, source, LINK, gate, LINK)
        tops.append(ROW_P - finger(p))
        cursor = x + half + GAP
        source = x
        if f"XN{stage}Y" not in SIZES:
            continue

        # cross-coupled inverter onto this stage's output, gate from the other half
        n, p = SIZES[f"XN{stage}Y"], SIZES[f"XP{stage}Y"]
        half = max(width(n), width(p)) / 2
        gate = cursor + CROSS_JOG + 0.2
        cross = gate + 0.3 + half
        inverter(cell, cross, gate, n, p)
        crosses.append((gate, gate - CROSS_JOG))

        # this output down to the centre line, the other half's one up to the gate
        risers.append(gate - CROSS_JOG)
        via(cell, "Metal1", "Metal3", gate - CROSS_JOG, LINK)
        wire(cell, kit.METAL3, gate - CROSS_JOG, LINK, gate - CROSS_JOG, BRIDGE - LIFT)
        contact = ROW_N + finger(n) + 0.285
        via(cell, "GatPoly", "Metal3", gate, contact)
        wire(cell, kit.METAL3, gate, contact, gate, BRIDGE - LIFT)
        tops.append(ROW_P - finger(p))
        cursor = cross + half + GAP

    # output to the right edge
    end = cursor + 0.2
    via(cell, "Metal1", "Metal2", end, LINK)
    wire(cell, kit.METAL1, source, LINK, end, LINK)
    edge = end + 1.2
    rect(cell, kit.METAL2, end, LINK - 0.1, edge, LINK + 0.1)

    # op from the driver's riser back to the self-bias resistor, below the
    # rows and so clear of every gate
    if f"XN{STAGES[-1]}Y" not in SIZES:
        raise ValueError("the self-bias resistor is fed from the driver's cross-coupled riser")
    jog = stack + 0.6
    via(cell, "Metal2", "Metal3", risers[-1], OP_CHAIN)
    wire(cell, kit.METAL2, jog, OP_CHAIN, risers[-1], OP_CHAIN)
    wire(cell, kit.METAL2, jog, OP_LINE, jog, OP_CHAIN)
    wire(cell, kit.METAL2, bias, OP_LINE, jog, OP_LINE)

    # A vss line under the run screens it from the cross bridges, which are
    # not mirror images. Without it op took 0.03 fF more from a2 than on took
    # from b2.
    left, right = jog + 0.6, risers[-1] - 0.6
    wire(cell, kit.METAL2, left, OP_LINE, right, OP_LINE)
    for x in (left, right):
        via(cell, "Metal1", "Metal2", x, OP_LINE, grow=False)

    # One well over every PMOS. Each tie is centred on a PMOS source, which
    # keeps its Metal1 clear of the neighbouring strips, and the ties stand
    # 3 um apart for the buried layer's spacing.
    rect(cell, kit.NWELL, stack + 0.45, min(tops) - 0.31, edge - 0.2, HEIGHT - 0.05)
    tied = []
    for x in ties:
        if not tied or x - tied[-1] >= 3.0:
            kit.place(cell, "ntap1", x - 0.5, HEIGHT - 1.7, w="1u", l="1u")
            tied.append(x)
    return crosses, edge


# ----------------------------------------------------------------------------
# Half and whole path
# ----------------------------------------------------------------------------
def half(layout):
    cell = layout.create_cell("phase_path_half")
    pair_x, start, input_y = buffer(cell)
    stack, bias = coupling(cell, pair_x, start)
    crosses, edge = chain(cell, stack, bias)

    # rails, the vss rail reaching the centre line, and substrate ties
    rect(cell, kit.METAL1, 0, -LIFT, edge, RAIL)
    rect(cell, kit.METAL1, 0, HEIGHT - RAIL, edge, HEIGHT)
    x = 1.0
    while x < edge - 1.5:
        kit.place(cell, "ptap1", x, 0.03, w="1u", l="1u")
        x += 4.0
    return cell, crosses, edge, input_y


def draw(layout):
    check()
    upper, crosses, edge, input_y = half(layout)
    cell = layout.create_cell("phase_path")
    cell.insert(pya.DCellInstArray(upper.cell_index(), pya.DTrans(0, LIFT)))
    cell.insert(pya.DCellInstArray(upper.cell_index(), pya.DTrans(pya.DTrans.M0, 0, -LIFT)))

    # Each stage's output reaches the other half's cross-coupled gate over a
    # bridge at the centre line, where the two links of a stage must cross.
    # Each bridge runs partly on Metal4 and partly on Metal2, the two nets in
    # opposite order and with equal lengths and via counts on each layer, as
    # the bridges are the only part of the halves that is not mirrored.
    for gate, riser in crosses:
        middle = (riser + gate) / 2 + BRIDGE
        for sign, first, second in ((1, "Metal4", "Metal2"), (-1, "Metal2", "Metal4")):
            start, end = sign * BRIDGE, -sign * BRIDGE
            via(cell, *sorted(("Metal3", first)), riser, start)
            wire(cell, METALS[first], riser, start, middle, start)
            via(cell, "Metal2", "Metal4", middle, start)
            wire(cell, METALS[second], middle, start, gate, start)
            wire(cell, METALS[second], gate, start, gate, end)
            via(cell, *sorted(("Metal3", second)), gate, end)

    def box(x1, y1, x2, y2):
        return pya.Box(um(x1), um(y1), um(x2), um(y2))

    clock = LIFT + LINK
    ports = {
        "ip":    (*kit.METAL2, box(0, LIFT + input_y - 0.1, 0.5, LIFT + input_y + 0.1)),
        "in":    (*kit.METAL2, box(0, -LIFT - input_y - 0.1, 0.5, -LIFT - input_y + 0.1)),
        "i_buf": (*kit.METAL2, box(0, -0.1, 0.5, 0.1)),
        "op":    (*kit.METAL2, box(edge - 0.5, clock - 0.1, edge, clock + 0.1)),
        "on":    (*kit.METAL2, box(edge - 0.5, -clock - 0.1, edge, -clock + 0.1)),
        "vdd":   (*kit.METAL1, box(0, LIFT + HEIGHT - RAIL, edge, LIFT + HEIGHT)),
        "vss":   (*kit.METAL1, box(0, -LIFT - RAIL, edge, LIFT + RAIL)),
    }
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1] if len(sys.argv) > 1 else out)  # noqa: F821  klayout -rd out=...
