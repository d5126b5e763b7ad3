#!/usr/bin/env python3
"""Run a block testbench at one corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


def build(deck_path, corner, mismatch=False, seed=1):
    text = Path(deck_path).read_text().replace("$ROOT", str(kit.ROOT))
    title, _, body = text.partition("\n")
    extra = f".option seed={seed}\n" if mismatch else ""
    return f"{title}\n{kit.header(corner, mismatch)}{extra}{body}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    parser.add_argument("--mismatch", type=int, default=0, help="seed of one mismatch sample, 0 for none")
    parser.add_argument("--out", default="")
    args = parser.parse_args()
    name = Path(args.deck).stem
    folder = Path(args.out or kit.ROOT / "build/blocks" / f"{name}_{args.corner}{'_mc%d' % args.mismatch if args.mismatch else ''}")
    print(f"runblock: {args.deck} at {args.corner} in {folder}", flush=True)
    log = kit.run(build(args.deck, args.corner, bool(args.mismatch), args.mismatch), folder)
    for key, value in kit.values(log).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
