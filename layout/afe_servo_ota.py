"""afe_servo_ota layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (MET2, MET3, NWELL, TRACK, VIA1, Tracks, bundle, finish, island, mim, mos, rect, ring,  # noqa: E402
                    tap_column, via1, via2, write)

PORTS = ["vdd", "vss", "en", "ib", "preset", "fast", "mid", "inp", "inn", "vc", "vref"]

# Trunks from left to right; d1 and d2 sit between the supplies, away from the nodes that step with the modes
TRUNKS = ["en", "preset", "fast", "mid", "en_b", "fast_b", "inp", "inn", "ib", "pf", "nb", "nk", "ns1", "ps", "tail",
          "vc", "vref", "vss", "d1", "d2", "vdd"]
WIDE = {"vdd": 1.5, "vss": 1.5}
GAP = 1.2


def units(pattern, drains, gate):
    """Fingers in pairs about shared drains, one letter of pattern a pair; "<" and ">" are dummies."""
    sds, gates = ["vdd"], []
    for letter in pattern:
        if letter in "<>":
            sds, gates = sds + ["vdd"], gates + [letter]
        else:
            sds, gates = sds + [drains[letter], "vdd"], gates + [gate, gate]
    return dict(sds=sds, gates=gates)


def mos_group(cell, tracks, x0, floor, islands, top, bottom, side="left", local=None, jumps=None):
    """Islands side by side above floor, gates tied above and sources and drains below; returns the extent.

    local maps nets that stay off the channel to an x that their met2 tracks reach, for a met3 jumper,
    or to None for a net that joins within the group. Jumper track centres are added to jumps.
    """
    local = local or {}
    y0 = floor + 0.8 + sum(WIDE.get(net, TRACK) + 0.5 for net in bottom)
    below, low = bundle(bottom, y0 - 0.8, -1, WIDE)
    height = max(part.get("w", 0) for part in islands)
    above, high = bundle(top, y0 + height + 1.2, 1, WIDE)
    x = x0
    first = len(cell.polygons)
    for part in islands:
        if "tap" in part:
            x = tap_column(cell, x, y0, height, part["kind"], below[part["tap"]]) + 0.6
            continue
        x = mos(cell, x, y0, part["kind"], part["w"], part["l"], part["gates"], part["sds"], above, below) \
            + part.get("gap", GAP)

    # Run each track only as far as its outermost via
    vias = [polygon.bounding_box() for polygon in cell.polygons[first:] if (polygon.layer, polygon.datatype) == VIA1]
    centres = [((low[0] + high[0]) / 2, (low[1] + high[1]) / 2) for low, high in vias]
    for bundle_y in (below, above):
        for net, y in bundle_y.items():
            ends = [x for x, via_y in centres if abs(via_y - y) < 0.01]
            if net in local:
                if local[net] is not None:
                    ends.append(local[net])
                    jumps.setdefault((net, local[net]), []).append(y)
                rect(cell, MET2, min(ends) - 0.5, y - TRACK / 2, max(ends) + 0.5, y + TRACK / 2)
            else:
                tracks.track(net, min(ends) - 0.5 if side == "left" else max(ends) + 0.5, y, WIDE.get(net, TRACK))
    return low, high, x


def draw_jumps(cell, jumps):
    """Met3 jumpers that join each local net's tracks at its column."""
    for (net, x), ys in jumps.items():
        rect(cell, MET3, x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
        for y in ys:
            via2(cell, x, y)


def span(islands):
    """Width of a group of islands as mos_group places them."""
    width = 0.0
    for part in islands:
        if "tap" in part:
            width += 0.34 + 0.6
        else:
            width += len(part["gates"]) * (0.36 + part["l"]) + 0.36 + part.get("gap", GAP)
    return width


def ring_tie(cell, tracks, net, x0, y0, x1, side="left"):
    """Tie a ring's bottom side, at its end nearer the channel, to its net's trunk."""
    start = x1 - 3.0 if side == "left" else x0 + 1.0
    for k in range(6):
        via1(cell, start + 0.4 * k, y0 + 0.17)
    tracks.track(net, start - 0.2 if side == "left" else start + 2.2, y0 + 0.17, 0.5)


def nmos(w, l, device, count=1, dummy=""):
    return dict(kind="n", w=w, l=l, **island(device, count, dummy))


def pmos(w, l, device, count=1, dummy=""):
    return dict(kind="p", w=w, l=l, **island(device, count, dummy))


def build():
    library = gdstk.Library("afe_servo_ota", unit=1e-6, precision=5e-9)
    cell = library.new_cell("afe_servo_ota")
    nets = TRUNKS
    channel = 96.0
    trunks = {net: channel + 2.0 + 2.0 * k for k, net in enumerate(nets)}
    right_x = channel + 2.0 * len(nets) + 5.0
    tracks = Tracks(cell, trunks, right_x - 2.0)
    ptap, ntap = dict(tap="vss", kind="p"), dict(tap="vdd", kind="n")
    left = 4.0

    # Place the nb diode and the divider stack in one row
    # The stack breaks at ns11 for a tap column, since 22 units in one island reach past 15 um from a tap.
    y = 4.0
    stack_low = dict(kind="n", w=2.0, l=2.0, gates=["nb"] * 11, sds=["vss"] + [None] * 10 + ["ns11"])
    stack_high = dict(kind="n", w=2.0, l=2.0, gates=["nb"] * 11, sds=["ns11"] + [None] * 9 + ["ns1", "ps"])
    divider = [ptap, nmos(2.0, 2.0, ("nb", "nb", "vss"), 10, "<"), ptap, stack_low, ptap, stack_high, ptap]
    low, high, right = mos_group(cell, tracks, left, y, divider, ["nb"], ["vss", "nb", "ns11", "ns1", "ps"],
                                 local={"ns11": None})
    y = high + 1.5

    # Place the keeper with its switches and the clear switch
    keeper = [
        ptap,
        nmos(2.0, 2.0, ("nk", "nb", "vss"), 7, "<"),
        dict(kind="n", w=0.42, l=1.0, gates=["fast", "mid"], sds=["ps", "nk", "ps"]),
        nmos(0.42, 1.0, ("ns1", "preset", "vss")),
        ptap,
    ]
    low, high, right = mos_group(cell, tracks, channel - 2.0 - span(keeper), y, keeper,
                                 ["nb", "fast", "mid", "preset"], ["vss", "nk", "ps", "ns1"])
    y = high + 1.5

    # Place the inverters, the power-down pulls and the preset switch
    logic = [
        ptap,
        nmos(0.5, 0.5, ("en_b", "en", "vss")),
        nmos(0.5, 0.5, ("fast_b", "fast", "vss")),
        nmos(1.0, 0.5, ("nb", "en_b", "vss")),
        ptap,
        nmos(2.0, 0.5, ("vc", "preset", "vref")),
        ptap,
    ]
    low, high, right = mos_group(cell, tracks, channel - 2.0 - span(logic), y, logic,
                                 ["en", "fast", "en_b", "preset"], ["vss", "en_b", "fast_b", "nb", "vref", "vc"])
    y = high + 1.5
    ring(cell, 1.0, 1.0, channel - 1.0, y, "p")
    ring_tie(cell, tracks, "vss", 1.0, 1.0, channel - 1.0)

    # Place the reference bypass above the substrate region
    mim(cell, tracks, left + 30.0, y + 5.0, 20.0, 20.0, "vdd", "ib")

    # Place the NMOS mirrors and their pulls next to the well, in a ring of their own
    # pa stays off the channel on a met3 jumper beside the rows, since the charge on its wiring
    # lands on vc at the step into slow mode.
    x0 = right_x + 3.0
    jumper, jumps = right_x + 1.6, {}
    y = 4.0
    mirrors = [
        ptap,
        nmos(2.0, 2.0, ("vc", "d1", "vss"), 1, "<"),
        nmos(2.0, 2.0, ("d1", "d1", "vss"), 1, ">"),
        ptap,
        nmos(2.0, 2.0, ("pa", "d2", "vss"), 1, "<"),
        nmos(2.0, 2.0, ("d2", "d2", "vss"), 1, ">"),
        ptap,
        nmos(0.42, 1.0, ("d1", "en_b", "vss")),
        nmos(0.42, 1.0, ("d2", "en_b", "vss")),
        ptap,
    ]
    low, high, right = mos_group(cell, tracks, x0, y, mirrors, ["d1", "d2", "en_b"], ["pa", "vss", "d1", "d2", "vc"],
                                 side="right", local={"pa": jumper}, jumps=jumps)
    y = high + 1.5
    edge = right + 3.0
    ring(cell, right_x, 1.0, edge, y, "p")
    ring_tie(cell, tracks, "vss", right_x, 1.0, edge, side="right")

    # Place the PMOS in one well tied to vdd, bottom up
    well_bottom = y + 3.0
    y = well_bottom + 1.5

    # Place the mirrors to the tail and to vc, the fast switch, the inverters and the pulls
    small = [
        ntap,
        dict(kind="p", w=2.0, l=2.0, gates=["ps", "ps"], sds=["ps", "vdd", "tail"]),
        pmos(2.0, 2.0, ("vc", "pa", "vdd"), 1, "<"),
        pmos(2.0, 2.0, ("pa", "pa", "vdd"), 1, ">"),
        ntap,
        pmos(2.0, 0.5, ("tail", "fast_b", "pf")),
        pmos(1.0, 0.5, ("en_b", "en", "vdd")),
        pmos(1.0, 0.5, ("fast_b", "fast", "vdd")),
        pmos(1.0, 0.5, ("ib", "en", "vdd")),
        pmos(1.0, 0.5, ("ps", "en", "vdd")),
        pmos(1.0, 0.5, ("pa", "en", "vdd")),
        ntap,
    ]
    low, high, right = mos_group(cell, tracks, x0, y, small, ["pa", "ps", "fast_b", "en", "fast"],
                                 ["pa", "vdd", "ps", "tail", "vc", "pf", "en_b", "fast_b", "ib"], side="right",
                                 local={"pa": jumper}, jumps=jumps)
    edge = max(edge, right + 3.0)
    y = high + 1.5

    # Place the input pair ABBA in common centroid, with dummies at the row's ends
    xm1, xm2 = ("d1", "inp", "tail"), ("d2", "inn", "tail")
    second = pmos(10.0, 1.0, xm2, 5)
    second["sds"] = second["sds"][::-1]
    pair = [ntap, pmos(10.0, 1.0, xm1, 5, "<"), ntap, pmos(10.0, 1.0, xm2, 5), ntap, second, ntap,
            pmos(10.0, 1.0, xm1, 5, ">"), ntap]
    low, high, right = mos_group(cell, tracks, x0, y, pair, ["inp", "inn"], ["tail", "vdd", "d1", "d2"],
                                 side="right")
    edge = max(edge, right + 3.0)
    y = high + 1.5

    # Interleave the fast tail pairs with the reference diode's, point symmetric over two rows
    drains = {"P": "ib", "F": "pf"}
    for row, bottom in ((0, ["vdd", "ib", "pf"]), (1, ["vdd", "ib", "pf", "nb"])):
        array = [ntap, dict(kind="p", w=7.0, l=2.0, **units("<PPPP", drains, "ib")), ntap,
                 dict(kind="p", w=7.0, l=2.0, **units("PPFPP", drains, "ib")), ntap,
                 dict(kind="p", w=7.0, l=2.0, **units("PPPP>", drains, "ib")), ntap]
        if row:
            array += [pmos(7.0, 2.0, ("nb", "ib", "vdd"), 1, "<"), ntap]
        low, high, right = mos_group(cell, tracks, x0, y, array, ["ib"], bottom, side="right")
        edge = max(edge, right + 3.0)
        y = high + 1.5
    ring(cell, right_x, well_bottom, edge, y, "n")
    rect(cell, NWELL, right_x - 0.18, well_bottom - 0.18, edge + 0.18, y + 0.18)
    ring_tie(cell, tracks, "vdd", right_x, well_bottom, edge, side="right")
    draw_jumps(cell, jumps)

    # Join the tracks to their trunks and label the ports
    finish(cell, tracks, PORTS)
    return library


def main():
    write(build(), "afe_servo_ota")


if __name__ == "__main__":
    main()
