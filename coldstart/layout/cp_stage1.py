# ==============================================================================
#  cp_stage1.py -- layout generator for pump stage 1
# ==============================================================================
# Run inside KLayout with the SG13G2 kit on KLAYOUT_PATH:
#   klayout -zz -r coldstart/layout/cp_stage1.py \
#       -rd sizes=designs/cp_stage1.toml -rd out=build/gds/cp_stage1.gds

import math
import os
import tomllib

import pya


# ------------------------------------------------------------------------------
#  Layers
# ------------------------------------------------------------------------------

LAYER_NUMBERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}


# ------------------------------------------------------------------------------
#  Rule values (um)
# ------------------------------------------------------------------------------

CONTACT_SIZE        = 0.16
CONTACT_SPACE       = 0.20    # Cnt.b1 value, safe for any array
CONTACT_MARGIN      = 0.22    # tap Activ edge to contact
TAP_WIDTH           = 0.60    # guard ring Activ width
PSD_ENCLOSURE       = 0.18
NWELL_ENCLOSURE     = 0.50    # NWell over ntap ring
DEVICE_TO_RING      = 1.00    # device edge to guard ring
RING_TO_ISOLBOX     = 1.00    # ptap ring to isolbox inner edge
ISOLBOX_WELL        = 1.05    # isolbox NWell ring width
ISOLBOX_RING_CENTER = 0.54    # isolbox Metal1 ring centre
POLY_STRAP_HEIGHT   = 0.40
GATE_BAR_GAP        = 0.23    # gate Metal1 bar to drain strip
GATE_BAR_HEIGHT     = 0.39
GATE_VIA_OFFSET     = 0.70    # last strip edge to gate via
PAD_WIDTH           = 0.31    # Metal1 pad under Via1
PAD_HEIGHT          = 0.50
VIA_SIZE            = 0.19
VIA_SPACE           = 0.22
WIRE_WIDTH          = 0.40    # Metal2 riser width
TRACK_WIDTH         = 0.80    # Metal3 channel track
TRACK_PITCH         = 2.00
BLOCK_GAP           = 5.00    # between device blocks
PAIR_GAP            = 3.00    # two pmos in one well
CHANNEL_MARGIN      = 3.00
ARRAY_MARGIN        = 6.00    # channel top to capacitor array
MIM_GAP             = 2.00    # keeps TopMetal1 plates 2.16 apart (TM1.b)
MIM_METAL5_OVERHANG = 0.60
ARRAY_GAP           = 10.0
BULK_CAP_GAP        = 20.0    # device row to bulk capacitor, sideways
BULK_CAP_DROP       = 10.0    # below the device row
TOP_STRAP_WIDTH     = 10.0    # TopMetal2 strap, under 30 um slit limit
TOPVIA2_SIZE        = 0.90
TOPVIA2_SPACE       = 1.06
TOPVIA1_SIZE        = 0.42
TOPVIA1_SPACE       = 0.42
RISER_WIDTH         = 3.00


# ------------------------------------------------------------------------------
#  Sizes file
# ------------------------------------------------------------------------------

