#!/usr/bin/env python3
"""Datasheet curves from finished bench runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
GENERATOR = "tools/curves.py"


class CurveError(RuntimeError):
    pass


def load_columns(path, pairs):
    """Frequency and values from a wrdata file of `pairs` vectors, each written as (frequency, value)."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise CurveError(f"{path}: not a table of numbers ({failure})") from failure
    if data.shape[1] != 2 * pairs or data.shape[0] < 3:
        raise CurveError(f"{path}: expected {2 * pairs} columns and 3 rows or more, found {data.shape}")
    frequency = data[:, 0]
    for k in range(1, pairs):
        if not np.allclose(data[:, 2 * k], frequency):
            raise CurveError(f"{path}: column {2 * k + 1} is not the same frequency axis")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: frequency not rising or values not finite")
    return frequency, [data[:, 2 * k + 1] for k in range(pairs)]


def upper_corner(frequency, gain_db, at=100e3):
    """Highest frequency at which the gain falls 3 dB below its value at `at`."""
    reference = np.interp(np.log10(at), np.log10(frequency), gain_db)
    above = np.nonzero((frequency > at) & (gain_db < reference - 3))[0]
    if above.size == 0:
        raise CurveError("the gain never falls 3 dB above the reference frequency")
    k = above[0]
    f1, f2, g1, g2 = frequency[k - 1], frequency[k], gain_db[k - 1], gain_db[k]
    level = reference - 3
    return 10 ** (np.log10(f1) + (level - g1) / (g2 - g1) * (np.log10(f2) - np.log10(f1)))


def worst_rejection(frequency, rejection_db, low=1e3, high=1e6):
    """Least rejection in the band, with its frequency."""
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise CurveError(f"no point between {low:g} and {high:g} Hz")
    k = np.argmin(np.where(band, rejection_db, np.inf))
    return rejection_db[k], frequency[k]


def density_at(frequency, density, at=100e3):
    """Noise density at one frequency, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz is outside the sweep")
    return 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density))


def corner_files(folder, name):
    """The file `name` of each locked corner's run under a bench folder of signoff sim."""
    files = {corner: Path(folder) / corner / name for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise CurveError("missing: " + ", ".join(missing))
    return files


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def caption(title):
    """The title with the name of this script, which made the picture."""
    return title if GENERATOR in title else f"{title}, {GENERATOR}"


def save(figure, title, picture):
    figure.suptitle(caption(title), fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90, metadata={"Title": caption(title), "Software": GENERATOR})


def plot_bode(folder, picture, title):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    for corner, path in corner_files(folder, "ac.dat").items():
        frequency, (gain, phase) = load_columns(path, 2)
        corner_hz = upper_corner(frequency, gain)
        print(f"curves: {corner} gain {np.interp(5.0, np.log10(frequency), gain):.2f} dB at 100 kHz, "
              f"upper corner {corner_hz / 1e6:.2f} MHz", flush=True)
        top.semilogx(frequency, gain, lw=1, label=f"{corner}, {corner_hz / 1e6:.1f} MHz")
        bottom.semilogx(frequency, phase, lw=1, label=corner)
    top.set(ylabel="gain (dB)", ylim=(0, 40))
    bottom.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    top.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    save(figure, title, picture)


def plot_psrr(folder, picture, title):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner, path in corner_files(folder, "psrr.dat").items():
        frequency, (rejection,) = load_columns(path, 1)
        worst, where = worst_rejection(frequency, rejection)
        print(f"curves: {corner} PSRR {worst:.1f} dB at {where / 1e3:.0f} kHz", flush=True)
        axis.semilogx(frequency, rejection, lw=1, label=f"{corner}, {worst:.1f} dB worst")
    axis.axhline(40, color="grey", lw=0.8, ls="--")
    axis.axvspan(1e3, 1e6, color="grey", alpha=0.08)
    axis.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, title, picture)


def plot_noise(path, picture, title):
    plt = pyplot()
    frequency, (density,) = load_columns(path, 1)
    at = density_at(frequency, density)
    print(f"curves: input-referred noise {at * 1e9:.2f} nV/rtHz at 100 kHz", flush=True)
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.loglog(frequency, density * 1e9, lw=1, label=f"{at * 1e9:.2f} nV/rtHz at 100 kHz")
    axis.axhline(6, color="grey", lw=0.8, ls="--")
    axis.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, title, picture)


def plot_step(folders, picture, title):
    """Differential output and servo capacitor voltage around the step into slow mode."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    for label, folder in folders.items():
        time_s, (outp, outn) = measure.load(Path(folder) / "wake.dat", 2)
        servo_time, (vc,) = measure.load(Path(folder) / "servo.dat", 1)
        error, final = measure.wake_error(time_s, outp - outn, 26e-6, 0.1e-3)
        print(f"curves: {label} error {error * 1e3:.3f} mV, final {final * 1e3:.2f} mV", flush=True)
        window = (time_s > 15e-6) & (time_s < 40e-6)
        top.plot(time_s[window] * 1e6, (outp - outn - final)[window] * 1e3, lw=1, label=label)
        window = (servo_time > 15e-6) & (servo_time < 40e-6)
        bottom.plot(servo_time[window] * 1e6, vc[window], lw=1, label=label)
    top.axhspan(-20, 20, color="grey", alpha=0.08)
    top.set(ylabel="output less final (mV)", ylim=(-5, 5))
    bottom.set(xlabel="time (us)", ylabel="vc (V)")
    for axis in (top, bottom):
        axis.axvline(25, color="grey", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, title, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("bode", "psrr", "noise", "step"))
    parser.add_argument("source", nargs="+", help="bench folder with one run folder per corner (bode, psrr), "
                        "noise.dat (noise), or wake run folders as LABEL=FOLDER (step)")
    parser.add_argument("--picture", required=True)
    parser.add_argument("--title", required=True, help="what ran and from which source")
    args = parser.parse_args(argv)

    # Draw, failing on any missing or garbled run
    try:
        if args.kind == "step":
            folders = dict(item.split("=", 1) for item in args.source if "=" in item)
            if len(folders) != len(args.source):
                raise CurveError("step takes LABEL=FOLDER for each wake run")
            plot_step(folders, args.picture, args.title)
        elif len(args.source) != 1:
            raise CurveError(f"{args.kind} takes one source")
        elif args.kind == "noise":
            plot_noise(args.source[0], args.picture, args.title)
        elif args.kind == "bode":
            plot_bode(args.source[0], args.picture, args.title)
        else:
            plot_psrr(args.source[0], args.picture, args.title)
    except (CurveError, measure.MeasureError) as failure:
        print(f"curves: {failure}", file=sys.stderr)
        return 1
    print(f"curves: wrote {args.picture}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
