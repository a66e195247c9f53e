#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_gen.py  Layout of the quadrature divider, phase paths and taps
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2 as kit  # noqa: E402
import cml_div2  # noqa: E402
import phase_path  # noqa: E402
import phase_tap  # noqa: E402
from sg13g2 import rect, um, via, wire  # noqa: E402

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# y = 0 is the horizontal axis, halfway between the divider's true and
# complement outputs and on the centre line of both phase paths, and x = 0
# the vertical one. Offsets in the channel between divider and paths count
# outward from the divider's edge.
RAIL_DROP  = 0.4     # divider rails up to the straps, clear of every stub
INNER      = 0.6     # vss guard inside the trunks, as SHIELD is outside
TRUNK      = 1.2     # divider outputs, true above the axis, complement below
SHIELD     = 2.4     # vss between the output trunks and i_buf
BIAS_TRUNK = 3.2     # i_buf
VSS_STRAP  = 4.1
VDD_STRAP  = 5.1
CHANNEL    = 5.8     # divider edge to path edge
STRAP      = 0.6
TAP_GAP    = 1.6     # path to tap, holds the clock jog
CLOCK_OUT  = 1.5     # clock line to the edge, off the tap's output height
LOAD_GAP   = 1.0     # tap to gate loads
LOAD_WIDTH = 3.0
BIAS_LINE  = 0.6     # i_buf line below the divider