def read_sizes(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def micron_string(value):
    """PCell parameter text, e.g. '2u'."""
    return "%gu" % round(value, 4)


def snap(value, grid=0.01):
    """Round up onto the grid."""
    return math.ceil(value / grid - 1e-6) * grid


# ------------------------------------------------------------------------------
#  Drawing helpers
# ------------------------------------------------------------------------------

class Canvas:
    """Layout, layer indexes and box drawing."""

    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*number)
                       for name, number in LAYER_NUMBERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(
            pya.DBox(left, bottom, right, top))

    def region_shape(self, cell, layer, region):
        cell.shapes(self.layers[layer]).insert(region)

    def square(self, cell, layer, x, y, size):
        half = size / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def via_array(self, cell, layer, x, y, size, space, columns, rows):
        pitch = size + space
        for column in range(columns):
            for row in range(rows):
                self.square(cell, layer,
                            x + (column - (columns - 1) / 2) * pitch,
                            y + (row - (rows - 1) / 2) * pitch, size)

    def contact_line(self, cell, start, stop, fixed, horizontal):
        """Contacts centred along one line."""
        pitch = CONTACT_SIZE + CONTACT_SPACE
        count = int((stop - start - CONTACT_SIZE) / pitch + 1e-6) + 1
        if count < 1:
            return
        used  = (count - 1) * pitch
        first = (start + stop) / 2 - used / 2
        for index in range(count):
            along = first + index * pitch
            if horizontal:
                self.square(cell, "Cont", along, fixed, CONTACT_SIZE)
            else:
                self.square(cell, "Cont", fixed, along, CONTACT_SIZE)

    def tap_ring(self, cell, outer, kind):
        """Closed guard ring; kind 'p' adds pSD."""
        inner = outer.enlarged(-TAP_WIDTH, -TAP_WIDTH)
        dbu   = self.layout.dbu
        ring  = (pya.Region(outer.to_itype(dbu))
                 - pya.Region(inner.to_itype(dbu)))
        self.region_shape(cell, "Activ", ring)
        self.region_shape(cell, "Metal1", ring)
        if kind == "p":
            implant_outer = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
            implant_inner = inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE)
            implant = (pya.Region(implant_outer.to_itype(dbu))
                       - pya.Region(implant_inner.to_itype(dbu)))
            self.region_shape(cell, "pSD", implant)
        half = TAP_WIDTH / 2
        self.contact_line(cell, outer.left + CONTACT_MARGIN,
                          outer.right - CONTACT_MARGIN,
                          outer.bottom + half, True)
        self.contact_line(cell, outer.left + CONTACT_MARGIN,
                          outer.right - CONTACT_MARGIN,
                          outer.top - half, True)
        side_start = outer.bottom + TAP_WIDTH + 0.25
        side_stop  = outer.top - TAP_WIDTH - 0.25
        self.contact_line(cell, side_start, side_stop,
                          outer.left + half, False)
        self.contact_line(cell, side_start, side_stop,
                          outer.right - half, False)

    def tap_strip(self, cell, outer, kind):
        """Straight tap with contacts."""
        self.box(cell, "Activ", outer.left, outer.bottom,
                 outer.right, outer.top)
        self.box(cell, "Metal1", outer.left, outer.bottom,
                 outer.right, outer.top)
        if kind == "p":
            implant = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
            self.box(cell, "pSD", implant.left, implant.bottom,
                     implant.right, implant.top)
        centre = outer.center()
        self.contact_line(cell, outer.bottom + CONTACT_MARGIN,
                          outer.top - CONTACT_MARGIN, centre.x, False)

    def via1_pad(self, cell, x, y):
        """Metal1 pad with one Via1."""
        self.square(cell, "Metal1", x, y, 0.40)
        self.square(cell, "Via1", x, y, VIA_SIZE)


# ------------------------------------------------------------------------------
#  Transistors
# ------------------------------------------------------------------------------

class Pin:
    """Via1 landing that rises on Metal2."""

    def __init__(self, x, y, net):
        self.x   = x
        self.y   = y
        self.net = net

    def moved(self, dx, dy):
        return Pin(self.x + dx, self.y + dy, self.net)


