import math
import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


LAYERS = {
    "activ": 1, "poly": 5, "cont": 6, "psd": 14, "nwell": 31, "m1": 8, "v1": 19, "m2": 10, "v2": 29,
    "m3": 30, "v3": 49, "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126,
}
KIT_NAMES = {"poly": "GatPoly", "m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
             "m5": "Metal5", "tm1": "TopMetal1"}
PIN_PURPOSE = 2      # Magic turns a label on this purpose into a port
TEXT_PURPOSE = 25    # and a label on this one into a net name only
CUTS = {"cont": (0.16, 0.18), "v1": (0.19, 0.22), "v2": (0.19, 0.22), "v3": (0.19, 0.22), "v4": (0.19, 0.22)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
LINE = 0.4


def snap(value):
    return round(value / 0.005) * 0.005


def microns(value):
    return f"{snap(value):.3f}u"


class Sheet:
    """Shapes of one cell, with the ports and inner nets that the level above labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.nets = {}

    def shapes(self, name, purpose=0):
        return self.cell.shapes(self.layout.layer(LAYERS[name], purpose))

    def box(self, name, x1, y1, x2, y2, purpose=0):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes(name, purpose).insert(pya.DBox(x1, y1, x2, y2))

    def line(self, name, x1, y1, x2, y2, width=LINE):
        # a straight wire whose ends cover a pad of the same width
        half = width / 2
        if x1 == x2:
            self.box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)

    def cuts(self, name, x1, y1, x2, y2):
        size, space = CUTS[name]
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        if name != "cont" and columns > 3 and rows > 3:
            space = 0.29
            columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
            rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(name, x, y, x + size, y + size)

    def via(self, x, y, low, high, pad=0.4):
        # one cut per level with square landing pads, from metal low up to metal high
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(first, last):
            self.box(f"v{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    def stack(self, x, y, low, high, columns=1, rows=1, top_columns=1):
        self.pcell("via_stack", {"b_layer": KIT_NAMES[low], "t_layer": KIT_NAMES[high], "vn_columns": columns,
                                 "vn_rows": rows, "vt1_columns": top_columns, "vt1_rows": 1}, x, y)

    def port(self, name, net, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        self.ports[net] = (name, pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def mark(self, name, net, x, y):
        self.nets[net] = (name, pya.DPoint(snap(x), snap(y)))

    def place(self, sheet, trans):
        self.cell.insert(pya.DCellInstArray(sheet.cell.cell_index(), trans))

    def label(self, name, text, x, y, purpose=TEXT_PURPOSE):
        self.shapes(name, purpose).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pin(self, name, net, box):
        self.box(name, box.left, box.bottom, box.right, box.top)
        self.box(name, box.left, box.bottom, box.right, box.top, PIN_PURPOSE)
        self.label(name, net, box.center().x, box.center().y, PIN_PURPOSE)


def read_sizes(schematic, subckt):
    """Instance sizes of one subcircuit of the schematic: name to w, l (um) and ng."""
    sizes, inside = {}, False
    with open(schematic) as deck:
        for line in deck:
            words = line.split(";")[0].lower().split()
            if words[:1] == [".subckt"]:
                inside = words[1] == subckt
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                params = dict(word.split("=") for word in words if "=" in word)
                if "w" in params:
                    size = {key: float(params[key].removesuffix("u")) for key in ("w", "l")}
                    sizes[words[0]] = dict(size, ng=int(params.get("ng", 1)))
    if not sizes:
        sys.exit(f"{schematic}: no subcircuit {subckt}")
    return sizes


def unit_sizes(sizes):
    """The unit's devices by role; the pair is drawn in four segments per device, tails in two halves."""
    return {
        "tail": sizes["xmtp"], "pair": sizes["xm1"], "sink": sizes["xmsn"], "cmsink": sizes["xmcn"],
        "ncascode": sizes["xmkn"], "top": sizes["xmpn"], "pcascode": sizes["xmqn"], "errtail": sizes["xmet"],
        "errpair": sizes["xmea"], "errload": sizes["xmda"], "degen": dict(sizes["xrd"], segments=2),
        "sense": dict(sizes["xrcp"], segments=8), "sense_cap": sizes["xccp"]["w"], "degen_cap": sizes["xcd"]["w"],
    }


GAP = 0.6           # active to active inside a row
WELL_GAP = 2.0      # between n-wells of different nets
WELL_SIDE = 1.0     # n-well beyond the row ends; keeps the taps' nBuLay of neighbouring wells 3.2 um apart
FINGER_PITCH = 0.38  # strip pitch beyond the gate length
RHIGH_PITCH = 1.4
STRAP = 1.6         # metal2 drain straps, kept narrow to limit their overlap with the source strips


def finger(size):
    # rounded down to the grid as the PCells do, else the poly bar misses the finger ends
    return math.floor(size["w"] / size["ng"] / 0.005 + 1e-6) * 0.005


class Mos:
    """A multi-finger PCell with its gate fingers joined by a poly bar, strapped on metal1 and metal2."""

    def __init__(self, sheet, kind, size, x, y, parts=1, gate="top", strap=True):
        self.sheet = sheet
        self.h = finger(size)
        self.ng = size["ng"] // parts
        self.l = size["l"]
        pitch = self.l + FINGER_PITCH
        self.x0, self.y0 = snap(x), snap(y)
        self.x1 = snap(x + self.ng * pitch + 0.3)
        self.y1 = snap(y + self.h)
        sheet.pcell(kind, {"w": microns(self.h * self.ng), "l": microns(self.l), "ng": str(self.ng)}, x, y)
        self.strips = [snap(x + 0.15 + i * pitch) for i in range(self.ng + 1)]
        for center in self.strips:
            sheet.box("m1", center - 0.13, self.y0, center + 0.13, self.y1)
        if kind == "pmos":
            # wide enough to merge with the neighbour's implant across the row gap
            sheet.box("psd", self.x0 - 0.35, self.y0 - 0.3, self.x1 + 0.35, self.y1 + 0.3)

        self.gx0 = snap(x + 0.34)
        self.gx1 = snap(x + 0.34 + (self.ng - 1) * pitch + self.l)
        bar = self.y1 + 0.18 if gate == "top" else self.y0 - 0.68
        sheet.box("poly", self.gx0, bar, self.gx1, bar + 0.5)
        sheet.cuts("cont", self.gx0 + 0.07, bar + 0.17, self.gx1 - 0.07, bar + 0.33)
        self.gy0, self.gy1 = snap(bar + 0.12), snap(bar + 0.38)
        sheet.box("m1", self.gx0, self.gy0, self.gx1, self.gy1)
        if strap:
            sheet.cuts("v1", self.gx0 + 0.06, self.gy0 + 0.035, self.gx1 - 0.06, self.gy1 - 0.035)
            sheet.box("m2", self.gx0, self.gy0, self.gx1, self.gy1)
        self.gate_y = snap((self.gy0 + self.gy1) / 2)
        self.source_y = self.drain_y = None

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def gate(self, x1=None, x2=None):
        # stretch the metal2 gate strap sideways
        self.sheet.box("m2", self.gx0 if x1 is None else x1, self.gy0, self.gx1 if x2 is None else x2, self.gy1)

    def strap(self, strips, y0, y1):
        self.sheet.box("m2", self.x0 + 0.02, y0, self.x1 - 0.02, y1)
        for center in strips:
            self.sheet.cuts("v1", center - 0.095, y0 + 0.06, center + 0.095, y1 - 0.06)
        return snap((y0 + y1) / 2)

    def drain_strap(self):
        middle = (self.y0 + self.y1) / 2
        band = min(self.h - 0.8, STRAP) / 2
        self.drain_y = self.strap(self.drains, middle - band, middle + band)
        return self

    def split_straps(self):
        band = min(self.h / 2 - 0.6, STRAP) / 2
        lower, upper = self.y0 + self.h / 4, self.y1 - self.h / 4
        self.source_y = self.strap(self.sources, lower - band, lower + band)
        self.drain_y = self.strap(self.drains, upper - band, upper + band)
        return self

    def tie(self, strips, y):
        for center in strips:
            if y < self.y0:
                self.sheet.box("m1", center - 0.13, y, center + 0.13, self.y0)
            else:
                self.sheet.box("m1", center - 0.13, self.y1, center + 0.13, y)
        return self


def tap(sheet, kind, x0, x1, y):
    sheet.pcell(kind, {"w": microns(x1 - x0), "l": "1u"}, x0, y)
    return snap(y + 0.5)


def device_width(size, parts=1):
    return snap(size["ng"] // parts * (size["l"] + FINGER_PITCH) + 0.3)


def row_top(y_active, size):
    return snap(y_active + finger(size) + 1.08)


def draw_unit(layout, sizes, name="unit"):
    size = unit_sizes(sizes)
    sheet = Sheet(layout, name)
    half = GAP / 2

    # floor plan in x: bias tracks, supply rails, device rows, the rhigh column at the right
    track = {"vbp": 0.2, "vbpc": 1.0, "vbnc": 1.8, "vbn": 2.6}
    rail_x0, rail_x1 = 3.4, 4.4
    x0 = 5.2
    core_x1 = snap(x0 + 2 * device_width(size["tail"], 2) + device_width(size["errtail"], 2) + 2 * GAP)
    amp_well_x0 = snap(x0 + 2 * device_width(size["top"]) + GAP + WELL_SIDE + WELL_GAP)
    amp_x0 = snap(amp_well_x0 + WELL_SIDE)

    pitch = size["pair"]["l"] + FINGER_PITCH
    segment_width = device_width(size["pair"], 4)
    end_well = 2 * WELL_SIDE + segment_width + pitch
    middle_well = 2 * WELL_SIDE + 2 * segment_width - 0.3
    quad_width = 2 * end_well + middle_well + 2 * WELL_GAP
    centre = snap(x0 + max(quad_width / 2, device_width(size["sink"]) + half + 0.5))
    quad_x0 = snap(centre - quad_width / 2)
    gap_x = snap(quad_x0 + end_well)
    x_outn, x_inp = snap(gap_x + 0.5), snap(gap_x + 1.5)
    x_inn, x_outp = snap(2 * centre - x_inp), snap(2 * centre - x_outn)
    x_fn, x_fp = snap(centre - 2.0), snap(centre + 2.0)

    sense_y = 2.6
    y_outp_m4 = snap(sense_y - 0.28)
    y_outn_m4 = snap(y_outp_m4 + 2.0)

    # nmos rows, bottom up: cmc sinks, fold sinks, cascodes beside the error amplifier loads
    vss_tie = tap(sheet, "ptap1", rail_x0, core_x1, 0.3)
    n3 = snap(vss_tie + 1.0)
    mcn = Mos(sheet, "nmos", size["cmsink"], centre - half - device_width(size["cmsink"]), n3).drain_strap()
    mcp = Mos(sheet, "nmos", size["cmsink"], centre + half, n3).drain_strap()
    y = row_top(n3, size["cmsink"])

    n2_tie = tap(sheet, "ptap1", rail_x0, centre + half + device_width(size["sink"]), y)
    n2 = snap(y + 1.5)
    msn = Mos(sheet, "nmos", size["sink"], centre - half - device_width(size["sink"]), n2).drain_strap()
    msp = Mos(sheet, "nmos", size["sink"], centre + half, n2).drain_strap()
    y = row_top(n2, size["sink"])

    n1 = snap(y + 1.5)
    mkn = Mos(sheet, "nmos", size["ncascode"], centre - half - device_width(size["ncascode"]), n1).split_straps()
    mkp = Mos(sheet, "nmos", size["ncascode"], centre + half, n1).split_straps()
    mdb = Mos(sheet, "nmos", size["errload"], amp_x0, n1).drain_strap()
    mda = Mos(sheet, "nmos", size["errload"], mdb.x1 + GAP, n1).drain_strap()
    n1_tie = tap(sheet, "ptap1", rail_x0, mda.x1, y)
    n1_top = snap(n1 + finger(size["ncascode"]))

    sheet.box("m1", rail_x0, vss_tie - 0.47, rail_x1, n1_tie + 0.47)
    for device, tie in ((mcn, vss_tie), (mcp, vss_tie), (msn, n2_tie), (msp, n2_tie), (mdb, n1_tie), (mda, n1_tie)):
        device.tie(device.sources, tie)

    # input pair: ABBA over BAAB, A wells on sp and B wells on sn, a dummy finger at each row end
    height = finger(size["pair"])
    y_fn_bus, y_fp_bus = snap(n1_top + 0.4), snap(n1_top + 2.6)
    row2_tap = snap(n1_top + 2.12)
    row2 = snap(row2_tap + 1.5)
    row1 = snap(row2 + height + 3.0)
    row1_tap = snap(row1 + height + 0.5)
    y_inp_bus = snap(row2 + height + 1.15)
    y_inn_bus = snap(y_inp_bus + 0.7)
    y_sn_bus, y_sp_bus = snap(row1_tap + 1.5), snap(row1_tap + 3.2)
    bus = {"fn": y_fn_bus, "fp": y_fp_bus, "inp": y_inp_bus, "inn": y_inn_bus, "sp": y_sp_bus, "sn": y_sn_bus}
    side = {"A": dict(gate="inp", drain="fn", well="sp"), "B": dict(gate="inn", drain="fp", well="sn")}
    lanes = [snap(0.45 + k * (segment_width - 0.9) / 5) for k in range(6)]

    def drop(x, y_from, low, net, width=0.3):
        sheet.via(x, y_from, low, "m3")
        sheet.line("m3", x, y_from, x, bus[net], width)
        sheet.via(x, bus[net], "m3", "m4")

    rows = (
        (row1, "bottom", row1_tap, ("A", "B", "A"), (lanes[0], lanes[4], lanes[2])),
        (row2, "top", row2_tap, ("B", "A", "B"), (lanes[5], lanes[1], lanes[3])),
    )
    for y_row, gate_side, y_tap, order, (drain_lane, well_lane, gate_lane) in rows:
        tie = snap(y_tap + 0.5)
        x = quad_x0
        for position, letter in enumerate(order):
            nets = side[letter]
            start = snap(x + WELL_SIDE + (pitch if position == 0 else 0))
            count = 2 if position == 1 else 1
            segments = []
            for index in range(count):
                # the segments of one well share a source strip to keep the poly pitch unbroken
                segment = Mos(sheet, "pmos", size["pair"], start + index * (segment_width - 0.3), y_row, parts=4, gate=gate_side)
                segment.tie(segment.sources, tie).drain_strap()
                drop(snap(segment.x0 + drain_lane), segment.drain_y, "m2", nets["drain"])
                drop(snap(segment.x0 + well_lane), tie, "m1", nets["well"])
                drop(snap(segment.x0 + gate_lane), segment.gate_y, "m2", nets["gate"])
                segments.append(segment)
            if position != 1:
                # dummy finger on the end strip, with gate, source, drain and well on the well's net
                dummy_x = segments[0].x0 - pitch if position == 0 else segments[-1].x1 - 0.3
                dummy = Mos(sheet, "pmos", dict(size["pair"], ng=1, w=height), dummy_x, y_row, gate=gate_side, strap=False)
                outer = dummy.strips[0] if position == 0 else dummy.strips[-1]
                dummy.tie([outer], tie).tie([outer], dummy.gate_y)
                sheet.box("m1", min(outer - 0.13, dummy.gx0), dummy.gy0, max(outer + 0.13, dummy.gx1), dummy.gy1)
            well_x1 = snap(x + (end_well if position != 1 else middle_well))
            tap(sheet, "ntap1", x + WELL_SIDE, well_x1 - WELL_SIDE, y_tap)
            if y_row == row1:
                sheet.box("nwell", x, y_row - 0.31, well_x1, y_tap + 1.62)
            else:
                sheet.box("nwell", x, y_tap - 0.62, well_x1, y_row + height + 0.31)
            x = well_x1 + WELL_GAP
    quad_top = snap(row1_tap + 1.62)
    for net in ("fn", "fp", "inp", "inn"):
        sheet.line("m4", quad_x0 + WELL_SIDE, bus[net], quad_x0 + quad_width - WELL_SIDE, bus[net])

    # degeneration: rppd segments in series from sp to sn
    rd_x = snap(quad_x0 + quad_width + 2.8)
    rd_y = snap(row2 + 0.9)
    rd_length = size["degen"]["l"] / size["degen"]["segments"]
    rd_pitch = size["degen"]["w"] + 1.0
    for index in range(size["degen"]["segments"]):
        sheet.pcell("rppd", {"w": microns(size["degen"]["w"]), "l": microns(rd_length), "b": "0"}, rd_x + index * rd_pitch, rd_y)
    y_rd_low, y_rd_high = snap(rd_y - 0.28), snap(rd_y + rd_length + 0.28)
    for index in range(size["degen"]["segments"] - 1):
        y_link = y_rd_low if index % 2 == 0 else y_rd_high
        sheet.box("m1", rd_x + index * rd_pitch + 0.02, y_link - 0.15,
                  rd_x + (index + 1) * rd_pitch + size["degen"]["w"] - 0.02, y_link + 0.15)
    y_rd_end = y_rd_high if size["degen"]["segments"] % 2 == 0 else y_rd_low
    drop(snap(rd_x + size["degen"]["w"] / 2), y_rd_high, "m1", "sp")
    drop(snap(rd_x + (size["degen"]["segments"] - 1) * rd_pitch + size["degen"]["w"] / 2), y_rd_end, "m1", "sn")
    # stacked over the resistor, top plate on sp, bottom plate on sn
    cd_x, cd_y = snap(rd_x - 1.0), snap(row2 + 0.2)
    sheet.pcell("cmim", {"w": microns(size["degen_cap"]), "l": microns(size["degen_cap"])}, cd_x, cd_y)
    cd_top_x, bus_x1 = snap(cd_x + size["degen_cap"] / 2), snap(cd_x + size["degen_cap"] - 2.0)
    sheet.stack(cd_top_x, y_sp_bus + 0.2, "m4", "tm1", 2, 2)
    sheet.box("tm1", cd_top_x - 0.82, cd_y + size["degen_cap"] - 1.0, cd_top_x + 0.82, y_sp_bus + 1.02)
    sheet.via(bus_x1, cd_y + size["degen_cap"] + 0.3, "m4", "m5")
    sheet.line("m4", bus_x1, cd_y + size["degen_cap"] + 0.3, bus_x1, y_sn_bus)
    for net in ("sp", "sn"):
        sheet.line("m4", quad_x0 + WELL_SIDE, bus[net], bus_x1, bus[net])
    for net in ("sp", "sn", "fn", "fp"):
        sheet.mark("m4", net, quad_x0 + WELL_SIDE + 0.5, bus[net])

    # pmos rows, bottom up, in one vdd well: output cascodes, top sources, tails
    t4_tap = snap(quad_top + 2.6 + 0.62)
    t4 = snap(t4_tap + 1.5)
    mqn = Mos(sheet, "pmos", size["pcascode"], x_outn - 1.4, t4).split_straps()
    mqp = Mos(sheet, "pmos", size["pcascode"], 2 * centre - (x_outn - 1.4) - device_width(size["pcascode"]), t4).split_straps()
    t4_tie = tap(sheet, "ntap1", rail_x0, mqp.x1, t4_tap)
    y = row_top(t4, size["pcascode"])

    t3_tap = y
    t3 = snap(y + 1.5)
    mpn = Mos(sheet, "pmos", size["top"], x0, t3).drain_strap()
    mpp = Mos(sheet, "pmos", size["top"], mpn.x1 + GAP, t3).drain_strap()
    t3_tie = tap(sheet, "ntap1", rail_x0, mpp.x1, y)
    meb = Mos(sheet, "pmos", size["errpair"], amp_x0, t3).drain_strap()
    mea = Mos(sheet, "pmos", size["errpair"], meb.x1 + GAP, t3).drain_strap()
    amp_tie = tap(sheet, "ntap1", amp_x0, mea.x1, y)
    y = row_top(t3, size["top"])

    # tails and error-amplifier tail halves share a gate strap per row and are aligned at the gate side
    tallest = max(finger(size["tail"]), finger(size["errtail"]))
    rise = {"tail": snap(1.5 + tallest - finger(size["tail"])), "amp": snap(1.5 + tallest - finger(size["errtail"]))}
    t2_tap = y
    t2_tie = tap(sheet, "ntap1", rail_x0, core_x1, y)
    mtn_b = Mos(sheet, "pmos", size["tail"], x0, y + rise["tail"], parts=2).drain_strap()
    mtp_b = Mos(sheet, "pmos", size["tail"], mtn_b.x1 + GAP, y + rise["tail"], parts=2).drain_strap()
    met_b = Mos(sheet, "pmos", size["errtail"], mtp_b.x1 + GAP, y + rise["amp"], parts=2).drain_strap()
    y = snap(mtn_b.y1 + 1.08)

    t1_tie = tap(sheet, "ntap1", rail_x0, core_x1, y)
    mtp_a = Mos(sheet, "pmos", size["tail"], x0, y + rise["tail"], parts=2).drain_strap()
    mtn_a = Mos(sheet, "pmos", size["tail"], mtp_a.x1 + GAP, y + rise["tail"], parts=2).drain_strap()
    met_a = Mos(sheet, "pmos", size["errtail"], mtn_a.x1 + GAP, y + rise["amp"], parts=2).drain_strap()
    y = snap(mtp_a.y1 + 1.08)
    top_tie = tap(sheet, "ntap1", rail_x0, core_x1, y)
    top = snap(top_tie + 1.36)

    sheet.box("m1", rail_x0, t4_tie - 0.47, rail_x1, top_tie + 0.47)
    for device, tie in ((mpn, t3_tie), (mpp, t3_tie), (mtn_b, t2_tie), (mtp_b, t2_tie), (met_b, t2_tie),
                        (mtp_a, t1_tie), (mtn_a, t1_tie), (met_a, t1_tie), (meb, amp_tie), (mea, amp_tie)):
        device.tie(device.sources, tie)
    sheet.box("nwell", rail_x0 - 0.6, t2_tap - 0.62, core_x1 + WELL_SIDE, top_tie + 1.12)
    sheet.box("nwell", rail_x0 - 0.6, t4_tap - 0.62, mpp.x1 + WELL_SIDE, t2_tap)
    sheet.box("nwell", amp_well_x0, t3_tap - 0.62, mea.x1 + WELL_SIDE, mea.y1 + 0.31)

    # supplies
    sheet.box("m2", rail_x0, top_tie - 0.47, core_x1, top)
    sheet.cuts("v1", rail_x0 + 0.3, top_tie - 0.4, core_x1 - 0.3, top_tie + 0.4)
    sheet.port("m2", "vdd", rail_x0, top - 0.8, core_x1, top)
    sheet.box("m2", rail_x0, 0.0, core_x1, vss_tie + 0.47)
    sheet.cuts("v1", rail_x0 + 0.3, vss_tie - 0.4, core_x1 - 0.3, vss_tie + 0.4)
    sheet.port("m2", "vss", rail_x0, 0.0, core_x1, 0.8)

    # bias gates from the tracks at the left edge
    for row in ((mtp_a, mtn_a, met_a), (mtn_b, mtp_b, met_b), (mpn, mpp), (mqn, mqp), (mkn, mkp), (msn, msp), (mcn, mcp)):
        row[0].gate(x2=row[-1].gx1)
    gates = {"vbp": (mtp_a, mtn_b, mpn), "vbpc": (mqn,), "vbnc": (mkn,), "vbn": (msn,)}
    for net, x in track.items():
        for device in gates[net]:
            device.gate(x1=x - 0.2)
            sheet.via(x, device.gate_y, "m2", "m3")
        sheet.line("m3", x, gates[net][-1].gate_y, x, top - LINE / 2)
        sheet.port("m3", net, x - LINE / 2, top - 0.8, x + LINE / 2, top)

    # tails into the pair sources, dropped clear of the quad's own lanes
    x_left = (snap(quad_x0 + WELL_SIDE + pitch / 2), snap(gap_x - 0.62))
    x_right = tuple(snap(2 * centre - x) for x in x_left)
    for device, net, x in ((mtp_a, "sp", x_left[0]), (mtn_b, "sn", x_left[1]), (mtn_a, "sn", x_right[1]), (mtp_b, "sp", x_right[0])):
        sheet.via(x, device.drain_y, "m2", "m3")
        drop(x, device.drain_y, "m3", net, LINE)

    # output branch: top sources into the cascodes, cascode drains down to the bottom pins
    for source, cascode, x, net in ((mpn, mqn, snap(x_outn + 1.7), "tn"), (mpp, mqp, snap(x_outp - 1.7), "tp")):
        sheet.via(x, source.drain_y, "m2", "m3")
        sheet.via(x, cascode.source_y, "m2", "m3")
        sheet.line("m3", x, cascode.source_y, x, source.drain_y)
        sheet.mark("m3", net, x, (cascode.source_y + source.drain_y) / 2)
    for upper, lower, x, y_m4, net in ((mqn, mkn, x_outn, y_outn_m4, "outn"), (mqp, mkp, x_outp, y_outp_m4, "outp")):
        sheet.via(x, upper.drain_y, "m2", "m3")
        sheet.via(x, lower.drain_y, "m2", "m3")
        sheet.line("m3", x, upper.drain_y, x, LINE / 2)
        sheet.via(x, y_m4, "m3", "m4")
        sheet.port("m3", net, x - LINE / 2, 0.0, x + LINE / 2, 0.8)

    # fold nodes
    for x, net, cascode, sink, cm_sink in ((x_fn, "fn", mkn, msn, mcn), (x_fp, "fp", mkp, msp, mcp)):
        sheet.via(x, bus[net], "m3", "m4")
        for y_stop in (cascode.source_y, sink.drain_y, cm_sink.drain_y):
            sheet.via(x, y_stop, "m2", "m3")
        sheet.line("m3", x, bus[net], x, cm_sink.drain_y)

    # inputs
    for x, net in ((x_inp, "inp"), (x_inn, "inn")):
        sheet.line("m3", x, LINE / 2, x, bus[net])
        sheet.via(x, bus[net], "m3", "m4")
        sheet.port("m3", net, x - LINE / 2, 0.0, x + LINE / 2, 0.8)

    # error amplifier: et from both tail halves, ed and cmc down to the diode loads
    x_vcm, x_cmc = snap(meb.x0 + 0.9), snap(meb.x1 - 1.0)
    x_et, x_ed = snap(mea.x0 + 0.45), snap(min(mea.x1, mda.x1) - 0.5)
    sheet.via(x_vcm, meb.gate_y, "m2", "m3")
    sheet.line("m3", x_vcm, meb.gate_y, x_vcm, top - LINE / 2)
    sheet.port("m3", "vcm", x_vcm - LINE / 2, top - 0.8, x_vcm + LINE / 2, top)

    for y_stop in (met_a.drain_y, met_b.drain_y):
        sheet.via(x_et, y_stop, "m2", "m3")
    sheet.via(x_et, amp_tie, "m1", "m3")
    sheet.line("m3", x_et, amp_tie, x_et, met_a.drain_y)

    for y_stop in (mea.drain_y, mda.drain_y, mda.gate_y):
        sheet.via(x_ed, y_stop, "m2", "m3")
    sheet.line("m3", x_ed, mda.drain_y, x_ed, mea.drain_y)
    for y_stop in (meb.drain_y, mdb.drain_y, mdb.gate_y, mcn.gate_y):
        sheet.via(x_cmc, y_stop, "m2", "m3")
    sheet.line("m3", x_cmc, LINE / 2, x_cmc, meb.drain_y)
    mcn.gate(x2=x_cmc + 0.3)
    sheet.port("m3", "cmc", x_cmc - LINE / 2, 0.0, x_cmc + LINE / 2, 0.8)

    # common-mode sense: one rhigh serpentine from outp through cms to outn, bypass capacitors above it
    column_x = snap(core_x1 + WELL_SIDE + 1.7)
    segments = 2 * size["sense"]["segments"]
    sense_length = size["sense"]["l"] / size["sense"]["segments"]
    for index in range(segments):
        sheet.pcell("rhigh", {"w": microns(size["sense"]["w"]), "l": microns(sense_length), "b": "0"},
                    column_x + index * RHIGH_PITCH, sense_y)
    y_low, y_high = y_outp_m4, snap(sense_y + sense_length + 0.28)
    for index in range(segments - 1):
        y_link = y_high if index % 2 == 0 else y_low
        sheet.box("m1", column_x + index * RHIGH_PITCH + 0.02, y_link - 0.13,
                  column_x + (index + 1) * RHIGH_PITCH + size["sense"]["w"] - 0.02, y_link + 0.13)
    x_first = snap(column_x + size["sense"]["w"] / 2)
    x_last = snap(column_x + (segments - 1) * RHIGH_PITCH + size["sense"]["w"] / 2)
    x_cms = snap(column_x + (segments / 2 - 0.5) * RHIGH_PITCH + size["sense"]["w"] / 2)
    sheet.via(x_first, y_low, "m1", "m4")
    sheet.via(x_last, y_low, "m1", "m3")
    sheet.line("m3", x_last, y_low, x_last, y_outn_m4)
    sheet.via(x_last, y_outn_m4, "m3", "m4")
    sheet.via(x_cms, y_low, "m1", "m3")

    cap_x = snap((x_first + x_last - size["sense_cap"]) / 2)
    tabs = {"outp": (x_first, 6.0, y_outp_m4), "outn": (snap(x_first + 1.0), snap(9.0 + size["sense_cap"]), y_outn_m4)}
    for net, (x_tab, y_cap, y_m4) in tabs.items():
        sheet.pcell("cmim", {"w": microns(size["sense_cap"]), "l": microns(size["sense_cap"])}, cap_x, y_cap)
        y_tab = snap(y_cap + size["sense_cap"] / 2)
        sheet.stack(x_tab, y_tab, "m4", "tm1", 2, 2)
        sheet.box("tm1", x_tab - 0.82, y_tab - 0.82, cap_x + 1.0, y_tab + 0.82)
        sheet.via(x_tab, y_tab, "m3", "m4")
        sheet.line("m3", x_tab, y_tab, x_tab, y_m4)
        sheet.via(x_tab, y_m4, "m3", "m4")
        sheet.via(x_cms, y_tab, "m3", "m5")
    sheet.line("m4", x_outp, y_outp_m4, x_first, y_outp_m4)
    sheet.line("m4", x_outn, y_outn_m4, x_last, y_outn_m4)
    sheet.line("m3", x_cms, y_low, x_cms, mea.gate_y)
    sheet.via(x_cms, mea.gate_y, "m2", "m3")
    mea.gate(x2=x_cms + 0.2)
    return sheet


# unit plates, one half, top row first
# 0-3 are trim0-trim3 (1, 2, 4, 8 units), a-d are band_trim0-band_trim3 (4, 8, 16, 32 units).
# Every row is a palindrome and the rows mirror about the middle one, so each bit sits on the
# array's centre. A column holds at most four bits, which keeps its tracks far apart.
UNIT_MAP = [
    "cdadc",
    "ddadd",
    "cb3bc",
    "dd3dd",
    "cd3dc",
    "db3bd",
    "cd2dc",
    "21012",
    "cd2dc",
    "db3bd",
    "cd3dc",
    "dd3dd",
    "cb3bc",
    "ddadd",
    "cdadc",
]
UNIT_BITS = "0123abcd"

GATES = ["band_on", "trim_on0", "trim_on1", "trim_on2", "trim_on3",
         "band_trim_on0", "band_trim_on1", "band_trim_on2", "band_trim_on3"]


def ceil_to(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 3)


CENTRE_GAP = 1.5
SWITCH_ORDER = [7, 6, 2, 5, 1, 4, 3, 0]
LOGIC_X = -15.8
SLICE_PITCH = 7.2


def top_metal(sheet, width):
    """Left, bottom and right edge of a cmim's top plate, from the plate's centre."""
    device = sheet.layout.create_cell("cmim", "SG13_dev", {"w": microns(width), "l": microns(width)})
    box = pya.Region(device.begin_shapes_rec(sheet.layout.layer(LAYERS["tm1"], 0))).bbox().to_dtype(sheet.layout.dbu)
    return box.left - width / 2, box.bottom - width / 2, box.right - width / 2


def mos(sheet, kind, width, count, x, y):
    sheet.pcell(kind, {"w": f"{width:.3f}u", "l": "0.13u", "ng": str(count)}, x, y)


def column_x(x, index):
    return x + 0.07 + 0.51 * index


def gate_name(bit):
    return ("trim_on%d" if bit < 4 else "band_trim_on%d") % (bit % 4)


def gate_input(sheet, x, y):
    sheet.box("poly", x - 0.05, y - 0.15, x + 0.47, y + 0.15)
    sheet.stack(x + 0.1, y, "poly", "m1")
    sheet.box("m1", x - 0.1, y - 0.15, x + 0.3, y + 0.15)


class Bank:
    """Floor plan of one capacitor bank from the sizes of its schematic, origin on the centre line at the
    bottom edge."""

    def __init__(self, sizes, name="bank"):
        self.name = name
        self.plates = ([sizes[f"xtrim_p{bit}_0"]["w"] for bit in range(4)]
                       + [sizes[f"xband_trim_p{bit}_0"]["w"] for bit in range(4)])
        self.w_unit = max(self.plates)
        self.w_fix = sizes["xfix_p0"]["w"]
        self.w_band = sizes["xband_p0"]["w"]
        self.select = sizes["xsw_p_band"]
        self.unit_switches = ([sizes[f"xsw_p_trim{bit}"] for bit in range(4)]
                              + [sizes[f"xsw_p_band_trim{bit}"] for bit in range(4)])
        # Unit plates are centred on self.columns and self.row_y. Their metal5 plates are kept 1.3 um apart, twice the
        # rule, because side coupling between bottom plates of different bits moves the low trim steps.
        self.unit_pitch = ceil_to(self.w_unit + 2.5, 0.1)
        self.band_pitch = ceil_to(self.w_band + 1.8, 0.1)
        self.columns = [-CENTRE_GAP - self.w_unit / 2 - (4 - column) * self.unit_pitch for column in range(5)]
        self.band_x = [self.columns[0] - self.w_unit / 2 - 3.0 - self.w_band - (1 - column) * self.band_pitch
                       for column in range(2)]
        self.vss_strip = (self.band_x[0] - 2.6, self.band_x[0] - 1.2)
        self.edge = self.vss_strip[0]

        self.plate_top = 0.6 + max(14 * self.unit_pitch + self.w_unit,
                                   self.w_fix + 1.8 + 3 * self.band_pitch + self.w_band)
        self.row_y = [self.plate_top - self.w_unit / 2 - row * self.unit_pitch for row in range(15)]
        self.band_y = [self.plate_top - self.w_band - (3 - row) * self.band_pitch for row in range(4)]
        self.fixed_y = self.band_y[0] - 1.8 - self.w_fix

        self.collector_y = [self.plate_top + 1.5 + 1.0 * bit for bit in range(8)]
        self.band_tab_y = self.plate_top + 1.5
        self.node_strap = (self.plate_top + 0.75, self.collector_y[-1] + 0.65)
        self.rail_y = self.collector_y[-1] + 0.8
        self.switch_y = self.rail_y + 1.8
        self.gate_y = [self.switch_y + finger(self.select) + 1.3 + 0.8 * line for line in range(9)]

        self.logic_y = self.gate_y[-1] + 1.2
        self.nmos_y = self.logic_y + 1.5
        self.level_a = self.nmos_y + 1.5
        self.level_b = self.nmos_y + 2.2
        self.pmos_y = self.nmos_y + 2.9
        self.vdd_y = self.pmos_y + 1.8
        self.top = self.vdd_y + 2.4

        self.riser = (self.columns[1] - 5.0, self.columns[1] + 5.0)
        self.switch_x = [self.columns[0] - self.w_unit / 2 + 1.2 + 3.0 * slot for slot in range(8)]
        self.band_switch_x = round(self.band_x[1] + self.w_band / 2 - 1.2, 2)

        # switch gate stubs and logic outputs share metal2 in the gate bus, so their columns must not meet
        assert self.switch_x[-1] + 2.0 < LOGIC_X - 2.0

    def switch(self, sheet, x, size, gate_y):
        """NMOS switch on the rail; returns the x of its first drain column and of its gate contact."""
        count = size["ng"]
        mos(sheet, "nmos", finger(size) * count, count, x, self.switch_y)
        top = self.switch_y + finger(size)

        # sources to the rail
        for index in range(0, count + 1, 2):
            sheet.box("m1", column_x(x, index), self.rail_y + 0.9, column_x(x, index) + 0.16, self.switch_y + 0.2)

        # drains joined on metal2
        drains = [column_x(x, index) + 0.08 for index in range(1, count + 1, 2)]
        for drain in drains:
            sheet.stack(drain, self.switch_y + 0.105, "m1", "m2")
        sheet.box("m2", drains[0] - 0.145, self.switch_y + 0.005, drains[-1] + 0.145, self.switch_y + 0.205)

        # gate bar and contact up to the gate bus
        gate = x + 0.405 + 0.255 * (count - 1)
        sheet.box("poly", x + 0.34, top + 0.13, x + 0.47 + 0.51 * (count - 1), top + 0.61)
        sheet.stack(gate, top + 0.46, "poly", "m1")
        sheet.box("m1", gate - 0.25, top + 0.31, gate + 0.25, top + 0.61)
        sheet.stack(gate, top + 0.46, "m1", "m2")
        sheet.box("m2", gate - 0.15, top + 0.36, gate + 0.15, gate_y + 0.1)
        sheet.stack(gate, gate_y, "m2", "m3")
        return drains[0], gate

    def track_x(self, column, bit):
        bits = sorted({UNIT_BITS.index(line[column]) for line in UNIT_MAP})
        return self.columns[column] + 2.0 * (bits.index(bit) - (len(bits) - 1) / 2)

    def draw_half(self, layout):
        """p half, left of the centre line; returns the sheet and its switch gates for the gate bus."""
        half = Sheet(layout, self.name + "_half")
        taps = {name: [] for name in GATES}
        unit_tm1 = top_metal(half, min(self.plates))
        band_tm1 = top_metal(half, self.w_band)
        fixed_tm1 = top_metal(half, self.w_fix)

        # fixed plates under the band columns, bottom plates to vss
        for column in range(2):
            half.pcell("cmim", {"w": microns(self.w_fix), "l": microns(self.w_fix)}, self.band_x[column], self.fixed_y)
            centre = self.band_x[column] + self.w_fix / 2
            half.box("tm1", centre + fixed_tm1[0], self.fixed_y + self.w_fix / 2 + fixed_tm1[1],
                     centre + fixed_tm1[2], self.band_y[0] + self.w_band / 2 + band_tm1[1] + 1.0)
        bridge = self.fixed_y + self.w_fix / 2
        half.box("m5", self.vss_strip[0], bridge - 2, self.band_x[0], bridge + 2)
        half.box("m5", self.band_x[0] + self.w_fix, bridge - 2, self.band_x[1], bridge + 2)
        half.box("m5", self.vss_strip[0], self.fixed_y - 0.6, self.vss_strip[1], self.rail_y + 0.9)
        half.stack(sum(self.vss_strip) / 2, self.rail_y + 0.5, "m1", "m5", 2, 2)

        # band plates, bottom plates joined on metal5
        for column in range(2):
            for row in range(4):
                half.pcell("cmim", {"w": microns(self.w_band), "l": microns(self.w_band)},
                           self.band_x[column], self.band_y[row])
                centre_x = self.band_x[column] + self.w_band / 2
                centre_y = self.band_y[row] + self.w_band / 2
                if row < 3:
                    half.box("m5", centre_x - 2, centre_y, centre_x + 2, centre_y + self.band_pitch)
                if column == 0:
                    half.box("m5", centre_x, centre_y - 2, centre_x + self.band_pitch, centre_y + 2)
            half.box("tm1", centre_x + band_tm1[0], self.band_y[0] + self.w_band / 2 + band_tm1[1],
                     centre_x + band_tm1[2], self.node_strap[0] + 0.5)

        # unit plates, each bottom plate dropped onto its bit's metal2 track
        lowest = {}
        for row, line in enumerate(UNIT_MAP):
            for column, symbol in enumerate(line):
                bit = UNIT_BITS.index(symbol)
                side = self.plates[bit]
                half.pcell("cmim", {"w": microns(side), "l": microns(side)},
                           self.columns[column] - side / 2, self.row_y[row] - side / 2)
                half.stack(self.track_x(column, bit), self.row_y[row], "m2", "m5", 1, 3)
                lowest[column, bit] = self.row_y[row]
        for column in range(5):
            half.box("tm1", self.columns[column] + unit_tm1[0], self.row_y[14] + unit_tm1[1],
                     self.columns[column] + unit_tm1[2], self.node_strap[0] + 0.5)

        # tracks up to the collectors
        reach = {bit: [] for bit in range(8)}
        for (column, bit), bottom in lowest.items():
            track = self.track_x(column, bit)
            half.box("m2", track - 0.15, bottom - 0.5, track + 0.15, self.collector_y[bit] + 0.15)
            half.stack(track, self.collector_y[bit], "m2", "m3")
            reach[bit].append(track)

        # switch row
        half.box("m1", self.edge, self.rail_y, 0, self.rail_y + 1.0)
        half.pcell("ptap1", {"w": f"{-0.5 - (self.edge + 0.2):.3f}u", "l": "1u"}, self.edge + 0.2, self.rail_y)
        for slot, bit in enumerate(SWITCH_ORDER):
            line = GATES.index(gate_name(bit))
            drain, gate = self.switch(half, self.switch_x[slot], self.unit_switches[bit], self.gate_y[line])
            taps[gate_name(bit)].append(gate)
            half.stack(drain, self.rail_y + 1.4, "m2", "m4", 2, 2)
            if self.unit_switches[bit]["ng"] > 2:
                # fills the notch between the stack and a drain bar that runs on past it
                half.box("m2", drain - 0.35, self.rail_y + 1.4, drain + 0.35, self.switch_y + 0.205)
            half.box("m4", drain - 0.15, self.collector_y[bit] - 0.1, drain + 0.15, self.rail_y + 1.5)
            half.box("m2", drain - 0.15, self.rail_y + 1.3, drain + 0.15, self.switch_y + 0.2)
            half.stack(drain, self.collector_y[bit], "m3", "m4")
            reach[bit].append(drain)
        for bit, xs in reach.items():
            half.box("m3", min(xs) - 0.2, self.collector_y[bit] - 0.2, max(xs) + 0.2, self.collector_y[bit] + 0.2)

        # band switch onto a metal5 tab of the nearest band plate
        drain, gate = self.switch(half, self.band_switch_x, self.select, self.gate_y[0])
        taps["band_on"].append(gate)
        half.box("m2", drain - 0.15, self.band_tab_y - 0.1, drain + 0.15, self.switch_y + 0.2)
        half.stack(drain, self.band_tab_y, "m2", "m5", 2, 2)
        half.box("m5", drain - 0.5, self.plate_top + 0.3, drain + 0.5, self.band_tab_y + 0.15)

        # top plates to the node
        half.box("tm1", self.band_x[0] + self.w_band / 2 + band_tm1[0], self.node_strap[0],
                 self.columns[4] + unit_tm1[2], self.node_strap[1])
        half.box("tm1", self.riser[0], self.node_strap[0], self.riser[1], self.top)
        return half, taps

    def inverter(self, sheet, x):
        mos(sheet, "nmos", 0.5, 1, x, self.nmos_y)
        mos(sheet, "pmos", 1.0, 1, x, self.pmos_y)
        sheet.box("m1", column_x(x, 0), self.logic_y + 0.9, column_x(x, 0) + 0.16, self.nmos_y + 0.1)
        sheet.box("m1", column_x(x, 0), self.pmos_y + 0.9, column_x(x, 0) + 0.16, self.vdd_y + 0.1)
        sheet.box("m1", column_x(x, 1), self.nmos_y + 0.4, column_x(x, 1) + 0.16, self.pmos_y + 0.1)
        sheet.box("poly", x + 0.34, self.nmos_y + 0.6, x + 0.47, self.pmos_y - 0.1)
        gate_input(sheet, x, self.level_a)

    def nand(self, sheet, x, band_on_y):
        """Left finger takes trim_on from the left, right finger band_on from the bus below."""
        mos(sheet, "nmos", 2.0, 2, x, self.nmos_y)
        mos(sheet, "pmos", 2.0, 2, x, self.pmos_y)
        sheet.box("m1", column_x(x, 0), self.logic_y + 0.9, column_x(x, 0) + 0.16, self.nmos_y + 0.1)
        for index in (0, 2):
            sheet.box("m1", column_x(x, index), self.pmos_y + 0.9, column_x(x, index) + 0.16, self.vdd_y + 0.1)
        sheet.box("m1", column_x(x, 2), self.nmos_y + 0.9, column_x(x, 2) + 0.16, self.level_b + 0.1)
        sheet.box("m1", column_x(x, 1), self.level_b - 0.1, column_x(x, 1) + 0.16, self.pmos_y + 0.1)
        for index in (0, 1):
            sheet.box("poly", x + 0.34 + 0.51 * index, self.nmos_y + 1.1, x + 0.47 + 0.51 * index, self.pmos_y - 0.1)
        gate_input(sheet, x, self.level_a)

        sheet.box("poly", x + 0.85, self.level_a - 0.15, x + 1.85, self.level_a + 0.15)
        sheet.stack(x + 1.7, self.level_a, "poly", "m1")
        sheet.box("m1", x + 1.5, self.level_a - 0.15, x + 1.9, self.level_a + 0.15)
        sheet.stack(x + 1.7, self.level_a, "m1", "m2")
        sheet.box("m2", x + 1.55, band_on_y - 0.1, x + 1.85, self.level_a + 0.1)
        sheet.stack(x + 1.7, band_on_y, "m2", "m3")
        return x + 1.7

    def jumper(self, sheet, source, target):
        """Output column of the gate at source to the input of the gate at target."""
        sheet.box("m1", column_x(source, 1), self.level_a - 0.1, target + 0.1, self.level_a + 0.1)

    def output(self, sheet, x, line_y):
        sheet.stack(x + 0.66, self.level_b, "m1", "m2")
        sheet.box("m2", x + 0.51, line_y - 0.1, x + 0.81, self.level_b + 0.1)
        sheet.stack(x + 0.66, line_y, "m2", "m3")
        return x + 0.66

    def pin_input(self, sheet, x):
        sheet.stack(x + 0.1, self.level_a, "m1", "m2")
        sheet.box("m2", x - 0.05, self.level_a - 0.1, x + 0.25, self.top)
        return x + 0.1

    def draw_logic(self, bank, taps):
        """Pin buffers and the band and trim gates; returns the input pin columns."""
        inputs = {}
        right = LOGIC_X + 3.6 + 3 * SLICE_PITCH + 5.6 + 0.81

        # band buffer
        self.inverter(bank, LOGIC_X)
        self.inverter(bank, LOGIC_X + 1.5)
        self.jumper(bank, LOGIC_X, LOGIC_X + 1.5)
        inputs["band"] = self.pin_input(bank, LOGIC_X)
        taps["band_on"].append(self.output(bank, LOGIC_X + 1.5, self.gate_y[0]))

        # trim buffer, nand and inverter for each bit
        for bit in range(4):
            x = LOGIC_X + 3.6 + SLICE_PITCH * bit
            for offset in (0, 1.5, 5.6):
                self.inverter(bank, x + offset)
            taps["band_on"].append(self.nand(bank, x + 3.0, self.gate_y[0]))
            self.jumper(bank, x, x + 1.5)
            self.jumper(bank, x + 1.5, x + 3.0)
            bank.box("m1", column_x(x + 3.0, 1), self.level_b - 0.1, x + 5.8, self.level_b + 0.1)
            bank.box("m1", x + 5.6, self.level_a, x + 5.8, self.level_b)
            inputs["trim%d" % bit] = self.pin_input(bank, x)
            taps["trim_on%d" % bit].append(self.output(bank, x + 1.5, self.gate_y[1 + bit]))
            taps["band_trim_on%d" % bit].append(self.output(bank, x + 5.6, self.gate_y[5 + bit]))

        # rails, taps and wells
        left = LOGIC_X
        bank.box("m1", left - 2, self.logic_y, right + 2, self.logic_y + 1.0)
        bank.box("m1", left - 2, self.vdd_y, right + 2, self.vdd_y + 1.0)
        bank.pcell("ptap1", {"w": f"{right - left + 3.6:.3f}u", "l": "1u"}, left - 1.8, self.logic_y)
        bank.pcell("ntap1", {"w": f"{right - left + 0.6:.3f}u", "l": "1u"}, left - 0.3, self.vdd_y)
        bank.box("nwell", left - 0.6, self.pmos_y - 0.31, right + 0.6, self.vdd_y + 1.24)
        bank.box("psd", left - 0.3, self.pmos_y - 0.3, right + 0.3, self.pmos_y + 1.3)
        bank.stack(left - 1.5, self.logic_y + 0.5, "m1", "m3", 2, 2)
        bank.stack(right + 1.5, self.vdd_y + 0.5, "m1", "m3", 2, 2)
        bank.box("m3", left - 1.9, self.logic_y + 0.1, left - 1.1, self.top)
        bank.box("m3", right + 1.1, self.vdd_y + 0.1, right + 1.9, self.top)
        inputs["vss"] = left - 1.5
        inputs["vdd"] = right + 1.5
        return inputs

    def draw_bank(self, layout):
        half, taps = self.draw_half(layout)
        bank = Sheet(layout, self.name)
        bank.place(half, pya.DTrans())
        bank.place(half, pya.DTrans(pya.DTrans.M90, 0, 0))

        # gate bus across both halves
        taps = {name: xs + [-x for x in xs] for name, xs in taps.items()}
        inputs = self.draw_logic(bank, taps)
        for line, name in enumerate(GATES):
            y = self.gate_y[line]
            bank.box("m3", min(taps[name]) - 0.3, y - 0.2, max(taps[name]) + 0.3, y + 0.2)

        # switch rail to logic rail
        bank.box("m1", -1.0, self.rail_y + 0.5, 1.0, self.logic_y + 0.5)

        # ports on the top edge
        bank.port("tm1", "p", self.riser[0], self.top - 2.0, self.riser[1], self.top)
        bank.port("tm1", "n", -self.riser[1], self.top - 2.0, -self.riser[0], self.top)
        for name in ("band", "trim0", "trim1", "trim2", "trim3"):
            bank.port("m2", name, inputs[name] - 0.15, self.top - 1.0, inputs[name] + 0.15, self.top)
        for name in ("vdd", "vss"):
            bank.port("m3", name, inputs[name] - 0.4, self.top - 1.0, inputs[name] + 0.4, self.top)
        return bank


def write_cell(draw, target):
    """Draw one top cell into a fresh layout, write it to target and print its size."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw(layout).cell
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    box = cell.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
