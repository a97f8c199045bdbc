# ==============================================================================
#  cli.py -- the coldstart command
# ==============================================================================

import argparse
import sys

from . import timing
from .schematic import cp_stage1, xschem

GENERATOR = "coldstart generate"


def generate(arguments):
    sizes = cp_stage1.load_sizes(arguments.sizes)
    devices = cp_stage1.devices(sizes)
    xschem.schematic(f"{arguments.out}/cp_stage1.sch", cp_stage1.PORTS, devices, GENERATOR)
    xschem.symbol(f"{arguments.out}/cp_stage1.sym", cp_stage1.PORTS, GENERATOR)


def netlist(arguments):
    xschem.netlist(arguments.schematic, arguments.out)


def cost(arguments):
    costs = timing.read_bench(arguments.folder, arguments.corners)
    print(timing.table(costs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coldstart")
    verbs = parser.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("generate", help="schematic and symbol of cp_stage1")
    verb.add_argument("--sizes", default="designs/cp_stage1.toml")
    verb.add_argument("--out", default="xschem")
    verb.set_defaults(run=generate)

    verb = verbs.add_parser("netlist", help="netlist a schematic through xschem")
    verb.add_argument("schematic")
    verb.add_argument("out")
    verb.set_defaults(run=netlist)

    verb = verbs.add_parser("timing", help="seconds per time point of a bench's runs")
    verb.add_argument("folder", help="the bench's run folder, one subfolder a corner")
    verb.add_argument("corners", nargs="+")
    verb.set_defaults(run=cost)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (xschem.GeneratorError, timing.TimingError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
