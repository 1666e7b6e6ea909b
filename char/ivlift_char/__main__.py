import argparse
import sys
from pathlib import Path

from . import CharacteriserError, liberty


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ivlift_char", description="Characterise the Ivlift cells and write their Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("liberty", help="write the Liberty file of one corner")
    writer.add_argument("--corner", required=True, help="corner name, as in signoff/ivlift.limits.toml")
    writer.add_argument("--out", required=True, type=Path, help="Liberty file to write")
    writer.add_argument("--cell", action="append", dest="cells", help="cell to include, repeatable (default: every cell)")
    writer.add_argument("--root", type=Path, default=Path("."), help="project root (default: the current folder)")
    args = parser.parse_args(argv)

    try:
        liberty.write(args.out, args.corner, args.cells, args.root)
    except CharacteriserError as error:
        print(f"ivlift_char: error: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
