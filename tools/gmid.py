#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
    "pfet_01v8": "p",
}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 5.0
VDS = 0.6
COLUMNS = ["vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth"]


def deck(device, length, corner):
    polarity = DEVICES[device]
    inst = f"m.xm1.msky130_fd_pr__{device}"
    if polarity == "n":
        fet = f"xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}"
        supplies = f"vd d 0 {VDS}\nvg g 0 0"
    else:
        fet = f"xm1 d g s s sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}"
        supplies = f"vs s 0 1.8\nvd d s {-VDS}\nvg g s 0"
    sweep = "vg 0 1.2 0.005" if polarity == "n" else "vg 0 -1.5 -0.005"
    return f"""* gm/ID sweep {device} L={length} {corner}
{kit.header(corner)}
{supplies}
{fet}
.option gmin=1e-15
.control
save v(g) @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
dc {sweep}
wrdata sweep.dat v(g) @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
.endc
.end
"""


def sweep(job):
    device, length, corner, out = job
    folder = out / "runs" / f"{device}_{length}_{corner}"
    kit.run(deck(device, length, corner), folder)
    data = np.loadtxt(folder / "sweep.dat")
    vgs = data[:, 1] if DEVICES[device] == "n" else 1.8 - data[:, 1]
    current, gm, gds, cgg, vth = (np.abs(data[:, k]) for k in (3, 5, 7, 9, 11))
    keep = current > 1e-13
    table = np.column_stack([vgs, current / WIDTH, gm / current, gm / np.maximum(gds, 1e-30),
                             gm / (2 * np.pi * np.maximum(cgg, 1e-30)), vth])[keep]
    name = out / f"{device}_L{length:g}_{corner}.tsv"
    np.savetxt(name, table, header="\t".join(COLUMNS), delimiter="\t", fmt="%.6g")
    return name


def lookup(device, length, corner, gm_id, folder=None):
    """Current density (A/um), gm/gds and VGS at one gm/ID, from a built table."""
    folder = Path(folder or kit.ROOT / "build/gmid")
    path = folder / f"{device}_L{length:g}_{corner}.tsv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: run tools/gmid.py first")
    table = np.loadtxt(path)

    # Keep the branch above the gm/ID peak; below it the leakage floor folds the curve back
    table = table[table[:, 0] >= table[np.argmax(table[:, 2]), 0]]
    order = np.argsort(table[:, 2])
    ratio = table[order, 2]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratio[0]:.1f} to {ratio[-1]:.1f} for {device}")
    return {name: float(np.interp(gm_id, ratio, table[order, k])) for k, name in enumerate(COLUMNS)}


def plot(out, picture, source=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Check every table before drawing
    tables = {(device, length): out / f"{device}_L{length:g}_tt.tsv" for device in DEVICES for length in (0.5, 2.0, 8.0)}
    missing = [str(path) for path in tables.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"{len(missing)} gm/ID tables missing, first {missing[0]}: run tools/gmid.py without --plot-only first")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for device, style in zip(DEVICES, ["-", "--", "-.", ":"]):
        for length, color in zip([0.5, 2.0, 8.0], ["C0", "C1", "C2"]):
            table = np.loadtxt(tables[device, length])
            table = table[table[:, 0] >= table[np.argmax(table[:, 2]), 0]]
            axes[0].semilogy(table[:, 2], table[:, 1], style, color=color, lw=1,
                             label=f"{device} L={length:g}" if length == 0.5 or device == "nfet_01v8" else None)
            axes[1].plot(table[:, 2], table[:, 3], style, color=color, lw=1)
    axes[0].set(xlabel="gm/ID (1/V)", ylabel="ID/W (A/um)", xlim=(3, 30))
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", xlim=(3, 30), yscale="log")
    axes[0].legend(fontsize=6)
    title = "SKY130 gm/ID at tt, 27 C, VDS 0.6 V, from the schematic device models by tools/gmid.py"
    title += f" ({source})" if source else ""
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=90, metadata={"Title": title, "Software": "tools/gmid.py"})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build/gmid"))
    parser.add_argument("--plot", default="")
    parser.add_argument("--plot-only", action="store_true", help="draw the plot from the tables in --out, without sweeping")
    parser.add_argument("--source", default="", help="the run that made the tables, for the plot's title")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    if args.plot_only:
        if not args.plot:
            parser.error("--plot-only needs --plot")
        plot(out, Path(args.plot), args.source)
        print(f"gmid: plot {args.plot} from the tables in {out}")
        return
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, length, corner, out) for device in DEVICES for length in LENGTHS for corner in kit.CORNERS]
    print(f"gmid: {len(jobs)} sweeps into {out}", flush=True)
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for name in pool.map(sweep, jobs):
            print(f"gmid: wrote {name.name}", flush=True)
    if args.plot:
        plot(out, Path(args.plot), args.source)
        print(f"gmid: plot {args.plot}")


if __name__ == "__main__":
    main()
