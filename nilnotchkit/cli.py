"""nilnotchkit command line"""

import argparse
import json
import sys
from pathlib import Path

from nilnotchkit.kit import KIT, KitError


def _factor(name):
    def parse(text):
        from nilnotchkit.scaling import engine
        try:
            return engine.check_factor(name, text)
        except ValueError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return parse


def _study(commands, name, about, doc_help, runs, runs_help):
    """A study command: --json, --doc, its run folder, y1, y2 and the kit."""
    study = commands.add_parser(name, help=about)
    study.add_argument("--json", action="store_true", help="print one JSON object")
    study.add_argument("--doc", type=Path, help=doc_help)
    study.add_argument("--runs", type=Path, default=Path("build/runs") / runs, help=runs_help)
    study.add_argument("--y1", type=_factor("y1"), default=1.0, help="impedance factor of OA1's integrator")
    study.add_argument("--y2", type=_factor("y2"), default=1.0, help="impedance factor of OA2's integrator")
    study.add_argument("--kit", default=KIT)


def _show(result, as_json):
    if as_json:
        print(json.dumps(result, indent=2))
    else:
        for key, value in result.items():
            print(f"{key} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nilnotchkit")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw every primitive and write its netlist")
    build.add_argument("--root", default=".", help="project root (default: here)")
    build.add_argument("--kit", default=KIT)
    decks = commands.add_parser("benches", help="write the generated bench decks")
    decks.add_argument("--root", default=".", help="project root (default: here)")
    decks.add_argument("--out", type=Path, help="write them here instead of benches/")
    decks.add_argument("--kit", default=KIT)
    _study(commands, "scaling", "element values of the notch, scaled for DR and impedance",
           "write the scaling study, with its ngspice histogram, here", "scaling",
           "run folder of the histogram's ngspice run")
    _study(commands, "noise", "resistor noise of the notch: (7) and (8), exact, ngspice, DR",
           "write the noise study and its plot here", "noise", "run folder of the .noise runs")
    page = commands.add_parser("ota-doc", help="run the OTA and bias benches and write the tables of doc/ota.md")
    page.add_argument("--page", type=Path, default=Path("doc/ota.md"), help="the page to rewrite")
    page.add_argument("--runs", type=Path, default=Path("build/runs/doc"), help="folder for the runs")
    page.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    page.add_argument("--kit", default=KIT)
    notch_page = commands.add_parser("notch-doc", help="run the notch benches and write the tables and plot of doc/notch.md")
    notch_page.add_argument("--page", type=Path, default=Path("doc/notch.md"), help="the page to rewrite")
    notch_page.add_argument("--runs", type=Path, default=Path("build/runs/doc/notch"), help="folder for the runs")
    notch_page.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    notch_page.add_argument("--kit", default=KIT)
    compare = commands.add_parser("compare", help="run every notch bench on both OTA output stages and write "
                                                  "their comparison into doc/ota.md")
    compare.add_argument("--page", type=Path, default=Path("doc/ota.md"), help="the page to rewrite")
    compare.add_argument("--folder", type=Path, default=Path("build/variants"), help="folder for the copies and runs")
    compare.add_argument("--jobs", type=int, help="cores for each signoff sim (default: all)")
    compare.add_argument("--kit", default=KIT)
    product = commands.add_parser("corners", help="write the configuration of the full corner product")
    product.add_argument("--out", type=Path, default=Path("build/corners.toml"), help="the configuration to write")
    product.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)

    from nilnotchkit import kit, sim
    from nilnotchkit.blocks.point import PointError
    from nilnotchkit.primitives import params
    from nilnotchkit.scaling.network import ScalingError
    try:
        kit.kit_root(args.kit)
        if args.command == "build":
            from nilnotchkit.primitives.build import build as build_primitives
            names = build_primitives(Path(args.root))
            print(f"built {len(names)} cells: {' '.join(names)}")
            from nilnotchkit.blocks import build as blocks
            for path in blocks.netlists(Path(args.root)):
                print(f"wrote {path}")
        elif args.command == "benches":
            from nilnotchkit.blocks import build as blocks
            for path in blocks.decks(Path(args.root), args.out):
                print(f"wrote {path}")
        elif args.command == "scaling":
            from nilnotchkit.scaling import report
            if args.doc:
                print(f"wrote {report.write_doc(args.doc, args.runs / 'histogram', args.y1, args.y2)}")
            else:
                _show(report.summary(args.y1, args.y2, args.kit), args.json)
        elif args.command == "noise":
            from nilnotchkit.scaling import noisereport
            if args.doc:
                print(f"wrote {noisereport.write_doc(args.doc, args.runs, args.y1, args.y2)}")
            else:
                _show(noisereport.summary(args.y1, args.y2, args.runs, args.kit), args.json)
        elif args.command == "notch-doc":
            from nilnotchkit.blocks import notchdoc
            print(f"wrote {notchdoc.write_doc(args.page, args.runs, args.jobs)}")
        elif args.command == "corners":
            from nilnotchkit.blocks import corners
            path, count = corners.write(args.out)
            print(f"wrote {path}: {count} corners beside the specification's")
        elif args.command == "compare":
            from nilnotchkit.blocks import variants
            print(f"wrote {variants.write_doc(args.page, args.folder, args.jobs)}")
        elif args.command == "ota-doc":
            from nilnotchkit.blocks import otadoc
            print(f"wrote {otadoc.write_doc(args.page, args.runs, args.jobs)}")
    except (KitError, params.ParameterError, PointError, ScalingError, sim.SimError) as error:
        print(f"nilnotchkit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
