#!/usr/bin/env python3
"""Wake-up plot from the wake.dat of a finished run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import demo  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wake.dat written by bench/wake.spice")
    parser.add_argument("picture")
    parser.add_argument("--title", required=True, help="what ran, at which corner, and from which source")
    args = parser.parse_args(argv)

    # Check the waveform before drawing it
    try:
        time_s, (outp, outn) = measure.load(args.wave, 2)
        error, final = measure.wake_error(time_s, outp - outn, 26e-6, 0.1e-3)
    except measure.MeasureError as failure:
        print(f"plot_wake: {failure}", file=sys.stderr)
        return 1
    print(f"plot_wake: error {error * 1e3:.3f} mV, final {final * 1e3:.2f} mV, writing {args.picture}", flush=True)
    demo.plot_wake(args.wave, args.picture, f"{args.title}: error {error * 1e3:.2f} mV after 25 us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
