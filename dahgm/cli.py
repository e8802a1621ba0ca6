"""dahgm command line"""

import argparse
import sys

from . import design, lut, netcheck
from .nodecap import NodeCapError
from .report import ReportError
from .size import SizeError


def check_netlist(args):
    devices = netcheck.check(args.netlist)
    print(f"{args.netlist}: {len(devices)} MOS devices, widths and lengths within range")


def check_design(args):
    design.load(args.design)
    print(f"{args.design}: kit and devices read")


def build_tables(args):
    lut.build(root=args.out, jobs=args.jobs)


def plot_tables(args):
    from . import plot

    corners = [(corner, temp) for corner, temp in lut.CORNERS
               if args.corner in (None, corner) and args.temp in (None, temp)]
    if not corners:
        raise lut.LutError(f"no table is built for corner {args.corner or 'any'} at "
                           f"{'any temperature' if args.temp is None else f'{args.temp} C'}")
    for width in args.widths:
        lut.width_for(width)
    for path in plot.plot(root=args.tables, out=args.out, corners=corners, widths=args.widths):
        print(f"plot: {path}")


def look_up(args):
    table = lut.open_table(args.device, args.corner, args.temp, args.finger_width, args.tables)
    if args.vgs is not None:
        value = table.look_up_switch(args.output, VGS=args.vgs, L=args.l, VSB=args.vsb,
                                     fingers=args.fingers)
    else:
        if args.gm_id is None or args.vds is None:
            raise lut.LutError("a gm/ID lookup needs --gm-id and --vds; a switch lookup needs --vgs")
        value = table.look_up(args.output, GM_ID=args.gm_id, L=args.l, VDS=args.vds, VSB=args.vsb,
                              fingers=args.fingers)
    print(f"{args.output} = {value:.6g}  ({table!r})")


def report_block(args):
    from . import predict, report

    if args.block != "flash_comparator":
        raise design.DesignError(f"no predictions for block '{args.block}'; the tool predicts "
                                 "flash_comparator only")
    data = design.load_flash_comparator(args.design)
    # the signed-off block is drawn from the sizing, so the models take its devices
    sizing = design.load_sizing(args.sizing)
    data["device"] = sizing["device"]
    print(f"report: devices of {args.sizing} ({sizing.get('chosen', 'unnamed')})")
    predicted = predict.predictions(data, root=args.tables, stream=sys.stdout)
    points = report.read_values(args.values, {row for row, _, _ in predicted})
    listed = report.read_pending(args.pending, args.block)
    lines, problems = report.compare(predicted, points, listed)
    problems += report.read_sizing_row(args.pending, args.sizing, sizing.get("meets_targets"))
    print(report.table(lines))
    misses = sum(1 for line in lines if line[-1])
    print(f"{len(lines)} points compared, {misses} beyond {report.LIMIT:.0%}")
    if problems:
        raise report.ReportError("\n".join(problems))


def size_block(args):
    from . import size

    if args.block != "flash_comparator":
        raise design.DesignError(f"no sizing for block '{args.block}'; the tool sizes "
                                 "flash_comparator only")
    data = design.load_flash_comparator(args.design)
    chosen = size.size(data, args.design, root=args.tables, stream=sys.stdout, jobs=args.jobs, best=args.best)
    size.write(args.out, chosen, size.read_targets(data, args.design), data, args.design)
    if chosen.meets:
        print(f"size: {chosen.label} meets every target ({chosen.why}); wrote {args.out}")
    else:
        print(f"size: NO CANDIDATE MEETS EVERY TARGET; the best ({chosen.label}) predicts "
              f"{size.summary(chosen.result)}; {chosen.why}; wrote it to {args.out} as asked by --best, "
              "marked as not meeting its targets")


