import argparse
import sys
import time
from pathlib import Path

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


def _tables(args):
    kits = list(dict.fromkeys(args.kits))
    for name in kits:
        find_kit(name)
    from .charts import draw
    from .tables import build
    started = time.monotonic()
    for path in build(kits, args.build, args.jobs):
        print(path)
    for name in kits:
        for path in draw(name, args.build):
            print(path)
    print(f"tables of {', '.join(kits)} built in {time.monotonic() - started:.0f} s")


def _cycle(args):
    from .cycle import run
    run(args.kit, args.point, args.bench)


def _loop(args):
    from .loop import run
    run(args.kit, args.bench, args.integrator)


def _mc500(args):
    from .mc500 import run
    runs, path = run(list(dict.fromkeys(args.kits)), jobs=args.jobs)
    for stats, *_ in runs:
        print(f"{stats.kit}: {stats.count} samples, mean {stats.mean:.3f} mV, sigma {stats.sigma:.3f} mV, "
              f"mean +- 3 sigma {stats.lower:.3f} to {stats.upper:.3f} mV, {stats.outside} outside the limit")
    print(path)


def _margins(args):
    from .margins import check
    report, misses = check(args.kit, args.point, args.build)
    print(report, end="")
    if misses:
        raise WeyrError("design checks missed: " + "; ".join(misses))


def _model(args):
    from .model import read
    from .study import study
    kits = list(dict.fromkeys(args.kits or ["sky130", "sg13g2"]))
    loops = [read(name, args.system) for name in kits]
    started = time.monotonic()
    build = Path(args.build or "build") / "model"
    text, _, paths = study(loops, build)
    (build / "report.md").write_text(text)
    print(text, end="")
    for path in paths + [build / "report.md"]:
        print(path)
    print(f"loop model of {', '.join(kits)} run in {time.monotonic() - started:.0f} s")


def _predict(args):
    from .predict import TOLERANCE, predict
    corners = args.corner.split(",") if args.corner else None
    report, misses = predict(args.kit, args.point, args.build, corners, args.jobs)
    print(report, end="")
    if misses:
        raise WeyrError(f"prediction missed by more than {TOLERANCE:.0%}: " + "; ".join(misses))


def _size(args):
    from .size import size
    sizing, paths, misses = size(args.kit, args.system, args.tables, args.out, args.report)
    for path in paths:
        print(path)
    # the point is still written, so that the misses can be simulated and listed as pending
    for miss in misses:
        print(f"weyr: {sizing.kit.name}: {miss}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weyr", description="first integrator of a linear-exponential incremental ADC")
    steps = parser.add_subparsers(dest="step", required=True)

    netlist = steps.add_parser("netlist", help="OTA netlist and testbenches from the design point")
    netlist.set_defaults(run=_netlist)

    layout = steps.add_parser("layout", help="OTA layout as Magic Tcl, run by Magic")
    layout.set_defaults(run=_layout)

    margins = steps.add_parser("margins", help="saturation margins and chopper on-resistance at every corner "
                                             "and crossing of the range")
    margins.set_defaults(run=_margins)

    cycle = steps.add_parser("cycle", help="the cycle testbench at one corner, as signoff's command runs it")
    cycle.add_argument("kit")
    cycle.add_argument("--point", help="design point (default design/KIT/point.toml)")
    cycle.add_argument("--bench", help="testbench written by weyr netlist (default build/KIT/benches/cycle.sp)")
    cycle.set_defaults(run=_cycle)

    loop_bench = steps.add_parser("loop", help="the loop testbench with the OTA that signoff gives in the "
                                              "integrator's schematic, as signoff's command runs it")
    loop_bench.add_argument("kit")
    loop_bench.add_argument("--bench", help="testbench written by weyr netlist (default build/KIT/benches/loop.sp)")
    loop_bench.add_argument("--integrator", help="schematic of the integrator (default "
                                                 "build/KIT/netlist/integrator.spice)")
    loop_bench.set_defaults(run=_loop)

    mc500 = steps.add_parser("mc500", help="the offset testbench over 500 mismatch samples, with its statistics")
    mc500.add_argument("kits", nargs="+", metavar="kit")
    mc500.add_argument("--jobs", type=int, help="cores for signoff sim (default: signoff's choice)")
    mc500.set_defaults(run=_mc500)

    loop = steps.add_parser("model", help="loop model: decimation weights, full scale per kit, SQNR and SNDR study")
    loop.add_argument("kits", nargs="*", metavar="kit", help="kits (default sky130 sg13g2)")
    loop.add_argument("--system", help="design parameters (default design/system.toml)")
    loop.add_argument("--build", help="build folder (default build); plots and tables go to BUILD/model")
    loop.set_defaults(run=_model)

    tables = steps.add_parser("tables", help="gm/ID tables and design charts at every corner")
    tables.add_argument("kits", nargs="+", metavar="kit")
    tables.add_argument("--build", help="build folder (default build); tables go to BUILD/KIT/gmid")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    tables.set_defaults(run=_tables)

    sizing = steps.add_parser("size", help="capacitors and OTA from the budgets and the gm/ID tables")
    sizing.add_argument("kit")
    sizing.add_argument("--system", help="design parameters (default design/system.toml)")
    sizing.add_argument("--tables", help="build folder that holds KIT/gmid (default build)")
    sizing.add_argument("--out", help="design point to write (default design/KIT/point.toml)")
    sizing.add_argument("--report", help="sizing report to write (default doc/sizing_KIT.md)")
    sizing.set_defaults(run=_size)

    predict = steps.add_parser("predict", help="predicted DC gain and GBW of the OTA against the loop testbench at "
                                               "every corner, with the OTA as it is signed off")
    predict.add_argument("kit")
    predict.add_argument("--point", help="design point (default design/KIT/point.toml)")
    predict.add_argument("--build", help="output folder, emptied first (default build/KIT/predict)")
    predict.add_argument("--corner", help="these corners, with commas between them (default every corner)")
    predict.add_argument("-j", "--jobs", type=int, help="cores for signoff sim")
    predict.set_defaults(run=_predict)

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
