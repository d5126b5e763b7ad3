#!/usr/bin/env python3
"""Wake-up and tone read of the whole front end at one corner, with plots."""

import argparse
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402

BENCH = kit.ROOT / "bench"
SOURCE = "schematic, sequencer extracted"


EXTRACTED = kit.ROOT / "build/extracted/afe_sequencer.spice"


def extracted_sequencer(path=EXTRACTED):
    """The sequencer as extracted from its routed layout, which spice/afe_core.spice includes."""
    if not path.is_file():
        raise RuntimeError(f"{path} not found; make extracted writes it with signoff extract")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+afe_sequencer\s", text):
        raise RuntimeError(f"{path} holds no subcircuit afe_sequencer")
    return path


def compose(name, corner, params):
    """The bench deck with absolute includes and the corner's models."""
    text = (BENCH / f"{name}.spice").read_text()
    if "afe_core.spice" in text:
        extracted_sequencer()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: f".include {(BENCH / m[1]).resolve()}", body)
    extra = "".join(f".param {key}={value}\n" for key, value in params.items())
    body = re.sub(r"(?m)^\.end\s*$", lambda m: extra + ".end", body)
    return f"{title}\n{kit.header(corner)}{body}"


def simulate(name, corner, folder, params=None):
    wall = time.time()
    print(f"demo: running {name} at {corner} in {folder}", flush=True)
    log = kit.run(compose(name, corner, params or {}), folder, timeout=3600)
    print(f"demo: {name} finished after {time.time() - wall:.0f} s of wall time", flush=True)
    return log


def plot_wake(path, picture, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(path)
    time_us = data[:, 0] * 1e6
    difference = (data[:, 1] - data[:, 3]) * 1e3
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    axes[0].plot(time_us, difference, lw=0.8)
    axes[0].set(xlim=(0, 60), xlabel="time (us)", ylabel="outp - outn (mV)", title="first 60 us")
    axes[1].semilogx(time_us, difference, lw=0.8)
    axes[1].set(xlabel="time (us)", ylabel="outp - outn (mV)", title="whole run")
    for axis in axes:
        axis.axvline(26, color="grey", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    plt.close(figure)


def plot_read(path, picture, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(path)
    time_us = data[:, 0] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
    axes[0].plot(time_us, (data[:, 5] - data[:, 7]) * 1e3, lw=0.8)
    axes[0].set(ylabel="inp - inn (mV)")
    axes[1].plot(time_us, (data[:, 1] - data[:, 3]) * 1e3, lw=0.8)
    axes[1].set(ylabel="outp - outn (mV)", xlabel="time (us)")
    for axis in axes:
        axis.axvspan(30, 90, color="C1", alpha=0.08)
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default=str(kit.ROOT / "build/demo"))
    parser.add_argument("--servo-start", type=int, default=0, choices=[0, 1])
    args = parser.parse_args()
    out = Path(args.out)

    # Run the tone read and the wake-up side by side, one ngspice process each
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(simulate, "read", args.corner, out / "read"),
                pool.submit(simulate, "wake", args.corner, out / "wake", {"servo_start": args.servo_start})]
        for run in runs:
            run.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"demo: both runs took {used:.0f} s of CPU time", flush=True)

    # Tone read through wake-up
    folder = out / "read"
    time_s, (outp, outn, inp, inn) = measure.load(folder / "read.dat", 4)
    gain = 20 * np.log10(measure.tone(time_s, outp - outn, 100e3, 30e-6, 90e-6) / measure.tone(time_s, inp - inn, 100e3, 30e-6, 90e-6))
    print(f"read.gain_db = {gain:.3f}  ({SOURCE}, {args.corner}, tools/demo.py)")
    plot_read(folder / "read.dat", out / "read.png", f"Tone read at {args.corner}: 1 mV at 100 kHz, gain {gain:.2f} dB ({SOURCE}, make demo)")

    # Wake-up with the servo capacitor discharged or at the opposite rail
    folder = out / "wake"
    time_s, (outp, outn) = measure.load(folder / "wake.dat", 2)
    error, final = measure.wake_error(time_s, outp - outn, 26e-6, 0.1e-3)
    print(f"wake.error_mv = {error * 1e3:.3f}  final {final * 1e3:.2f} mV  ({SOURCE}, {args.corner}, servo_start {args.servo_start})")
    plot_wake(folder / "wake.dat", out / "wake.png",
              f"Wake-up at {args.corner}, servo_start {args.servo_start}: error {error * 1e3:.2f} mV after 25 us ({SOURCE}, make demo)")
    print(f"demo: plots {out / 'read.png'} and {out / 'wake.png'}")


if __name__ == "__main__":
    main()