METAL_NAME = {kit.METAL1: "Metal1", kit.METAL2: "Metal2", kit.METAL3: "Metal3",
              kit.METAL4: "Metal4", kit.METAL5: "Metal5"}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def dbox(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def centre(port):
    box = port[2]
    return box.center().x / 1000, box.center().y / 1000


def drop(cell, port, layer, x=None, y=None):
    """Via stack from a port's metal to layer, at the port's centre."""
    here = centre(port)
    x = here[0] if x is None else x
    y = here[1] if y is None else y
    low, high = sorted((METAL_NAME[port[:2]], layer), key=ORDER.index)
    if low != high:
        via(cell, low, high, x, y)


def placed(top, child, ports, trans):
    """Instance of child under trans, and its ports in the top's coordinates."""
    top.insert(pya.CellInstArray(child.cell_index(), trans))
    return {name: (layer, datatype, trans * box) for name, (layer, datatype, box) in ports.items()}


# ----------------------------------------------------------------------------
# Gate loads on a dummy tap output
# ----------------------------------------------------------------------------
def gate_load(cell, height):
    """NMOS above the vss rail, PMOS below the vdd rail, gates on one Metal1 line at x = 0."""
    kit.place(cell, "nmos", -0.405, 1.6, w="1u", l="0.13u", ng=1)
    for strip in (-0.255, 0.255):
        rect(cell, kit.METAL1, strip - 0.08, 0.9, strip + 0.08, 1.7)
    rect(cell, kit.GATPOLY, -0.065, 2.6, 0.065, 3.0)
    via(cell, "GatPoly", "Metal1", 0, 2.93)
    kit.place(cell, "ptap1", 0.6, 0.2, w="1u", l="1u")

    top = height - 1.6
    kit.place(cell, "pmos", -0.405, top - 0.9, w="0.9u", l="0.13u", ng=1)
    for strip in (-0.255, 0.255):
        rect(cell, kit.METAL1, strip - 0.08, top - 0.1, strip + 0.08, height - 0.9)
    rect(cell, kit.GATPOLY, -0.065, top - 1.3, 0.065, top - 0.9)
    via(cell, "GatPoly", "Metal1", 0, top - 1.225)

    # well tie under the vdd rail, one well around both
    kit.place(cell, "ntap1", -0.5, height - 1.0, w="1u", l="1u")
    rect(cell, kit.NWELL, -0.74, top - 1.21, 0.74, height + 0.24)

    wire(cell, kit.METAL1, 0, 2.93, 0, top - 1.225, width=0.29)


def draw(layout):
    top = layout.create_cell("phase_gen")
    divider, divider_ports = cml_div2.draw(layout)
    path, path_ports = phase_path.draw(layout)
    tap, tap_ports = phase_tap.draw(layout)
    lift = phase_path.AXIS_GAP / 2

    # ------------------------------------------------------------------------
    # Divider in the middle
    # ------------------------------------------------------------------------
    axis = (centre(divider_ports["ip"])[1] + centre(divider_ports["in"])[1]) / 2
    div = placed(top, divider, divider_ports, pya.Trans(0, um(-axis)))
    edge = dbox(div["vss"][2])[:2] + dbox(div["vdd"][2])[2:]
    span = edge[2]

    # ------------------------------------------------------------------------
    # Phase paths: inputs face the divider, centre lines on the axis
    # ------------------------------------------------------------------------
    def facing_right(cell, ports, inputs):
        left = cell.bbox().center().x > ports[inputs][2].center().x
        return pya.Trans.M90 if left else pya.Trans.R0

    # The Q path is the I path mirrored about x = 0.
    turn = facing_right(path, path_ports, "ip")
    shape = path.bbox().transformed(pya.Trans(turn))
    inner = span + CHANNEL
    i_side = pya.Trans(um(-inner) - shape.right, 0) * pya.Trans(turn)
    paths = {-1: placed(top, path, path_ports, i_side),
             1:  placed(top, path, path_ports, pya.Trans(pya.Trans.M90) * i_side)}
    outer = -dbox(path.bbox().transformed(i_side))[0]
    height = dbox(paths[-1]["vdd"][2])[3]
    clocks = {"0": paths[-1]["op"], "180": paths[-1]["on"], "90": paths[1]["op"], "270": paths[1]["on"]}

    # taps beyond the paths' outputs, inputs facing the paths
    turn = facing_right(tap, tap_ports, "in")
    shape = tap.bbox().transformed(pya.Trans(turn))
    floor = tap_ports["vss"][2].transformed(pya.Trans(turn)).bottom
    tap_left = pya.Trans(um(-outer - TAP_GAP) - shape.right, um(lift) - floor) * pya.Trans(turn)
    flips = {"0": pya.Trans.R0, "180": pya.Trans.M0, "90": pya.Trans.M90, "270": pya.Trans.R180}
    taps = {phase: placed(top, tap, tap_ports, pya.Trans(flip) * tap_left)
            for phase, flip in flips.items()}
    tap_edge = -dbox(tap.bbox().transformed(tap_left))[0]
    load_x = tap_edge + LOAD_GAP + LOAD_WIDTH / 2
    far = tap_edge + LOAD_GAP + LOAD_WIDTH

    # ------------------------------------------------------------------------
    # Divider outputs to the path inputs
    # ------------------------------------------------------------------------
    # Both nets of a pair share one trunk line, the true net above the axis
    # and the complement below it, as mirror images of each other. Each sees
    # the same length, the same crossings and the same neighbours.
    pairs = {-1: (("ip", "i_p"), ("in", "i_n")), 1: (("qp", "q_p"), ("qn", "q_n"))}
    for side, nets in pairs.items():
        x = side * (span + TRUNK)
        for (net, label), port in zip(nets, ("ip", "in")):
            start, target = centre(div[net]), centre(paths[side][port])
            wire(top, kit.METAL2, start[0], start[1], x, start[1])
            via(top, "Metal2", "Metal3", x, start[1])
            wire(top, kit.METAL3, x, start[1], x, target[1])
            via(top, "Metal2", "Metal3", x, target[1])
            wire(top, kit.METAL2, x, target[1], target[0], target[1])

            # schematic name on the trunk, for probes and the start-up kick
            top.shapes(layout.layer(*kit.METAL3_TEXT)).insert(
                pya.Text(label, um(x), um((start[1] + target[1]) / 2)))

        # from the rail's via stack, and as far above the axis as below
        guard = side * (span + INNER)
        wire(top, kit.METAL3, guard, edge[1] + 0.5, guard, -(edge[1] + 0.5))

    # ------------------------------------------------------------------------
    # Bias line of the two paths
    # ------------------------------------------------------------------------
    below = edge[1] - BIAS_LINE
    for side in (-1, 1):
        x = side * (span + BIAS_TRUNK)
        target = centre(paths[side]["i_buf"])
        wire(top, kit.METAL2, x, target[1], target[0], target[1])
        via(top, "Metal2", "Metal3", x, target[1])
        via(top, "Metal2", "Metal3", x, below)

        # i_buf is a high-impedance node shared by both paths, so what the
        # divider outputs couple into it moves every path's edges. Run beside
        # an output trunk, it took 0.55 fF more from in than from ip and cost
        # 0.85 degrees of quadrature. The trunk and its shield therefore run
        # as far above the axis as below it, so that the true and complement
        # inputs cross them alike.
        wire(top, kit.METAL3, x, below, x, -below)
        shield = side * (span + SHIELD)
        wire(top, kit.METAL3, shield, below, shield, -below)
        via(top, "Metal1", "Metal3", shield, 0)

    # Metal2 under the divider: on Metal4 the line sat nearer the ckp clock
    # row than the ckn one and took twice the coupling from it.
    wire(top, kit.METAL2, -(span + BIAS_TRUNK), below, span + BIAS_TRUNK, below)

    # ------------------------------------------------------------------------
    # Clocks, taps and gate loads
    # ------------------------------------------------------------------------
    clock_y = {}
    load = layout.create_cell("gate_load")
    gate_load(load, height - lift)
    for phase, flip in flips.items():
        mirror = pya.DTrans(flip)
        side = -1 if phase in ("0", "180") else 1
        source, target = clocks[phase], taps[phase]["in"]
        jog = side * (outer + TAP_GAP / 2)
        drop(top, source, "Metal4")
        drop(top, target, "Metal4")
        wire(top, kit.METAL4, centre(source)[0], centre(source)[1], jog, centre(source)[1])
        wire(top, kit.METAL4, jog, centre(source)[1], jog, centre(target)[1])
        wire(top, kit.METAL4, jog, centre(target)[1], centre(target)[0], centre(target)[1])

        # The clock leaves for the edge one row further out, clear of the
        # tap's own output wire.
        clock_y[phase] = centre(target)[1] + (CLOCK_OUT if centre(target)[1] > 0 else -CLOCK_OUT)
        wire(top, kit.METAL4, jog, centre(target)[1], jog, clock_y[phase])
        wire(top, kit.METAL4, jog, clock_y[phase], side * far, clock_y[phase])

        output = taps[phase]["out"]
        if phase == "0":
            drop(top, output, "Metal3")
            wire(top, kit.METAL3, centre(output)[0], centre(output)[1], -far, centre(output)[1])
        else:
            top.insert(pya.DCellInstArray(load.cell_index(),
                                          pya.DTrans(side * load_x, 0) * mirror * pya.DTrans(0, lift)))
            drop(top, output, "Metal1")
            wire(top, kit.METAL1, centre(output)[0], centre(output)[1],
                 side * load_x, centre(output)[1], width=0.29)

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # The input lines cross the channel at heights set by the path, so the
    # divider's rails rise to Metal5 next to the divider and jog over. The
    # vss straps land on both sides of the axis, so that the true and
    # complement inputs pass the same via stacks.
    rows = {"vss": ([lift + 0.5, -lift - 0.5], edge[1] + 0.5),
            "vdd": ([height - 0.5, -height + 0.5], edge[3] - 0.5)}
    for side in (-1, 1):
        for net, offset in (("vss", VSS_STRAP), ("vdd", VDD_STRAP)):
            x = side * (span + offset)
            path_rails, divider_rail = rows[net]
            ends = path_rails + [divider_rail]
            wire(top, kit.METAL5, x, min(ends), x, max(ends), width=STRAP)
            for y in path_rails:
                via(top, "Metal1", "Metal5", x, y, columns=2, rows=2)
            via(top, "Metal1", "Metal5", side * (span + RAIL_DROP), divider_rail)
            wire(top, kit.METAL5, side * (span + RAIL_DROP), divider_rail, x, divider_rail, width=STRAP)

        # rails across the channel, the tap gap and the loads
        for y in (lift + 0.5, -lift - 0.5, height - 0.5, -height + 0.5):
            rect(top, kit.METAL1, side * (span + SHIELD - 0.3), y - 0.5, side * inner, y + 0.5)
            rect(top, kit.METAL1, side * outer, y - 0.5, side * far, y + 0.5)
        rect(top, kit.METAL1, side * (span + SHIELD - 0.3), -lift, side * far, lift)
        for y in (edge[1] + 0.5, edge[3] - 0.5):
            rect(top, kit.METAL1, side * span, y - 0.5, side * (span + RAIL_DROP + 0.4), y + 0.5)

    # ------------------------------------------------------------------------
    # Ports at the cell's edge
    # ------------------------------------------------------------------------
    bottom = min(-height, below - 1.0)
    summit = max(height, edge[3])
    for name in ("inp", "inn"):
        plate = dbox(div[name][2])
        rect(top, kit.TOPMETAL1, plate[0], plate[1], plate[2], summit)
    wire(top, kit.METAL3, 0, centre(div["i_div"])[1], 0, bottom)
    # i_buf leaves on both sides of i_div, so that ckp and ckn couple into it
    # alike; only the left one is labelled.
    for x in (-1.0, 1.0):
        wire(top, kit.METAL3, x, below, x, bottom)
        via(top, "Metal2", "Metal3", x, below)

    def at(layer, x1, y1, x2, y2):
        return (*layer, pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    ports = {
        "vco_p":   at(kit.TOPMETAL1, dbox(div["inp"][2])[0], summit - 1.0, dbox(div["inp"][2])[2], summit),
        "vco_n":   at(kit.TOPMETAL1, dbox(div["inn"][2])[0], summit - 1.0, dbox(div["inn"][2])[2], summit),
        "i_div":   at(kit.METAL3, -0.1, bottom, 0.1, bottom + 0.5),
        "i_buf":   at(kit.METAL3, -1.1, bottom, -0.9, bottom + 0.5),
        "tap":     at(kit.METAL3, -far, centre(taps["0"]["out"])[1] - 0.1,
                      -far + 0.5, centre(taps["0"]["out"])[1] + 0.1),
        "vdd":     at(kit.METAL1, -far, height - 1.0, -far + 0.5, height),
        "vss":     at(kit.METAL1, -far, -0.5, -far + 0.5, 0.5),
    }
    for phase in flips:
        side = -1 if phase in ("0", "180") else 1
        x = side * far
        ports["clk_" + phase] = at(kit.METAL4, x, clock_y[phase] - 0.1, x - side * 0.5, clock_y[phase] + 0.1)
    return top, ports


# ----------------------------------------------------------------------------
# GDS with port labels
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    kit.write(draw, sys.argv[1] if len(sys.argv) > 1 else out)  # noqa: F821  klayout -rd out=...
