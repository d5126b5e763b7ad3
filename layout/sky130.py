"""SKY130 layers and primitive drawers"""

import math
import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLY_RES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
SD = 0.36
STRIP = 0.26
TRACK = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    number, purpose = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=purpose))


def cuts(start, stop, size, pitch):
    """Centres of cuts of one size that fit between start and stop, centred there."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)


class Tracks:
    """Horizontal tracks of one net each, tied to vertical met3 trunks in a channel.

    Tracks from the left are met2 up to their trunk. Tracks from the right are met2 up to the
    channel's right edge and met4 across the channel, so that they cross the left tracks.
    """

    def __init__(self, cell, trunks, edge):
        self.cell = cell
        self.trunks = trunks
        self.edge = edge
        self.reach = {}
        self.vias = {}

    def track(self, net, x0, y, width=TRACK):
        """A track from x0 to its net's trunk, on either side of the channel."""
        trunk = self.trunks[net]
        rows = cuts(y - width / 2 + 0.04, y + width / 2 - 0.04, 0.2, 0.4)
        if x0 < trunk:
            rect(self.cell, MET2, x0, y - width / 2, trunk + 0.5, y + width / 2)
            self._drop(net, trunk, rows, via2)
        else:
            rect(self.cell, MET2, x0, y - width / 2, self.edge - 0.5, y + width / 2)
            rect(self.cell, MET3, self.edge - 0.5, y - width / 2 - 0.05, self.edge + 0.5, y + width / 2 + 0.05)
            rect(self.cell, MET4, trunk - 0.5, y - width / 2, self.edge + 0.5, y + width / 2)
            rows = cuts(y - width / 2 + 0.07, y + width / 2 - 0.07, 0.2, 0.4)
            for yy in rows:
                for x in cuts(self.edge - 0.3, self.edge + 0.3, 0.2, 0.4):
                    via2(self.cell, x, yy)
                    via3(self.cell, x, yy)
            self._drop(net, trunk, rows, via3)
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y - width / 2), max(high, y + width / 2))

    def _drop(self, net, trunk, rows, via):
        """Cut onto the trunk, skipping cuts that would touch those of an overlapping track."""
        taken = self.vias.setdefault((net, via), [])
        for yy in rows:
            if all(abs(yy - other) >= 0.4 for other in taken):
                taken.append(yy)
                for x in cuts(trunk - 0.3, trunk + 0.3, 0.2, 0.4):
                    via(self.cell, x, yy)

    def draw_trunks(self, width=1.0):
        for net, (low, high) in self.reach.items():
            x = self.trunks[net]
            rect(self.cell, MET3, x - width / 2, low - 0.3, x + width / 2, high + 0.3)

    def pin(self, net):
        low, high = self.reach[net]
        label(self.cell, MET3, net, self.trunks[net], (low + high) / 2)


def strip_to(cell, x, y_from, y_track):
    """Met1 strip of width STRIP from y_from to a track, with a via1 on the track."""
    end = y_track - 0.16 if y_track < y_from else y_track + 0.16
    rect(cell, MET1, x - STRIP / 2, y_from, x + STRIP / 2, end)
    via1(cell, x, y_track)


def gate_head(cell, left, l, head):
    """Contact a gate of length l at height head; returns the x extent of its met1 island."""
    centre = left + l / 2
    if l < 0.37:
        rect(cell, POLY, centre - 0.185, head - 0.165, centre + 0.185, head + 0.165)
    span = (centre - 0.185, centre + 0.185) if l < 0.37 else (left + 0.08, left + l - 0.08)
    licons = cuts(span[0], span[1], 0.17, 0.34)
    for x in licons:
        square(cell, LICON, x, head, 0.17)
    rect(cell, LI, min(licons) - 0.165, head - 0.085, max(licons) + 0.165, head + 0.085)
    mcons = cuts(min(licons) - 0.085, max(licons) + 0.085, 0.17, 0.36)
    for x in mcons:
        square(cell, MCON, x, head, 0.17)
    island = (min(mcons) - 0.115, max(mcons) + 0.115)
    rect(cell, MET1, island[0], head - 0.145, island[1], head + 0.145)
    return island


