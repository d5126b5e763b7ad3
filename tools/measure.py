#!/usr/bin/env python3
"""Figures from waveforms written by the transient benches."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


class MeasureError(RuntimeError):
    pass


def seconds(text):
    """A SPICE number such as 25u, 3m or 1e-6."""
    text = str(text).strip().lower()
    try:
        for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
            if text.endswith(suffix):
                return float(text[: -len(suffix)]) * SCALE[suffix]
        return float(text)
    except ValueError:
        raise MeasureError(f"{text!r} is not a number") from None


def vector_names(text):
    """Comma-separated names of the vectors in a file, each a word and none twice."""
    names = text.split(",")
    if not all(re.fullmatch(r"\w+", name) for name in names) or len(set(names)) != len(names):
        raise MeasureError(f"names {text!r} are not distinct words separated by commas")
    return names


def load(path, columns):
    """A wrdata file: pairs of (time, value) columns, one pair a vector."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} vectors and at least 10 points, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def finite(name, value):
    """The value as a float, refused when it is nan or infinite."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return value


def tail_of(time, final_window):
    """Mask of the final window, which must hold two points or more."""
    tail = time >= time[-1] - final_window
    if np.count_nonzero(tail) < 2 or time[tail][-1] <= time[tail][0]:
        raise MeasureError(f"fewer than two points in the final {final_window:g} s")
    return tail


def wake_error(time, signal, start, final_window):
    """Largest distance from the final value (mean of the last final_window) from start to the end."""
    end = time[-1]
    if start >= end - final_window:
        raise MeasureError(f"the run ends at {end:g} s, too early for a window from {start:g} s")
    tail = tail_of(time, final_window)
    final = np.trapezoid(signal[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    window = time >= start
    return finite("error", np.max(np.abs(signal[window] - final))), finite("final value", final)


def tone(time, signal, frequency, start, stop):
    """Amplitude of one tone by a least-squares fit with a drift line, on a uniform resample."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    cycles = (stop - start) * frequency
    if cycles < 2:
        raise MeasureError(f"the window holds {cycles:.1f} cycles, fewer than 2")
    grid = np.linspace(start, stop, 4096)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), grid - start])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def settle(time, signal, start, band, final_window, floor):
    """Time after start until the signal stays within band (relative) of its final value.

    The signal must be outside its band at the first point from start on and enter it later, and its final
    value must reach floor in magnitude, so that a start-up that never moved cannot read as settled.
    """
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no samples after {start:g} s")
    tail = tail_of(time, final_window)
    final = finite("final value", np.mean(signal[tail]))
    if abs(final) < floor:
        raise MeasureError(f"final value {final:.4g} is below the floor {floor:.4g}, so the signal never started")
    outside = np.abs(signal - final) > band * abs(final)
    if not outside[np.argmax(after)]:
        raise MeasureError("the signal is already within its band at enable, so it never moved into it")
    last = time[outside & after][-1]
    if last >= time[-1] - final_window:
        raise MeasureError("the signal never stays in its band before the final window")
    return finite("settling time", last - start), final


def worst_settle(delays):
    """Name and time of the slowest of several settling times."""
    if not delays:
        raise MeasureError("no settling times to compare")
    name = max(delays, key=delays.get)
    return name, delays[name]


def windows(values, limits):
    """Names of the values outside their (low, high) windows; a missing value is outside."""
    outside = []
    for name, (low, high) in limits.items():
        if name not in values or not low <= values[name] <= high:
            outside.append(name)
    return outside


def window_arguments(texts):
    """NAME=LOW:HIGH pairs."""
    limits = {}
    for text in texts:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+):([-+0-9.eE]+)", text)
        if not match:
            raise MeasureError(f"window {text!r} is not NAME=LOW:HIGH")
        limits[match[1]] = (float(match[2]), float(match[3]))
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="figure", required=True)
    wake = sub.add_parser("wake", help="differential output error after wake-up")
    wake.add_argument("file")
    wake.add_argument("--enable", required=True, help="time of the en edge")
    wake.add_argument("--after", default="25u")
    wake.add_argument("--final", default="0.1m")
    read = sub.add_parser("read", help="tone gain from the chip inputs to the outputs")
    read.add_argument("file")
    read.add_argument("--frequency", default="100k")
    read.add_argument("--start", default="30u")
    read.add_argument("--stop", default="90u")
    startup = sub.add_parser("settle", help="settling time of each current or voltage, and the slowest")
    startup.add_argument("file")
    startup.add_argument("names", help="comma-separated names of the vectors in the file, in order")
    startup.add_argument("--enable", required=True)
    startup.add_argument("--band", type=float, default=0.05)
    startup.add_argument("--final", default="1u")
    startup.add_argument("--floor", required=True, help="least magnitude of a final value that counts as started")
    check = sub.add_parser("windows", help="final values of several nodes against their windows")
    check.add_argument("file")
    check.add_argument("names", help="comma-separated names of the vectors in the file, in order")
    check.add_argument("--window", action="append", default=[], help="NAME=LOW:HIGH")
    args = parser.parse_args(argv)

    try:
        if args.figure == "wake":
            time, (outp, outn) = load(args.file, 2)
            error, final = wake_error(time, outp - outn, seconds(args.enable) + seconds(args.after), seconds(args.final))
            print(f"final_mv = {final * 1e3:.4f}")
            print(f"error_mv = {error * 1e3:.4f}")
        elif args.figure == "read":
            time, (outp, outn, inp, inn) = load(args.file, 4)
            frequency, start, stop = seconds(args.frequency), seconds(args.start), seconds(args.stop)
            source = tone(time, inp - inn, frequency, start, stop)
            output = tone(time, outp - outn, frequency, start, stop)
            if not source > 0 or not output > 0:
                raise MeasureError("no tone at the inputs" if not source > 0 else "no tone at the outputs")
            gain = finite("gain", 20 * math.log10(output / source))
            print(f"tone_in_mv = {source * 1e3:.5f}")
            print(f"tone_out_mv = {output * 1e3:.4f}")
            print(f"gain_db = {gain:.4f}")
        elif args.figure == "windows":
            names = vector_names(args.names)
            limits = window_arguments(args.window)
            time, vectors = load(args.file, len(names))
            finals = {name: float(vector[-1]) for name, vector in zip(names, vectors)}
            for name, value in finals.items():
                print(f"{name}_v = {value:.5f}")
            if outside := windows(finals, limits):
                raise MeasureError("outside their windows: " + ", ".join(f"{name} {finals.get(name, float('nan')):.4f} V" for name in outside))
        else:
            names = vector_names(args.names)
            time, vectors = load(args.file, len(names))
            enable, final_window, floor = seconds(args.enable), seconds(args.final), seconds(args.floor)

            # Measure every vector before judging, so that each failure is named
            delays, failures = {}, []
            for name, vector in zip(names, vectors):
                try:
                    delay, final = settle(time, vector, enable, args.band, final_window, floor)
                except MeasureError as error:
                    failures.append(f"{name}: {error}")
                    continue
                delays[name] = delay
                print(f"final_{name} = {final:.6g}")
                print(f"settle_{name}_us = {delay * 1e6:.4f}")
            if failures:
                raise MeasureError("; ".join(failures))
            name, delay = worst_settle(delays)
            print(f"slowest: {name}")
            print(f"settle_us = {delay * 1e6:.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