def place_mos(canvas, cell, kind, size, x, y, nets):
    """Kit PCell plus gate strap and pins.

    nets lists the drain/source strips left to right, then the gate.
    Returns (pins, device box).
    """
    layout  = canvas.layout
    dbu     = layout.dbu
    width   = size["w"]
    length  = size["l"]
    fingers = int(size["ng"])
    variant = layout.create_cell(kind, "SG13_dev", {
        "w":  micron_string(width),
        "l":  micron_string(length),
        "ng": str(fingers),
    })
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))

    metal  = pya.Region(variant.begin_shapes_rec(canvas.layers["Metal1"]))
    poly   = pya.Region(variant.begin_shapes_rec(canvas.layers["GatPoly"]))
    activ  = pya.Region(variant.begin_shapes_rec(canvas.layers["Activ"]))
    strips = sorted((shape.bbox().to_dtype(dbu).moved(x, y)
                     for shape in metal.merged().each()),
                    key=lambda box: box.left)
    gates  = sorted((shape.bbox().to_dtype(dbu).moved(x, y)
                     for shape in poly.merged().each()),
                    key=lambda box: box.left)
    body   = activ.merged().bbox().to_dtype(dbu).moved(x, y)
    if len(strips) != fingers + 1 or len(nets) != fingers + 2:
        raise RuntimeError("unexpected %s geometry" % kind)

    # gate strap
    poly_top  = gates[0].top
    strap     = pya.DBox(gates[0].left, poly_top,
                         gates[-1].right, poly_top + POLY_STRAP_HEIGHT)
    canvas.box(cell, "GatPoly", strap.left, strap.bottom,
               strap.right, strap.top)
    contact_y = strap.center().y
    canvas.contact_line(cell, strap.left + 0.07, strap.right - 0.07,
                        contact_y, True)
    gate_x    = strips[-1].right + GATE_VIA_OFFSET
    bar_low   = body.top + GATE_BAR_GAP
    bar_high  = bar_low + GATE_BAR_HEIGHT
    canvas.box(cell, "Metal1", strap.left, bar_low, gate_x + 0.20, bar_high)
    gate_y    = (bar_low + bar_high) / 2
    canvas.square(cell, "Via1", gate_x, gate_y, VIA_SIZE)

    # drain and source pads
    pins = []
    for strip, net in zip(strips, nets[:-1]):
        centre = strip.center()
        canvas.box(cell, "Metal1", centre.x - PAD_WIDTH / 2,
                   centre.y - PAD_HEIGHT / 2, centre.x + PAD_WIDTH / 2,
                   centre.y + PAD_HEIGHT / 2)
        canvas.square(cell, "Via1", centre.x, centre.y, VIA_SIZE)
        pins.append(Pin(centre.x, centre.y, net))
    pins.append(Pin(gate_x, gate_y, nets[-1]))

    extent = pya.DBox(body.left, gates[0].bottom, gate_x + 0.20, bar_high)
    return pins, extent


# ------------------------------------------------------------------------------
#  Device blocks
# ------------------------------------------------------------------------------

def guard_ring(canvas, cell, extent, kind, bulk, pins):
    """Tap ring around a device box, with its bulk pin."""
    ring = extent.enlarged(DEVICE_TO_RING + TAP_WIDTH,
                           DEVICE_TO_RING + TAP_WIDTH)
    canvas.tap_ring(cell, ring, kind)
    bulk_x = ring.left + TAP_WIDTH / 2 + 0.40
    bulk_y = ring.top - TAP_WIDTH / 2
    canvas.via1_pad(cell, bulk_x, bulk_y)
    pins.append(Pin(bulk_x, bulk_y, bulk))
    return ring


def isolated_nmos_block(canvas, name, size, nets, bulk, well):
    """nmos, ptap ring on its bulk, isolbox."""
    cell = canvas.layout.create_cell(name)
    pins, extent = place_mos(canvas, cell, "nmos", size, 0.0, 0.0, nets)
    ring = guard_ring(canvas, cell, extent, "p", bulk, pins)

    inner  = ring.enlarged(RING_TO_ISOLBOX, RING_TO_ISOLBOX)
    length = snap(inner.width() + 2 * ISOLBOX_WELL)
    height = snap(inner.height() + 2 * ISOLBOX_WELL)
    box    = canvas.layout.create_cell("isolbox", "SG13_dev", {
        "l":         micron_string(length),
        "w":         micron_string(height),
        "cont_ring": "O",
    })
    cell.insert(pya.DCellInstArray(box.cell_index(),
                                   pya.DTrans(inner.left, inner.bottom)))
    inner_right = inner.left + length - 2 * ISOLBOX_WELL
    inner_top   = inner.bottom + height - 2 * ISOLBOX_WELL
    well_x = inner_right - 0.50
    well_y = inner_top + ISOLBOX_RING_CENTER
    canvas.via1_pad(cell, well_x, well_y)
    pins.append(Pin(well_x, well_y, well))
    return cell, pins


