# ==============================================================================
#  drivers.py -- the clock driver cell clk_drv
# ==============================================================================

from .pump import Cell, GeneratorError, isolbox_around, mim, mos

PORTS  = ("VIN", "PHI", "PHIB", "EN", "VNEG", "CLK", "CLKB", "NWC", "VSS")
NMOS   = "sg13_lv_nmos"
PMOS   = "sg13_lv_pmos"
RAIL   = "VDRV"     # gated driver rail, labelled
WELL   = "NWC"      # capacitor well net, fed here and read by the hold

# role -> model of every device size in the sized file's drivers section
ROLES = {
    "en_p": PMOS, "en_n": NMOS,             # EN inverter, ENB
    "gate_p": PMOS, "gate_n": NMOS,         # supply switch gate, VIN or VNEG
    "switch": PMOS,                         # driver supply switch
    "feed": PMOS,                           # capacitor well feed from VIN
    "hold_p": PMOS, "hold_n": NMOS,         # capacitor well sense
    "nor_p": PMOS, "nor_n": NMOS,           # ENI, EN and the well ready
    "inv_p": PMOS, "inv_n": NMOS,           # ENIB
    "sense_p": PMOS, "sense_n": NMOS,       # other phase low and ENIB low
    "nand_p": PMOS, "nand_n": NMOS,         # phase and the sense
    "shift_p": PMOS, "shift_n": NMOS,       # level shift to VIN and VNEG
    "buf1_p": PMOS, "buf1_n": NMOS,         # boosted buffers
    "buf2_p": PMOS, "buf2_n": NMOS,
    "pre_p": PMOS, "pre_n": NMOS,           # pre-driver of the last stage
    "pull_up": PMOS, "pull_down": NMOS,     # last stage on the driver rail
    "clamp": NMOS,                          # clock clamp while EN is low
    "footer": NMOS,                         # VNEG to the buffers that hold VIN while EN is low
}
START_CAP = "start_cap"    # cmim from VIN to ENIB, holds the clamps on at power-up

# NMOS whose source is VNEG sit in an isolbox whose p-well is VNEG
ON_VNEG = ("gate_n", "shift_n", "buf1_n", "buf2_n", "pre_n", "footer")
FOOT    = "VNL"     # VNEG behind the footer, on while ENI is high

# NMOS that hold VIN while EN is low are two in series: a single narrow NMOS
# leaked about 2.5 nA at ff_70c whatever its length (design notes, section 14)
STACKED = ("en_n", "gate_n", "inv_n", "buf1_n", "pre_n", "footer")


# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

def load(sized):
    """The drivers section of the sized file, checked for every role."""
    drivers = sized.get("drivers")
    if not isinstance(drivers, dict):
        raise GeneratorError("sized file: no drivers section")
    for role in (*ROLES, START_CAP):
        if role not in drivers:
            raise GeneratorError(f"sized file: drivers has no {role}")
    for role, model in ROLES.items():
        if drivers[role].get("model", model) != model:
            raise GeneratorError(f"drivers.{role} is a {drivers[role]['model']}, not {model}")
    return drivers