def mos(cell, x0, y0, kind, w, l, gates, sds, gate_y, sd_y, lvt=False, both=False):
    """One diffusion island of fingers; gates and sds name each finger's and each column's net.

    A gate named "<" or ">" is a dummy tied to the column on its left or right end. A column named
    None is left without contacts, as the inner node of a series stack.
    gate_y and sd_y give each net's track centre above and below the island. With both, every
    gate but a dummy is also contacted below, to its net's track in sd_y.
    Returns the island's right edge.
    """
    pitch = SD + l
    count = len(gates)
    if ("<" in gates and sds[0] is None) or (">" in gates and sds[-1] is None):
        raise ValueError("mos: a dummy is tied to a column without contacts")
    width = count * pitch + SD
    rect(cell, DIFF, x0, y0, x0 + width, y0 + w)
    implant = NSDM if kind == "n" else PSDM
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if lvt:
        rect(cell, LVTN, x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)

    # Contact the source and drain columns
    columns = []
    for j, net in enumerate(sds):
        x = x0 + j * pitch + SD / 2
        columns.append(x)
        if net is None:
            continue
        for y in cuts(y0 + 0.12, y0 + w - 0.12, 0.17, 0.34):
            square(cell, LICON, x, y, 0.17)
        rect(cell, LI, x - 0.085, y0 + 0.04, x + 0.085, y0 + w - 0.04)
        for y in cuts(y0 + 0.12, y0 + w - 0.12, 0.17, 0.36):
            square(cell, MCON, x, y, 0.17)
        strip_to(cell, x, y0 + w - 0.03, sd_y[net])

    # Draw the gates and their heads
    head, foot = y0 + w + 0.32, y0 - 0.32
    rect(cell, NPC, x0, head - 0.185, x0 + width, head + 0.185)
    if both:
        rect(cell, NPC, x0, foot - 0.185, x0 + width, foot + 0.185)
    for i, net in enumerate(gates):
        left = x0 + SD + i * pitch
        centre = left + l / 2
        below = both and net not in "<>"
        rect(cell, POLY, left, foot - 0.165 if below else y0 - 0.13, left + l, head + 0.165)
        island = gate_head(cell, left, l, head)
        if below:
            gate_head(cell, left, l, foot)
            strip_to(cell, centre, foot + 0.145, sd_y[net])
        if net in "<>":
            side = columns[0] if net == "<" else columns[-1]
            rect(cell, MET1, min(side - STRIP / 2, island[0]), head - 0.145, max(side + STRIP / 2, island[1]), head + 0.145)
            rect(cell, MET1, side - STRIP / 2, y0 + w - 0.1, side + STRIP / 2, head + 0.145)
        else:
            strip_to(cell, centre, head - 0.145, gate_y[net])
    return x0 + width


def tap_column(cell, x0, y0, h, kind, track_y):
    """Tap strip of height h beside an island, tied down to its net's track; returns its right edge."""
    width = 0.34
    rect(cell, TAP, x0, y0, x0 + width, y0 + h)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + h + 0.125)
    x = x0 + width / 2
    for y in cuts(y0 + 0.12, y0 + h - 0.12, 0.17, 0.34):
        square(cell, LICON, x, y, 0.17)
    rect(cell, LI, x - 0.085, y0 + 0.04, x + 0.085, y0 + h - 0.04)
    for y in cuts(y0 + 0.12, y0 + h - 0.12, 0.17, 0.36):
        square(cell, MCON, x, y, 0.17)
    strip_to(cell, x, y0 + h - 0.03, track_y)
    return x0 + width