def well_pmos_block(canvas, name, devices, bulk):
    """pmos devices, ntap ring, one NWell."""
    cell   = canvas.layout.create_cell(name)
    pins   = []
    extent = None
    x      = 0.0
    for size, nets in devices:
        device_pins, device_box = place_mos(canvas, cell, "pmos", size,
                                            x, 0.0, nets)
        pins  += device_pins
        extent = device_box if extent is None else extent + device_box
        x      = device_box.right + PAIR_GAP
    ring = guard_ring(canvas, cell, extent, "n", bulk, pins)
    well = ring.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
    canvas.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    return cell, pins


def substrate_nmos_block(canvas, name, size, nets, bulk):
    """nmos with a substrate guard ring."""
    cell = canvas.layout.create_cell(name)
    pins, extent = place_mos(canvas, cell, "nmos", size, 0.0, 0.0, nets)
    guard_ring(canvas, cell, extent, "p", bulk, pins)
    return cell, pins


def substrate_tie_cell(canvas, name, height):
    """Vertical ptap strip on VSS."""
    cell  = canvas.layout.create_cell(name)
    strip = pya.DBox(-0.39, 0.0, 0.39, height)
    canvas.tap_strip(cell, strip, "p")
    tie_y = height - 0.40
    canvas.via1_pad(cell, 0.0, tie_y)
    return cell, [Pin(0.0, tie_y, "VSS")]


# ------------------------------------------------------------------------------
#  Capacitor arrays
# ------------------------------------------------------------------------------

def capacitor_array(canvas, top, flying, left, bottom):
    """Square array of cmim units, merged Metal5 plate.

    Returns (array box over MIM, TopMetal2 strap boxes).
    """
    layout  = canvas.layout
    units   = int(flying["units"])
    columns = int(math.ceil(math.sqrt(units)))
    rows    = int(math.ceil(units / columns))
    width   = flying["w"]
    length  = flying["l"]
    unit    = layout.create_cell("cmim", "SG13_dev", {
        "w": micron_string(width),
        "l": micron_string(length),
    })
    pitch_x = length + MIM_GAP
    pitch_y = width + MIM_GAP
    straps  = []
    centres = []
    for index in range(units):
        column = index % columns
        row    = index // columns
        x = left + column * pitch_x
        y = bottom + row * pitch_y
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, y)))
        centres.append((x + length / 2, y + width / 2))
    right = left + (columns - 1) * pitch_x + length
    upper = bottom + (rows - 1) * pitch_y + width
    plate = pya.DBox(left, bottom, right, upper).enlarged(
        MIM_METAL5_OVERHANG, MIM_METAL5_OVERHANG)
    canvas.box(top, "Metal5", plate.left, plate.bottom,
               plate.right, plate.top)

    # top plates joined on TopMetal2
    half = TOP_STRAP_WIDTH / 2
    first_y = bottom + width / 2
    last_y  = bottom + (rows - 1) * pitch_y + width / 2
    for column in range(columns):
        centre_x = left + column * pitch_x + length / 2
        strap = pya.DBox(centre_x - half, first_y - half,
                         centre_x + half, last_y + half)
        canvas.box(top, "TopMetal2", strap.left, strap.bottom,
                   strap.right, strap.top)
        straps.append(strap)
    first_x = left + length / 2
    last_x  = left + (columns - 1) * pitch_x + length / 2
    bus = pya.DBox(first_x - half, first_y - half,
                   last_x + half, first_y + half)
    canvas.box(top, "TopMetal2", bus.left, bus.bottom, bus.right, bus.top)
    for centre_x, centre_y in centres:
        canvas.via_array(top, "TopVia2", centre_x, centre_y,
                         TOPVIA2_SIZE, TOPVIA2_SPACE, 3, 3)
    return pya.DBox(left, bottom, right, upper), bus


# ------------------------------------------------------------------------------
#  Via stacks
# ------------------------------------------------------------------------------