def clk_drv(sized):
    """Device and isolbox list of the two-phase clock driver."""
    sizes = load(sized)
    cell = Cell("clk_drv", PORTS)

    def part(name, role, nets):
        return mos(name, ROLES[role], nets, sizes[role], f"drivers.{role}")

    def stack(name, role, nets):
        """Two devices in series from drain to source, sharing gate and bulk."""
        drain, gate, source, bulk = nets
        middle = f"{name}X"
        return [part(f"{name}1", role, (drain, gate, middle, bulk)),
                part(f"{name}2", role, (middle, gate, source, bulk))]

    cell.devices += [
        # EN inverter; ENB is also the supply switch n-well, 0 V while EN is high
        part("MEP", "en_p", ("ENB", "EN", "VIN", "VIN")),
        *stack("MEN", "en_n", ("ENB", "EN", "VSS", "VSS")),
        # supply switch gate: VNEG while EN is high, VIN while it is low
        part("MGP", "gate_p", ("GDS", "EN", "VIN", "VIN")),
        *stack("MGN", "gate_n", ("GDS", "EN", "VNEG", "VNEG")),
        part("MDS", "switch", (RAIL, "GDS", "VIN", "ENB")),
        # capacitor well: fed from VIN, sensed by a high-threshold inverter
        part("MFC", "feed", (WELL, "VSS", "VIN", "VIN")),
        part("MHP", "hold_p", ("RDYB", WELL, "VIN", "VIN")),
        part("MHN", "hold_n", ("RDYB", WELL, "VSS", "VSS")),
        # ENI: EN high and the well ready; ENIB drives the clamps and the senses
        part("MIP1", "nor_p", ("ENIX", "ENB", "VIN", "VIN")),
        part("MIP2", "nor_p", ("ENI", "RDYB", "ENIX", "VIN")),
        part("MIN1", "nor_n", ("ENI", "ENB", "VSS", "VSS")),
        part("MIN2", "nor_n", ("ENI", "RDYB", "VSS", "VSS")),
        part("MJP", "inv_p", ("ENIB", "ENI", "VIN", "VIN")),
        *stack("MJN", "inv_n", ("ENIB", "ENI", "VSS", "VSS")),
        # Footer: while ENI is low the first buffer and the pre-driver cannot
        # pull down, so the last stage's gates stay at VIN and the pull-ups off,
        # and the NMOS that hold VIN while EN is low leak through one device.
        *stack("MFN", "footer", (FOOT, "ENI", "VNEG", "VNEG")),
    ]
    cell.devices.append(mim("CST", ("VIN", "ENIB"), sizes[START_CAP], f"drivers.{START_CAP}"))

    # each phase waits for the other clock to be low
    for tag, phase, clock, other in (("A", "PHI", "CLK", "CLKB"), ("B", "PHIB", "CLKB", "CLK")):
        sense, nand, shift = f"S{tag}", f"N{tag}", f"H{tag}"
        first, second, gate = f"P{tag}1", f"P{tag}2", f"G{tag}"
        cell.devices += [
            # sense: the other clock low and ENIB low; low while EN is low, so that
            # its PMOS, which leaks far less than an NMOS, holds VIN then
            part(f"MS{tag}P1", "sense_p", (f"S{tag}X", "ENIB", "VIN", "VIN")),
            part(f"MS{tag}P2", "sense_p", (sense, other, f"S{tag}X", "VIN")),
            part(f"MS{tag}N1", "sense_n", (sense, other, "VSS", "VSS")),
            part(f"MS{tag}N2", "sense_n", (sense, "ENIB", "VSS", "VSS")),
            # NAND of the phase and the sense, on VIN
            part(f"MN{tag}P1", "nand_p", (nand, phase, "VIN", "VIN")),
            part(f"MN{tag}P2", "nand_p", (nand, sense, "VIN", "VIN")),
            part(f"MN{tag}N1", "nand_n", (nand, phase, f"N{tag}1", "VSS")),
            part(f"MN{tag}N2", "nand_n", (f"N{tag}1", sense, "VSS", "VSS")),
            # level shift to VIN and VNEG, then boosted buffers
            part(f"ML{tag}P", "shift_p", (shift, nand, "VIN", "VIN")),
            part(f"ML{tag}N", "shift_n", (shift, nand, "VNEG", "VNEG")),
            part(f"MB{tag}P", "buf1_p", (first, shift, "VIN", "VIN")),
            *stack(f"MB{tag}N", "buf1_n", (first, shift, FOOT, "VNEG")),
            part(f"MC{tag}P", "buf2_p", (second, first, "VIN", "VIN")),
            part(f"MC{tag}N", "buf2_n", (second, first, "VNEG", "VNEG")),
            part(f"MP{tag}P", "pre_p", (gate, second, "VIN", "VIN")),
            *stack(f"MP{tag}N", "pre_n", (gate, second, FOOT, "VNEG")),
            # last stage on the driver rail, and the clamp
            part(f"MU{tag}", "pull_up", (clock, gate, RAIL, RAIL)),
            part(f"MD{tag}", "pull_down", (clock, gate, "VSS", "VSS")),
            part(f"MK{tag}", "clamp", (clock, "ENIB", "VSS", "VSS")),
        ]

    # NMOS on VNEG: isolbox p-well VNEG, NWell VIN, which is never below VNEG
    for device in cell.devices:
        if device.model == NMOS and device.nets[3] == "VNEG":
            role = next(role for role in ON_VNEG if device.name.rstrip("12") in _names(role))
            cell.isolboxes.append(isolbox_around(f"I{device.name}", "VNEG", "VIN", sizes[role]))

    names = [device.name for device in cell.devices] + [box.name for box in cell.isolboxes]
    if len(names) != len(set(names)):
        raise GeneratorError("clk_drv: two devices of one name")
    return cell


def _names(role):
    """Device names of a role on VNEG."""
    return {"gate_n": ("MGN",), "shift_n": ("MLAN", "MLBN"), "buf1_n": ("MBAN", "MBBN"),
            "buf2_n": ("MCAN", "MCBN"), "pre_n": ("MPAN", "MPBN"), "footer": ("MFN",)}[role]