def node_capacitance(args):
    from . import nodecap

    data = design.load(args.design)
    limit = data.get("limits", {}).get("summing_node_ff") if isinstance(data.get("limits"), dict) else None
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0:
        raise design.DesignError(f"{args.design}: limits.summing_node_ff must be a positive number "
                                 f"of fF, got {limit!r}")
    nets = ["s1", "s2", "cs", "clki", "o1", "o2"]
    wired = nodecap.wiring(args.extracted, nets)
    devices = nodecap.devices(args.schematic, nets, corner=args.corner, kit=data["kit"])
    totals = {net: wired[net] + devices[net] for net in nets}
    print(f"{'net':6s} {'wiring':>8s} {'devices':>8s} {'total':>8s}  (fF, {args.corner}, end of reset)")
    for net in nets:
        print(f"{net:6s} {wired[net] * 1e15:8.2f} {devices[net] * 1e15:8.2f} {totals[net] * 1e15:8.2f}")
    net, total = nodecap.worst({name: totals[name] for name in ("s1", "s2")})
    verdict = "within" if total <= limit * 1e-15 else "over"
    print(f"summing node {net}: {total * 1e15:.2f} fF, {verdict} the design file's limit of {limit:g} fF")
    if verdict == "over":
        raise nodecap.NodeCapError(f"summing node {net} carries {total * 1e15:.2f} fF, more than "
                                   f"limits.summing_node_ff = {limit:g} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dahgm", description="gm/ID sizing for the dahgm blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check-netlist", help="check MOS sizes of a generated netlist")
    command.add_argument("netlist")
    command.set_defaults(run=check_netlist)

    command = commands.add_parser("check-design", help="read a design file and check its kit")
    command.add_argument("design")
    command.set_defaults(run=check_design)

    command = commands.add_parser("lut", help="sweep the devices and write the gm/ID tables")
    command.add_argument("--out", default=str(lut.ROOT), help="table folder (default build/lut)")
    command.add_argument("--jobs", type=int, help="ngspice runs side by side (default: every core)")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("plot", help="draw the gm/ID charts of the tables")
    command.add_argument("--tables", default=str(lut.ROOT))
    command.add_argument("--out", default="build/plots")
    command.add_argument("--corner", help="one process corner (default: every corner)")
    command.add_argument("--temp", type=int, help="one temperature in C (default: every one)")
    command.add_argument("--widths", type=float, nargs="+", default=list(lut.WIDTHS),
                         help="finger widths in um (default: every swept width)")
    command.set_defaults(run=plot_tables)

    command = commands.add_parser("lookup", help="look up one figure in a table")
    command.add_argument("device", help="sg13_lv_nmos or sg13_lv_pmos")
    command.add_argument("output", help=f"one of {', '.join(lut.OUTPUTS)}, or with --vgs "
                                        f"one of {', '.join(lut.SWITCH_OUTPUTS)}")
    command.add_argument("--corner", default="tt")
    command.add_argument("--temp", type=int, default=27)
    command.add_argument("--finger-width", type=float, default=5.0, help="um, one of the swept widths")
    command.add_argument("--l", type=float, required=True, help="length in um")
    command.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    command.add_argument("--vds", type=float, help="V")
    command.add_argument("--vgs", type=float, help="V, for a switch lookup at VDS = 0")
    command.add_argument("--vsb", type=float, default=0.0, help="V")
    command.add_argument("--fingers", type=int, default=1,
                         help="finger count, which the capacitances and gm/Cgg depend on (default 1)")
    command.add_argument("--tables", default=str(lut.ROOT))
    command.set_defaults(run=look_up)

    command = commands.add_parser("report", help="compare a block's predictions with its sign-off")
    command.add_argument("block", help="flash_comparator")
    command.add_argument("--design", default="designs/flash_comparator.toml")
    command.add_argument("--sizing", default="build/flash_comparator/sizing.json",
                         help="the sizing that the signed-off block was drawn from")
    command.add_argument("--values", default="build/signoff/flash_comparator/spec/values.csv")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--tables", default=str(lut.ROOT))
    command.set_defaults(run=report_block)

    command = commands.add_parser("size", help="size a block from the targets in its design file")
    command.add_argument("block", help="flash_comparator")
    command.add_argument("--design", default="designs/flash_comparator.toml")
    command.add_argument("--tables", default=str(lut.ROOT))
    command.add_argument("--out", default="build/flash_comparator/sizing.json")
    command.add_argument("--jobs", type=int, help="candidates judged side by side (default: every core)")
    command.add_argument("--best", action="store_true",
                         help="when no candidate meets every target, write the best one, marked as such")
    command.set_defaults(run=size_block)

    command = commands.add_parser("nodecap", help="capacitance of the flash comparator's summing "
                                  "and clock nodes, wiring from the extraction and devices from the kit")
    command.add_argument("--design", default="designs/flash_comparator.toml")
    command.add_argument("--extracted", default="build/extracted/flash_comparator.spice")
    command.add_argument("--schematic", default="cells/flash_comparator.spice")
    command.add_argument("--corner", default="tt")
    command.set_defaults(run=node_capacitance)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (netcheck.NetlistError, design.DesignError, lut.LutError, ReportError, NodeCapError,
            SizeError) as error:
        print(f"dahgm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
