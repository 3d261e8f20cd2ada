"""nilnotchkit command line"""

import argparse
import sys
from pathlib import Path

from nilnotchkit.kit import KIT, KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nilnotchkit")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw every primitive and write its netlist")
    build.add_argument("--root", default=".", help="project root (default: here)")
    build.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)

    from nilnotchkit import kit
    from nilnotchkit.primitives import params
    try:
        kit.kit_root(args.kit)
        if args.command == "build":
            from nilnotchkit.primitives.build import build as build_primitives
            names = build_primitives(Path(args.root))
            print(f"built {len(names)} cells: {' '.join(names)}")
    except (KitError, params.ParameterError) as error:
        print(f"nilnotchkit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
