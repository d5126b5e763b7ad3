"""afe_lna layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (NWELL, TRACK, Tracks, bundle, finish, island, mim, mos, rect, resistor,  # noqa: E402
                    resistor_marks, ring, tap_column, via1, write)

PORTS = ["vdd", "vss", "en", "ib", "vcm", "inp", "inn", "outp", "outn"]
INNER = ["tail", "s1", "s2", "nref", "nrs", "sfp", "sfn", "scp", "scn", "cms", "cmg", "ct", "da", "db", "enb"]
WIDE = {"vdd": 1.5, "vss": 1.5, "tail": 1.5, "s1": 1.5, "s2": 1.5, "outp": 1.0, "outn": 1.0, "sfp": 1.5, "sfn": 1.5}
GAP = 1.2


def mos_group(cell, tracks, x0, floor, islands, top, bottom, side="left"):
    """Islands side by side above floor, gates tied above and sources and drains below; returns the extent."""
    y0 = floor + 0.8 + sum(WIDE.get(net, TRACK) + 0.5 for net in bottom)
    below, low = bundle(bottom, y0 - 0.8, -1, WIDE)
    height = max(part.get("w", 0) for part in islands)
    above, high = bundle(top, y0 + height + 1.2, 1, WIDE)
    x = x0
    for part in islands:
        if "tap" in part:
            x = tap_column(cell, x, y0, height, part["kind"], below[part["tap"]]) + 0.6
            continue
        x = mos(cell, x, y0, part["kind"], part["w"], part["l"], part["gates"], part["sds"], above, below,
                lvt=part.get("lvt", False), both=part.get("both", False)) + part.get("gap", GAP)
    start = x0 - 1.0 if side == "left" else x
    for bundle_y in (below, above):
        for net, y in bundle_y.items():
            tracks.track(net, start, y, WIDE.get(net, TRACK))
    return low, high, x


def resistor_group(cell, tracks, x0, floor, w, l, tops, bottoms, side="left"):
    """A row of equal res_high_po units above floor; returns the extent of the group."""
    height = 2 * 2.08 + l
    nets = list(dict.fromkeys(bottoms))
    y0 = floor + 0.8 + sum(WIDE.get(net, TRACK) + 0.5 for net in nets)
    below, low = bundle(nets, y0 - 0.8, -1, WIDE)
    above, high = bundle(list(dict.fromkeys(tops)), y0 + height + 0.8, 1, WIDE)
    x = x0
    for top, bottom in zip(tops, bottoms):
        resistor(cell, x, y0, w, l, top, bottom, above, below)
        x += w + 1.0
    resistor_marks(cell, x0, y0, x - 1.0, y0 + height)
    start = x0 - 1.0 if side == "left" else x
    for bundle_y in (below, above):
        for net, y in bundle_y.items():
            tracks.track(net, start, y, WIDE.get(net, TRACK))
    return low, high, x


def ring_tie(cell, tracks, net, x0, y0, x1, side="left"):
    """Tie a ring's bottom side, at its end nearer the channel, to its net's trunk."""
    start = x1 - 3.0 if side == "left" else x0 + 1.0
    for k in range(6):
        via1(cell, start + 0.4 * k, y0 + 0.17)
    tracks.track(net, start - 0.2 if side == "left" else start + 2.2, y0 + 0.17, 0.5)


def build():
    library = gdstk.Library("afe_lna", unit=1e-6, precision=5e-9)
    cell = library.new_cell("afe_lna")
    nets = PORTS + INNER
    channel = 80.0
    trunks = {net: channel + 2.0 + 2.0 * k for k, net in enumerate(nets)}
    right_x = channel + 2.0 * len(nets) + 5.0
    tracks = Tracks(cell, trunks, right_x - 2.0)
    xm1, xm2 = ("outn", "inp", "s1"), ("outp", "inn", "s2")
    ptap, ntap = dict(tap="vss", kind="p"), dict(tap="vdd", kind="n")
    left = 4.0

    # Place the left column's substrate region, bottom up
    y = 4.0

    # Place the load resistors between dummies
    low, high, right = resistor_group(cell, tracks, left, y, 1.41, 10.5,
                                      ["vss", "outp", "outn", "vss"], ["vss", "cms", "cms", "vss"])
    y = high + 1.5

    # Interdigitate the sink degeneration between the sides
    order = ["sfp", "sfn", "sfn", "sfp", "sfp", "sfn", "sfn", "sfp", "sfp", "sfn", "sfn", "sfp", "sfp", "sfn"]
    tops = ["vss", "scp"] + order + ["scn", "nrs", "vss"]
    low, high, right = resistor_group(cell, tracks, left, y, 1.41, 4.2, tops, ["vss"] * len(tops))
    y = high + 1.5

    # Ring the CMFB amplifier pair in its own well tied to ct
    pair = [dict(kind="p", w=3.0, l=2.0, lvt=True, gates=["<", "cms", "vcm", "vcm", "cms", ">"],
                 sds=["da", "da", "ct", "db", "ct", "da", "da"])]
    low, high, right = mos_group(cell, tracks, left + 2.0, y + 2.0, pair, ["cms", "vcm"], ["da", "db", "ct"])
    box = (left, low - 1.5, right + 1.0, high + 1.5)
    ring(cell, *box, "n")
    rect(cell, NWELL, box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    ring_tie(cell, tracks, "ct", *box[:3])
    y = box[3] + 1.5

    # Place the CMFB amplifier NMOS and the power-down clamps
    diodes = [
        ptap,
        dict(kind="n", w=2.0, l=2.0, lvt=True, gates=["da", "da"], sds=["da", "vss", "da"]),
        dict(kind="n", w=2.0, l=2.0, lvt=True, gates=["da"] * 5, sds=["cmg", "vss", "cmg", "vss", "cmg", "vss"]),
        dict(kind="n", w=2.0, l=2.0, lvt=True, gates=["db", "db"], sds=["db", "vss", "db"], gap=2.0),
        ptap,
        dict(kind="n", w=0.5, l=0.15, gates=["en"], sds=["enb", "vss"]),
        dict(kind="n", w=1.0, l=0.5, gates=["enb"], sds=["nref", "vss"]),
        dict(kind="n", w=1.0, l=0.5, gates=["enb"], sds=["cmg", "vss"]),
        dict(kind="n", w=1.0, l=0.5, gates=["enb"], sds=["da", "vss"]),
        dict(kind="n", w=1.0, l=0.5, gates=["enb"], sds=["db", "vss"]),
        ptap,
    ]
    low, high, right = mos_group(cell, tracks, left, y, diodes, ["da", "db", "en", "enb"],
                                 ["da", "db", "cmg", "vss", "enb", "nref"])
    y = high + 1.5

    # Interdigitate the source resistors between the sides
    tops = ["vss", "s1", "s2", "s2", "s1", "s1", "s2", "s2", "s1", "vss"]
    bottoms = ["vss"] + ["tail"] * 8 + ["vss"]
    low, high, right = resistor_group(cell, tracks, left, y, 5.73, 0.52, tops, bottoms)
    y = high + 1.5
    ring(cell, 1.0, 1.0, channel - 1.0, y, "p")
    ring_tie(cell, tracks, "vss", 1.0, 1.0, channel - 1.0)

    # Place the input pair in its own well, common centroid over two rows, gates contacted at both ends
    well_bottom = y + 3.0
    y = well_bottom + 1.5
    for row in ((xm1, xm2, xm2, xm1), (xm2, xm1, xm1, xm2)):
        islands = [ntap]
        for device, dummy in zip(row, ("<", "", "", ">")):
            islands += [dict(kind="p", w=100.0, l=1.0, lvt=True, both=True, **island(device, 5, dummy)), ntap]
        low, high, right = mos_group(cell, tracks, left, y, islands, ["inp", "inn"],
                                     ["s1", "s2", "outn", "outp", "vdd", "inp", "inn"])
        y = high + 1.5
    ring(cell, 1.0, well_bottom, channel - 1.0, y, "n")
    rect(cell, NWELL, 1.0 - 0.18, well_bottom - 0.18, channel - 1.0 + 0.18, y + 0.18)
    ring_tie(cell, tracks, "vdd", 1.0, well_bottom, channel - 1.0)
    top_left = y

    # Place the right column's substrate region, bottom up
    x0 = right_x + 3.0
    y = 4.0

    # Place the sink reference and the CMFB sinks side by side
    sinks = [
        ptap,
        dict(kind="n", w=80.0, l=8.0, **island(("nref", "nref", "nrs"), 1)),
        ptap,
        dict(kind="n", w=56.0, l=8.0, **island(("outp", "cmg", "scp"), 1, "<")),
        ptap,
        dict(kind="n", w=56.0, l=8.0, **island(("outn", "cmg", "scn"), 1, ">")),
        ptap,
    ]
    low, high, right = mos_group(cell, tracks, x0, y, sinks, ["nref", "cmg"],
                                 ["nref", "nrs", "outp", "scp", "outn", "scn", "vss"], side="right")
    y = high + 1.5

    # Interdigitate the fixed sinks ABBA in units of two fingers, a tap between units
    fixed_p, fixed_n = ("outp", "nref", "sfp"), ("outn", "nref", "sfn")
    islands = [ptap]
    for device, dummy in zip((fixed_p, fixed_n, fixed_n, fixed_p), ("<", "", "", ">")):
        islands += [dict(kind="n", w=140.0, l=8.0, **island(device, 2, dummy)), ptap]
    low, high, right = mos_group(cell, tracks, x0, y, islands, ["nref"], ["sfp", "sfn", "outp", "outn", "vss"],
                                 side="right")
    y = high + 1.5
    edge = right + 3.0
    ring(cell, right_x, 1.0, edge, y, "p")
    ring_tie(cell, tracks, "vss", right_x, 1.0, edge, side="right")

    # Place the bias devices in a well tied to vdd
    well_bottom = y + 3.0
    tail = ("tail", "ib", "vdd")
    bias = [
        ntap,
        dict(kind="p", w=100.0, l=2.0, lvt=True, **island(tail, 6, "<")),
        ntap,
        dict(kind="p", w=100.0, l=2.0, lvt=True, **island(tail, 6, ">")),
        ntap,
        dict(kind="p", w=16.0, l=2.0, lvt=True, **island(("ib", "ib", "vdd"), 1)),
        dict(kind="p", w=91.2, l=2.0, lvt=True, **island(("nref", "ib", "vdd"), 1)),
        dict(kind="p", w=6.4, l=2.0, lvt=True, **island(("ct", "ib", "vdd"), 1)),
        dict(kind="p", w=8.0, l=2.0, lvt=True, gap=2.0, **island(("cmg", "ib", "vdd"), 1)),
        ntap,
        dict(kind="p", w=1.0, l=0.5, **island(("ib", "en", "vdd"), 1)),
        dict(kind="p", w=1.0, l=0.15, **island(("enb", "en", "vdd"), 1)),
        ntap,
    ]
    low, high, right = mos_group(cell, tracks, x0, well_bottom + 1.5, bias, ["ib", "en"],
                                 ["vdd", "tail", "ib", "nref", "ct", "cmg", "enb"], side="right")
    y = high + 1.5
    edge = max(edge, right + 3.0)
    ring(cell, right_x, well_bottom, edge, y, "n")
    rect(cell, NWELL, right_x - 0.18, well_bottom - 0.18, edge + 0.18, y + 0.18)
    ring_tie(cell, tracks, "vdd", right_x, well_bottom, edge, side="right")

    # Place the Miller capacitor above the left column
    mim(cell, tracks, left + 20.0, max(y, top_left) + 6.0, 15.0, 15.0, "cms", "cmg")

    # Join the tracks to their trunks and label the ports
    finish(cell, tracks, PORTS)
    return library


def main():
    write(build(), "afe_lna")


if __name__ == "__main__":
    main()
