import argparse
import sys
from pathlib import Path

from padweave.benches import dc, tran
from padweave.benches.sine import sine_bench

BENCHES = {**dc.BENCHES, **tran.BENCHES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.benches")
    kinds = parser.add_subparsers(dest="kind", required=True)
    sine = kinds.add_parser("sine", help="clock, data and .tran card of a coherent sine")
    sine.add_argument("--m", type=int, required=True)
    sine.add_argument("--n", type=int, required=True)
    sine.add_argument("--fs", type=float, required=True)
    sine.add_argument("--warmup", type=int, default=0)
    sine.add_argument("--step", type=float)
    sine.add_argument("--out", type=Path, required=True)
    for name in BENCHES:
        kinds.add_parser(name, help=f"code sources and analysis of the {name} bench") \
            .add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.kind == "sine":
            text = sine_bench(args.m, args.n, args.fs, args.warmup, args.step)
        else:
            text = BENCHES[args.kind]()
    except ValueError as error:
        print(f"padweave.benches: refused: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