def stack_metal3_to_metal5(canvas, cell, x, y):
    """Via3 and Via4 pairs with a Metal4 pad."""
    canvas.via_array(cell, "Via3", x, y, VIA_SIZE, VIA_SPACE, 2, 2)
    canvas.square(cell, "Metal4", x, y, 1.00)
    canvas.via_array(cell, "Via4", x, y, VIA_SIZE, VIA_SPACE, 2, 2)


def stack_metal3_to_topmetal2(canvas, cell, x, y):
    """Full stack from a Metal3 track to TopMetal2."""
    stack_metal3_to_metal5(canvas, cell, x, y)
    canvas.square(cell, "Metal5", x, y, 2.00)
    canvas.via_array(cell, "TopVia1", x, y, TOPVIA1_SIZE, TOPVIA1_SPACE, 2, 2)
    canvas.square(cell, "TopMetal1", x, y, 3.00)
    canvas.square(cell, "TopVia2", x, y, TOPVIA2_SIZE)
    canvas.square(cell, "TopMetal2", x, y, 3.00)


# ------------------------------------------------------------------------------
#  Generator
# ------------------------------------------------------------------------------

TRACK_ORDER = ["VSS", "VIN", "VD1", "NWB", "BX", "BY", "X", "Y", "CLK", "CLKB"]
PORTS       = ["VIN", "VD1", "CLK", "CLKB", "NWB", "VSS"]


