#!/usr/bin/env python3
"""Figures of a supply ramp or dip with en tied high."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def rail_up(time, rail, level):
    """Time of the last rise of the rail through level, after which it stays above.

    A rail that ends exactly at level (1.62 V at the low supply corner) reaches it at the end of its
    ramp, so samples within 1 uV of level count as reached.
    """
    below = np.nonzero(rail < level - 1e-6)[0]
    if len(below) == 0:
        raise measure.MeasureError(f"the rail never sits below {level:g} V, so no power-up was run")
    last = below[-1]
    if last == len(rail) - 1:
        raise measure.MeasureError(f"the rail ends below {level:g} V")
    # Interpolate between the last sample below and the first above
    weight = min(1.0, (level - rail[last]) / (rail[last + 1] - rail[last]))
    return float(time[last] + weight * (time[last + 1] - time[last]))


def ready_early(time, rail, ready, floor, ceiling):
    """Seconds during which ready is above half the rail while the rail lies between floor and ceiling."""
    if floor >= ceiling:
        raise measure.MeasureError(f"rail window {floor:g} to {ceiling:g} V is empty")
    low_rail = (rail >= floor) & (rail < ceiling)
    if not np.any(low_rail):
        raise measure.MeasureError(f"the rail never passes through {floor:g} to {ceiling:g} V")
    high = low_rail & (ready > rail / 2)
    # Each sample stands for half the intervals on either side
    width = np.gradient(time)
    return float(np.sum(width[high]))


def ready_rise(time, rail, ready, after):
    """Time of ready's last rise through half the rail; it must be high at the end and rise after `after`."""
    high = ready > rail / 2
    if not high[-1]:
        raise measure.MeasureError("ready is low at the end of the run")
    low = np.nonzero(~high)[0]
    if len(low) == 0 or time[low[-1]] < after:
        raise measure.MeasureError(f"ready did not rise after {after * 1e6:g} us, so no sequence ran after the rail came up")
    return float(time[low[-1] + 1])


def ready_drop(time, rail, ready, floor):
    """Seconds during which ready is low after its first rise, counted while the rail is above floor."""
    high = ready > rail / 2
    if not np.any(high):
        raise measure.MeasureError("ready never rises")
    first = np.nonzero(high)[0][0]
    low = ~high & (rail >= floor)
    low[:first] = False
    width = np.gradient(time)
    return float(np.sum(width[low]))


def hold_figures(time, outp, outn, rail, ready, args):
    """A dip that must not clear the sequencer: the error from --after past --enable, and ready's drop."""
    start = measure.seconds(args.enable) + measure.seconds(args.after)
    error, final = measure.wake_error(time, outp - outn, start, measure.seconds(args.final))
    drop = ready_drop(time, rail, ready, args.floor)
    print(f"rail_min_v = {float(np.min(rail[time >= start])):.4f}")
    print(f"ready_low_us = {drop * 1e6:.4f}")
    print(f"final_mv = {final * 1e3:.4f}")
    print(f"error_mv = {error * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of outp, outn, the supply rail and ready")
    parser.add_argument("--rail", type=float, default=1.62, help="rail level from which the row counts")
    parser.add_argument("--after", default="25u", help="time after the rail reaches --rail at which the error counts")
    parser.add_argument("--final", default="0.1m", help="window at the end whose mean is the final value")
    parser.add_argument("--ready-below", type=float, default=1.45, help="rail below which ready must be low")
    parser.add_argument("--floor", type=float, default=0.6, help="rail below which no logic level is judged")
    parser.add_argument("--hold", action="store_true",
                        help="a dip that must not clear the sequencer: ready stays high and the error counts from --after past --enable")
    parser.add_argument("--enable", default="1u", help="time of en, with --hold")
    args = parser.parse_args(argv)

    try:
        time, (outp, outn, rail, ready) = measure.load(args.file, 4)
        if args.hold:
            hold_figures(time, outp, outn, rail, ready, args)
            return 0
        up = rail_up(time, rail, args.rail)
        error, final = measure.wake_error(time, outp - outn, up + measure.seconds(args.after), measure.seconds(args.final))
        early = ready_early(time, rail, ready, args.floor, args.ready_below)
        rise = ready_rise(time, rail, ready, rail_up(time, rail, args.ready_below))
    except measure.MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print(f"rail_up_us = {up * 1e6:.4f}")
    print(f"ready_us = {rise * 1e6:.4f}")
    print(f"ready_early_us = {early * 1e6:.4f}")
    print(f"final_mv = {final * 1e3:.4f}")
    print(f"error_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
