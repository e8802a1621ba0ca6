"""dahgm command line"""

import argparse
import sys

from . import design, netcheck


def check_netlist(args):
    devices = netcheck.check(args.netlist)
    print(f"{args.netlist}: {len(devices)} MOS devices, widths and lengths within range")


def check_design(args):
    design.load(args.design)
    print(f"{args.design}: kit and devices read")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dahgm", description="gm/ID sizing for the dahgm blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check-netlist", help="check MOS sizes of a generated netlist")
    command.add_argument("netlist")
    command.set_defaults(run=check_netlist)

    command = commands.add_parser("check-design", help="read a design file and check its kit")
    command.add_argument("design")
    command.set_defaults(run=check_design)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (netcheck.NetlistError, design.DesignError) as error:
        print(f"dahgm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
