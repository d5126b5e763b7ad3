#!/usr/bin/env python3
"""Port labels of the routed sequencer's GDS."""

import argparse
import sys
from pathlib import Path

import gdstk

# sky130 metal layers: drawing, label and pin datatypes
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, LABEL, PIN = 20, 5, 16

# The flow names the supplies after its PDN nets
RENAME = {"VDD": "vdd", "VSS": "vss"}


class LabelError(Exception):
    pass


def top_cell(library, name):
    tops = library.top_level()
    if len(tops) != 1 or tops[0].name != name:
        raise LabelError(f"expected one top cell {name}, found {', '.join(cell.name for cell in tops) or 'none'}")
    return tops[0]


def inside(polygons, point):
    return any(gdstk.inside([point], polygon)[0] for polygon in polygons)


def relabel(library, name, ports):
    """Rename the supply labels and put every port's label on its metal in the top cell.

    Returns the ports with the metal layer that each is labelled on."""
    cell = top_cell(library, name)
    shapes = {}
    for polygon in cell.polygons + [piece for path in cell.paths for piece in path.to_polygons()]:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)

    found = {}
    kept = []
    for label in cell.labels:
        text = RENAME.get(label.text, label.text)
        metal = next((metal for metal, layer in METALS.items() if layer == label.layer), None)
        if metal is None or label.texttype not in (LABEL, PIN):
            kept.append(label)
            continue
        if text not in ports:
            raise LabelError(f"label {label.text} on {metal} names no port of {name}")

        # Draw metal under the pin shape that holds the label, where the flow left its end on the pin
        # datatype only, then write the label on the label datatype
        pins = [pin for pin in shapes.get((label.layer, PIN), []) if inside([pin], label.origin)]
        drawn = shapes.setdefault((label.layer, DRAWING), [])
        if not inside(drawn, label.origin):
            if not pins:
                raise LabelError(f"label {label.text} at {label.origin} is on neither {metal} nor its pin shape")
            for pin in pins:
                metal_piece = gdstk.Polygon(pin.points, layer=label.layer, datatype=DRAWING)
                cell.add(metal_piece)
                drawn.append(metal_piece)
        kept.append(gdstk.Label(text, label.origin, layer=label.layer, texttype=LABEL))
        found.setdefault(text, metal)

    missing = [port for port in ports if port not in found]
    if missing:
        raise LabelError(f"no label in {name} for {', '.join(missing)}")
    cell.remove(*cell.labels)
    unique = {(label.text, label.layer, label.texttype, tuple(label.origin)): label for label in kept}
    cell.add(*unique.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="afe_sequencer")
    parser.add_argument("--ports", required=True, help="the schematic's ports, space-separated")
    args = parser.parse_args(argv)
    try:
        library = gdstk.read_gds(args.gds)
        found = relabel(library, args.cell, args.ports.split())
    except (LabelError, OSError, RuntimeError) as error:
        print(f"label_gds: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print("label_gds: " + ", ".join(f"{port} on {metal}" for port, metal in found.items()) + f", into {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