def ring(cell, x0, y0, x1, y1, kind, width=0.34):
    """Tap ring whose outer edge is the box given; p taps for a substrate ring, n taps for a well ring."""
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        rect(cell, TAP, *side)
        rect(cell, LI, *side)
        rect(cell, MET1, *side)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    rect(cell, implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    rect(cell, implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = width / 2
    for x in cuts(x0 + 0.5, x1 - 0.5, 0.17, 0.34):
        for y in (y0 + middle, y1 - middle):
            square(cell, LICON, x, y, 0.17)
    for y in cuts(y0 + 0.5, y1 - 0.5, 0.17, 0.34):
        for x in (x0 + middle, x1 - middle):
            square(cell, LICON, x, y, 0.17)
    for x in cuts(x0 + 0.5, x1 - 0.5, 0.17, 0.36):
        for y in (y0 + middle, y1 - middle):
            square(cell, MCON, x, y, 0.17)
    for y in cuts(y0 + 0.5, y1 - 0.5, 0.17, 0.36):
        for x in (x0 + middle, x1 - middle):
            square(cell, MCON, x, y, 0.17)


def resistor(cell, x0, y0, w, l, top, bottom, top_y, bottom_y):
    """res_high_po body of width w and length l, with its heads tied to tracks above and below."""
    head = 2.08
    height = 2 * head + l
    rect(cell, POLY, x0, y0, x0 + w, y0 + height)
    rect(cell, POLY_RES, x0, y0 + head, x0 + w, y0 + head + l)
    for x in cuts(x0 + 0.1, x0 + w - 0.1, 0.19, 0.71):
        rect(cell, LICON, x - 0.095, y0 + 0.08, x + 0.095, y0 + head)
        rect(cell, LICON, x - 0.095, y0 + head + l, x + 0.095, y0 + height - 0.08)
    for base, net, track in ((y0, bottom, bottom_y), (y0 + head + l, top, top_y)):
        rect(cell, LI, x0, base, x0 + w, base + head)
        for x in cuts(x0 + 0.08, x0 + w - 0.08, 0.17, 0.36):
            for y in cuts(base + 0.08, base + 2.0, 0.17, 0.36):
                square(cell, MCON, x, y, 0.17)
        rect(cell, MET1, x0 + 0.05, base + 0.03, x0 + w - 0.05, base + 2.05)
        start = base + 0.05 if track[net] < y0 else base + 2.03
        for x in cuts(x0 + 0.1, x0 + w - 0.1, 0.26, 0.6):
            strip_to(cell, x, start, track[net])
    return height


def resistor_marks(cell, x0, y0, x1, y1):
    """Implants over a row of res_high_po bodies whose poly spans the box given."""
    rect(cell, RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(cell, tracks, x0, y0, w, l, top, bottom):
    """cap_mim_m3_1 of w by l, its met4 top plate tied to a met3 pad on the right and its met3 plate widened below."""
    rect(cell, CAPM, x0, y0, x0 + w, y0 + l)
    rect(cell, MET3, x0 - 0.2, y0 - 2.6, x0 + w + 0.2, y0 + l + 0.2)
    rect(cell, MET4, x0 + 0.195, y0 + 0.195, x0 + w + 3.5, y0 + l - 0.195)
    for x in cuts(x0 + 0.3, x0 + w - 0.3, 0.2, 0.4):
        for y in cuts(y0 + 0.3, y0 + l - 0.3, 0.2, 0.4):
            via3(cell, x, y)

    # Tie the top plate down to met2
    pad = x0 + w + 1.6
    rect(cell, MET3, pad, y0 + l / 2 - 1.0, pad + 1.6, y0 + l / 2 + 1.0)
    rect(cell, MET2, pad, y0 + l / 2 - 0.6, pad + 1.6, y0 + l / 2 + 0.6)
    for x in cuts(pad + 0.2, pad + 1.4, 0.2, 0.4):
        for y in cuts(y0 + l / 2 - 0.8, y0 + l / 2 + 0.8, 0.2, 0.4):
            via3(cell, x, y)
        via2(cell, x, y0 + l / 2)
    tracks.track(top, pad, y0 + l / 2, width=1.2)

    # Tie the bottom plate down to met2
    tracks.track(bottom, x0, y0 - 1.4, width=1.2)
    rect(cell, MET2, x0, y0 - 2.0, x0 + w, y0 - 0.8)
    for x in cuts(x0 + 0.2, x0 + w - 0.2, 0.2, 0.4):
        via2(cell, x, y0 - 1.4)


def island(device, count, dummy=""):
    """Fingers of one device from the source side, with a dummy tied to the source at the end named."""
    drain, gate, source = device
    sds = [source if k % 2 == 0 else drain for k in range(count + 1)]
    gates = [gate] * count
    if dummy == ">":
        sds.reverse()
        sds, gates = sds + [source], gates + [">"]
    if dummy == "<":
        sds, gates = [source] + sds, ["<"] + gates
    return dict(sds=sds, gates=gates)


def bundle(nets, start, direction, wide):
    """Track centres for nets, stacked from start away from the devices; wide gives the broad tracks."""
    centres, edge = {}, start
    for net in nets:
        width = wide.get(net, TRACK)
        centres[net] = edge + direction * width / 2
        edge += direction * (width + 0.5)
    return centres, edge


def finish(cell, tracks, ports):
    """Join the tracks to their trunks, label the ports and draw the boundary."""
    tracks.draw_trunks()
    for net in ports:
        tracks.pin(net)
    box = cell.bounding_box()
    rect(cell, BOUNDARY, box[0][0], box[0][1], box[1][0], box[1][1])


def write(library, name):
    """Write the library to the path given on the command line, or build/layout/NAME.gds."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{name}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    box = library.cells[0].bounding_box()
    print(f"{name}: wrote {out}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")
