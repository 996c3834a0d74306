import argparse
import sys

from . import WeyrError
from .kits import kit as find_kit


def _netlist(args):
    from .netlist import write
    find_kit(args.kit)
    for path in write(args.kit, args.point, args.build):
        print(path)


def _layout(args):
    from .layout import build
    find_kit(args.kit)
    for path in build(args.kit, args.point, args.build):
        print(path)


def _margins(args):
    from .margins import check
    report, misses = check(args.kit, args.point, args.build)
    print(report, end="")
    if misses:
        raise WeyrError("design checks missed: " + "; ".join(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weyr", description="first integrator of a linear-exponential incremental ADC")
    steps = parser.add_subparsers(dest="step", required=True)

    netlist = steps.add_parser("netlist", help="OTA netlist and testbenches from the design point")
    netlist.set_defaults(run=_netlist)

    layout = steps.add_parser("layout", help="OTA layout as Magic Tcl, run by Magic")
    layout.set_defaults(run=_layout)

    margins = steps.add_parser("margins", help="saturation margins and chopper on-resistance at every corner")
    margins.set_defaults(run=_margins)

    for step in (netlist, layout, margins):
        step.add_argument("kit")
        step.add_argument("--point", help="design point (default design/KIT/point.toml)")
        step.add_argument("--build", help="output folder (default build/KIT)")

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except WeyrError as error:
        print(f"weyr: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