def build(sizes_path, out_path):
    sizes  = read_sizes(sizes_path)
    name   = sizes.get("cell", "cp_stage1")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top    = layout.create_cell(name)
    canvas = Canvas(layout)

    switch_n = sizes["switch_n"]
    switch_p = sizes["switch_p"]
    dscc_p   = sizes["dscc_p"]
    dscc_n   = sizes["dscc_n"]
    flying   = sizes["flying"]

    # device row, left to right
    blocks = [
        substrate_nmos_block(canvas, name + "_mlx", dscc_n,
                             ["BX", "VIN", "X"], "VSS"),
        isolated_nmos_block(canvas, name + "_mnx", switch_n,
                            ["VIN", "X", "VIN", "Y"], "BX", "NWB"),
        well_pmos_block(canvas, name + "_mpx",
                        [(switch_p, ["VD1", "X", "VD1", "CLKB"])], "BX"),
        well_pmos_block(canvas, name + "_mh",
                        [(dscc_p, ["BX", "VD1", "X"]),
                         (dscc_p, ["VD1", "BY", "Y"])], "NWB"),
        well_pmos_block(canvas, name + "_mpy",
                        [(switch_p, ["VD1", "Y", "VD1", "CLK"])], "BY"),
        isolated_nmos_block(canvas, name + "_mny", switch_n,
                            ["VIN", "Y", "VIN", "X"], "BY", "NWB"),
        substrate_nmos_block(canvas, name + "_mly", dscc_n,
                             ["VIN", "BY", "Y"], "VSS"),
    ]
    dbu       = layout.dbu
    row_width = sum(cell.dbbox().width() for cell, _ in blocks) \
        + (len(blocks) + 1) * BLOCK_GAP
    row_low   = min(cell.dbbox().bottom for cell, _ in blocks)
    row_high  = max(cell.dbbox().top for cell, _ in blocks)

    # capacitor arrays set the width
    units   = int(flying["units"])
    columns = int(math.ceil(math.sqrt(units)))
    array_w = columns * flying["l"] + (columns - 1) * MIM_GAP
    total_w = 2 * array_w + ARRAY_GAP
    row_x   = snap((total_w - row_width) / 2)

    pins = []
    tie  = substrate_tie_cell(canvas, name + "_tie", row_high - row_low)
    x    = row_x
    top.insert(pya.DCellInstArray(tie[0].cell_index(),
                                  pya.DTrans(x + BLOCK_GAP / 2, row_low)))
    pins += [pin.moved(x + BLOCK_GAP / 2, row_low) for pin in tie[1]]
    x += BLOCK_GAP
    for cell, block_pins in blocks:
        frame = cell.dbbox()
        dx    = snap(x - frame.left)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, 0.0)))
        pins += [pin.moved(dx, 0.0) for pin in block_pins]
        x = dx + frame.right + BLOCK_GAP
        tie_x = snap(x - BLOCK_GAP / 2)
        top.insert(pya.DCellInstArray(tie[0].cell_index(),
                                      pya.DTrans(tie_x, row_low)))
        pins += [pin.moved(tie_x, row_low) for pin in tie[1]]

    # channel of Metal3 tracks
    track_y = {}
    first   = row_high + CHANNEL_MARGIN + TRACK_WIDTH / 2
    for index, net in enumerate(TRACK_ORDER):
        track_y[net] = snap(first + index * TRACK_PITCH, 0.005)
        canvas.box(top, "Metal3", 0.0, track_y[net] - TRACK_WIDTH / 2,
                   total_w, track_y[net] + TRACK_WIDTH / 2)
    channel_top = track_y[TRACK_ORDER[-1]] + TRACK_WIDTH / 2

    # Metal2 risers from every pin
    for pin in pins:
        y_track = track_y[pin.net]
        canvas.box(top, "Metal2", pin.x - WIRE_WIDTH / 2, pin.y - 0.20,
                   pin.x + WIRE_WIDTH / 2, y_track + 0.20)
        canvas.square(top, "Via2", pin.x, y_track, VIA_SIZE)

    # capacitor arrays and their risers
    array_y = snap(channel_top + ARRAY_MARGIN + MIM_METAL5_OVERHANG)
    arrays  = [("X", "CLK", 0.0), ("Y", "CLKB", array_w + ARRAY_GAP)]
    for plate_net, bottom_net, left in arrays:
        frame, bus = capacitor_array(canvas, top, flying, left, array_y)
        clock_x = left + 20.0
        stack_metal3_to_metal5(canvas, top, clock_x, track_y[bottom_net])
        canvas.box(top, "Metal5", clock_x - RISER_WIDTH / 2,
                   track_y[bottom_net] - 1.0, clock_x + RISER_WIDTH / 2,
                   frame.bottom)
        node_x = left + 40.0
        stack_metal3_to_topmetal2(canvas, top, node_x, track_y[plate_net])
        canvas.box(top, "TopMetal2", node_x - RISER_WIDTH / 2,
                   track_y[plate_net], node_x + RISER_WIDTH / 2,
                   bus.bottom + 1.0)

    # bulk capacitors below the row, beside the device blocks
    bulk_cap = dict(sizes["bulk_cap"], units=1)
    size     = bulk_cap["l"]
    cap_y    = snap(row_low - BULK_CAP_DROP - bulk_cap["w"])
    places   = [("BX", snap(row_x - BULK_CAP_GAP - size)),
                ("BY", snap(x + BULK_CAP_GAP))]
    for plate_net, left in places:
        frame, bus = capacitor_array(canvas, top, bulk_cap, left, cap_y)
        ground_x = left + 5.0
        stack_metal3_to_metal5(canvas, top, ground_x, track_y["VSS"])
        canvas.box(top, "Metal5", ground_x - RISER_WIDTH / 2, frame.top,
                   ground_x + RISER_WIDTH / 2, track_y["VSS"] + 1.0)
        bulk_x = bus.center().x
        stack_metal3_to_topmetal2(canvas, top, bulk_x, track_y[plate_net])
        canvas.box(top, "TopMetal2", bulk_x - RISER_WIDTH / 2, bus.top - 1.0,
                   bulk_x + RISER_WIDTH / 2, track_y[plate_net])

    # labels on the Metal3 tracks
    for net in TRACK_ORDER:
        y = track_y[net]
        canvas.box(top, "Metal3.pin", 0.0, y - TRACK_WIDTH / 2,
                   4.0, y + TRACK_WIDTH / 2)
        top.shapes(canvas.layers["Metal3.text"]).insert(
            pya.DText(net, pya.DTrans(2.0, y)))

    directory = os.path.dirname(out_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    partial = out_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out_path)
    frame = top.dbbox()
    print("wrote %s: %.2f x %.2f um" % (out_path, frame.width(),
                                        frame.height()))


build(globals().get("sizes", "designs/cp_stage1.toml"),
      globals().get("out", "build/gds/cp_stage1.gds"))
