#!/usr/bin/env python3
"""Clock-to-output delay of the sequencer from its block bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, load  # noqa: E402


def crossings(time, value, level, rising):
    """Times at which the waveform passes the level in one direction, interpolated."""
    above = value > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def clock_to_fall(time, clock, output, edge, supply):
    """Delay from the clock's rising edge number `edge` to the output's first fall after it.

    The output must fall once, and not before that edge."""
    half = supply / 2
    rises = crossings(time, clock, half, True)
    if len(rises) < edge:
        raise MeasureError(f"the clock rose {len(rises)} times, not {edge}")
    falls = crossings(time, output, half, False)
    if len(falls) != 1:
        raise MeasureError(f"the output fell {len(falls)} times, expected once")
    start = rises[edge - 1]
    if falls[0] < start or (edge < len(rises) and falls[0] > rises[edge]):
        raise MeasureError(f"the output fell at {falls[0] * 1e6:.4f} us, outside clock edge {edge} "
                           f"at {start * 1e6:.4f} us and the edge after it")
    return falls[0] - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of the supply, the clock pin and the output")
    parser.add_argument("--edge", type=int, required=True, help="rising clock edge, counted from 1, that ends the output")
    parser.add_argument("--name", default="preset")
    args = parser.parse_args(argv)
    try:
        time, (supply, clock, output) = load(args.waveform, 3)
        delay = clock_to_fall(time, clock, output, args.edge, float(np.median(supply)))
    except MeasureError as error:
        print(f"seq_delay: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_delay_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
