# ==============================================================================
#  cli.py -- the coldstart command
# ==============================================================================

import argparse
import os
import sys

from . import benches, crosscheck, extract, proof, simulate, sizing, timing
from .gmid import GmidError
from .gmid import capacitor_sweep
from .gmid import sweep as gmid
from .schematic import cp_stage1, drivers, pump, xschem

GENERATOR = "coldstart generate"


def generate(arguments):
    # every input is read and checked before the first file is written
    sizes = cp_stage1.load_sizes(arguments.sizes)
    devices = cp_stage1.devices(sizes)
    sized = pump.load_sized(arguments.sized)
    cell = pump.cp_dbb(sized)
    kit, corners = gmid.corners()
    limit = sizing.rules.mim_rules(os.environ.get("PDK_ROOT", ""), kit).total_max
    pump.check_mim(cell, limit)
    driver = drivers.clk_drv(sized)
    total = pump.mim_area(cell) + pump.mim_area(driver)
    if total > limit:
        raise xschem.GeneratorError(f"cp_dbb and clk_drv hold {total:.1f} um2 of MIM, above "
                                    f"rule MIM.gR ({limit:g} um2)")
    frequencies = clock_table(sized, corners)
    junctions, margins = pump.junctions(cell), pump.margins(cell)
    texts = benches.decks(frequencies, junctions, margins)
    # the driver benches hold the drivers' junctions and wells too
    junctions += benches.drivers.on_driver(pump.junctions(driver))
    margins += benches.drivers.on_driver(pump.margins(driver))
    texts.update(benches.drivers.decks(frequencies, junctions, margins))

    xschem.schematic(f"{arguments.out}/cp_stage1.sch", cp_stage1.PORTS, devices, GENERATOR)
    xschem.symbol(f"{arguments.out}/cp_stage1.sym", cp_stage1.PORTS, GENERATOR)
    xschem.schematic(f"{arguments.out}/cp_dbb.sch", cell.ports, cell.devices, GENERATOR)
    xschem.symbol(f"{arguments.out}/cp_dbb.sym", cell.ports, GENERATOR)
    xschem.schematic(f"{arguments.out}/clk_drv.sch", driver.ports, driver.devices, GENERATOR)
    xschem.symbol(f"{arguments.out}/clk_drv.sym", driver.ports, GENERATOR)
    pump.isolbox_netlist(cell, arguments.isolbox_netlist, GENERATOR)
    pump.isolbox_netlist(driver, arguments.driver_isolbox_netlist, GENERATOR)
    benches.write_decks(arguments.benches, texts)


def clock_table(sized, corners):
    """Clock frequency by corner temperature, from the sized file and CORNERS."""
    clocks = sized.get("clock_hz")
    if not isinstance(clocks, dict):
        raise xschem.GeneratorError("sized file: no clock_hz table")
    table = {}
    for name, (_, temp) in corners.items():
        if name not in clocks:
            raise xschem.GeneratorError(f"sized file: no clock frequency at {name}")
        table[temp] = clocks[name]
    return table


def netlist(arguments):
    xschem.netlist(arguments.schematic, arguments.out)


def cost(arguments):
    costs = timing.read_bench(arguments.folder, arguments.corners)
    print(timing.table(costs))


def kpex(arguments):
    text, notes = extract.convert(arguments.source, arguments.ports.split(), arguments.mim_from)
    for note in notes:
        print(f"coldstart kpex: {note}", file=sys.stderr)
    extract.write(text, arguments.target)


def cross(arguments):
    corners, specs, decks = crosscheck.load_config(arguments.config)
    rows = crosscheck.rows_of(specs, arguments.benches)
    reference = crosscheck.signoff_values(arguments.values)
    pending = crosscheck.pending_keys(arguments.pending)
    crosscheck.check_reference(rows, corners, reference)
    pdk_root = os.environ.get("PDK_ROOT", "")

    measured = crosscheck.measure(rows, corners, decks, arguments.netlist,
                                  f"{arguments.out}/isolbox_netlist", pdk_root)
    lines, failures = crosscheck.judge(rows, corners, measured, reference, pending)
    print("\n".join(lines))
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coldstart")
    verbs = parser.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("generate", help="schematics, symbols and benches")
    verb.add_argument("--sizes", default="designs/cp_stage1.toml")
    verb.add_argument("--sized", default="build/startup.sized.json")
    verb.add_argument("--out", default="xschem")
    verb.add_argument("--isolbox-netlist", default="build/netlist/cp_dbb_isolbox.spice")
    verb.add_argument("--driver-isolbox-netlist", default="build/netlist/clk_drv_isolbox.spice")
    verb.add_argument("--benches", default="benches")
    verb.set_defaults(run=generate)

    verb = verbs.add_parser("netlist", help="netlist a schematic through xschem")
    verb.add_argument("schematic")
    verb.add_argument("out")
    verb.set_defaults(run=netlist)

    verb = verbs.add_parser("timing", help="seconds per time point of a bench's runs")
    verb.add_argument("folder", help="the bench's run folder, one subfolder a corner")
    verb.add_argument("corners", nargs="+")
    verb.set_defaults(run=cost)

    verb = verbs.add_parser("kpex", help="klayout-pex netlist to the cell's netlist")
    verb.add_argument("source", help="kpex *_k25d_pex_netlist.spice")
    verb.add_argument("target")
    verb.add_argument("--ports", required=True, help="port order of the cell")
    verb.add_argument("--mim-from", metavar="SCHEMATIC",
                      help="take the cap_cmim units of this netlist back as devices")
    verb.set_defaults(run=kpex)

    verb = verbs.add_parser("crosscheck", help="stage rows on the netlist with isolbox junctions")
    verb.add_argument("--config", required=True, help="signoff configuration")
    verb.add_argument("--benches", required=True, nargs="+")
    verb.add_argument("--netlist", required=True, nargs="+", help="netlists with the isolboxes")
    verb.add_argument("--values", required=True, help="signoff's spec/values.csv")
    verb.add_argument("--pending", required=True)
    verb.add_argument("--out", required=True, help="run folder")
    verb.set_defaults(run=cross)

    gmid.register(verbs)
    capacitor_sweep.register(verbs)
    proof.register(verbs)
    sizing.register(verbs)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (xschem.GeneratorError, benches.BenchError, timing.TimingError, extract.ExtractError,
            simulate.SimulateError, crosscheck.CrosscheckError, GmidError,
            sizing.SizingError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
