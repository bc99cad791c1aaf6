import os
import sys

from draw import Bank, Sheet, draw_unit, pya, read_sizes, snap, write_cell

SCHEMATIC = os.path.join("cells", "tuner_analog.spice")
TARGET = os.path.join("build", "gds", "tuner_analog.gds")

PORTS = ["code0", "code1", "code2", "code3", "reset", "chop", "strobe", "zero", "rest", "comp",
         "vcm", "vbp", "vbpc", "vbn", "vbnc", "vdd", "vss"]
INNER = ["vr_p", "vr_n", "vr_c", "th_p", "th_n", "mp", "mn"]
BLOCKS = {"master": "tuner_analog_master", "ladder": "tuner_analog_ladder", "comparator": "tuner_analog_comparator"}

# the master's switches, placed first so that they sit under the unit's pins
SWITCHES = ["xsip_s", "xsin_s", "xsip_x", "xsin_x", "xsip_c", "xsin_c", "xsop_s", "xson_s", "xsop_x", "xson_x", "xsres"]

# switch gates and comparator inputs, kept apart in the channel by vss tracks
SWITCH_GATES = ["master.straight", "master.crossed", "master.reset_on", "master.hold_on",
                "master.in_straight", "master.in_crossed"]
COMPARATOR_INPUTS = ["comparator.bottom_p", "comparator.bottom_n", "comparator.in1_p", "comparator.in1_n"]

TRACK_PITCH = 0.6
TRACK = 0.3
PAD = 0.3
LANE = 0.2
SEGMENT = 15.0      # rppd segment length in the comparator
DEVICE_GAP = 0.9
RES_GAP = 1.0
BLOCK_GAP = 1.5     # room for a block's vdd tap lane before the next block


def read_devices(subckt):
    """Instances of one subcircuit as name, nets, model and parameters (um)."""
    ports, devices, inside = [], [], False
    with open(SCHEMATIC) as deck:
        for line in deck:
            words = line.split(";")[0].lower().split()
            if words[:1] == [".subckt"]:
                inside = words[1] == subckt
                if inside:
                    ports = [word for word in words[2:] if "=" not in word]
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = {key: float(value.removesuffix("u")) for key, value in
                          (word.split("=") for word in words if "=" in word)}
                devices.append({"name": words[0], "nets": nets[:-1], "model": nets[-1], **params})
    if not devices:
        sys.exit(f"{SCHEMATIC}: no subcircuit {subckt}")
    return ports, devices


def net_names(block, ports, devices):
    """Top-level net of every net of a block: its ports keep their names, the rest are prefixed."""
    for device in devices:
        device["nets"] = [net if net in ports else f"{block}.{net}" for net in device["nets"]]
        device["block"] = block
    return devices


class Channel:
    """Metal3 tracks between the nmos and pmos rows, with straight drops onto them. Shared nets run the
    whole length below the local ones, and the blocks, which never overlap in x, reuse the local tracks,
    so each block's channel is only as deep as its own nets."""

    def __init__(self, sheet, shared, local, y0):
        self.sheet = sheet
        self.y = {net: snap(y0 + (index + 0.5) * TRACK_PITCH) for index, net in enumerate(shared)}
        self.block_top = {}
        for block, nets in local.items():
            base = y0 + len(shared) * TRACK_PITCH
            self.y.update({net: snap(base + (index + 0.5) * TRACK_PITCH) for index, net in enumerate(nets)})
            self.block_top[block] = snap(base + len(nets) * TRACK_PITCH)
        self.bottom = y0
        self.top = max(self.block_top.values())
        self.reach = {net: [] for net in self.y}
        self.drops = []

    def drop(self, net, x, y, layer):
        # a vertical on metal2 (rows) or metal4 (unit, bank, capacitors) from y onto the net's track
        track = self.y[net]
        self.sheet.line(layer, x, y, x, track, LANE if layer == "m2" else TRACK)
        self.sheet.via(x, track, "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4", PAD)
        self.reach[net].append(x)
        self.drops.append((layer, x, min(y, track), max(y, track), net))

    def draw(self, right):
        spans = {}
        for net, xs in self.reach.items():
            if not xs:
                continue
            x1 = max(xs) if net not in PORTS else right
            spans.setdefault(self.y[net], []).append((min(xs), x1, net))
            self.sheet.line("m3", min(xs), self.y[net], x1, self.y[net], TRACK)
            if net in PORTS:
                y = self.y[net]
                self.sheet.pin("m3", net, pya.DBox(right - 1.0, y - TRACK / 2, right, y + TRACK / 2))
            elif net in INNER:
                self.sheet.label("m3", net, (min(xs) + x1) / 2, self.y[net])
        for y, runs in spans.items():
            runs.sort()
            for first, second in zip(runs, runs[1:]):
                if second[0] < first[1] + 1.0:
                    sys.exit(f"tracks of {first[2]} and {second[2]} meet at y = {y:.2f} um")

    def check(self):
        # drops of different nets on one layer must keep a lane apart where they overlap in y
        by_layer = {}
        for layer, x, y0, y1, net in self.drops:
            by_layer.setdefault(layer, []).append((x, y0, y1, net))
        for layer, drops in by_layer.items():
            drops.sort()
            for index, (x, y0, y1, net) in enumerate(drops):
                for other in drops[index + 1:]:
                    if other[0] - x > 0.5:
                        break
                    if other[3] != net and other[1] < y1 + 0.3 and y0 < other[2] + 0.3:
                        sys.exit(f"{layer} drops of {net} and {other[3]} meet near x = {x:.2f} um")


def mos(sheet, device, x, edge, facing):
    """A device with its strips and gate brought to the channel side; returns its drops and right edge.
    facing is +1 for an nmos below the channel (active top at edge), -1 for a pmos above it (bottom at edge)."""
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    ng = int(device.get("ng", 1))
    length = device["l"]
    height = snap(device["w"] / ng)
    pitch = length + 0.38
    y = snap(edge - height) if facing > 0 else edge
    sheet.pcell(kind, {"w": f"{height * ng:.3f}u", "l": f"{length:.3f}u", "ng": str(ng)}, x, y)
    drain, gate, source, _ = device["nets"]
    strips = [snap(x + 0.15 + index * pitch) for index in range(ng + 1)]
    drops = []
    pad_y = snap(edge - 0.105) if facing > 0 else snap(edge + 0.105)
    for index, strip in enumerate(strips):
        sheet.stack(strip, pad_y, "m1", "m2")
        drops.append((source if index % 2 == 0 else drain, strip, pad_y))

    # gate bar on the far side, jogged on metal1 to a lane beyond the last strip
    far = y if facing > 0 else snap(y + height)
    bar_y = snap(far - 0.37) if facing > 0 else snap(far + 0.37)
    gx0, gx1 = snap(x + 0.34), snap(x + 0.34 + (ng - 1) * pitch + length)
    sheet.box("poly", gx0, bar_y - 0.24, gx1, bar_y + 0.24)
    contact = snap((gx0 + gx1) / 2)
    sheet.stack(contact, bar_y, "poly", "m1")
    lane = snap(strips[-1] + 0.55)
    sheet.box("m1", contact - 0.13, bar_y - 0.13, lane + 0.145, bar_y + 0.13)
    sheet.stack(lane, bar_y, "m1", "m2")
    drops.append((gate, lane, bar_y))
    return drops, snap(lane + 0.3)


def serpentine(sheet, width, length, segments, x, top):
    """rppd segments in series hanging from top, linked at alternate ends; returns the end pads and the right edge."""
    piece = snap(length / segments)
    pitch = snap(width + RES_GAP)
    y = snap(top - 0.45 - piece)
    for index in range(segments):
        sheet.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{piece:.3f}u", "b": "0"}, x + index * pitch, y)
    low, high = snap(y - 0.28), snap(y + piece + 0.28)
    for index in range(segments - 1):
        link = low if index % 2 == 0 else high
        sheet.box("m1", x + index * pitch + 0.02, link - 0.15, x + (index + 1) * pitch + width - 0.02, link + 0.15)
    ends = [snap(x + width / 2), snap(x + (segments - 1) * pitch + width / 2)]
    for end in ends:
        sheet.stack(end, high, "m1", "m2")
    return ends, high, snap(x + segments * pitch)


def ladder_string(sheet, resistors, x, top):
    """The ladder's four strings, two segments each, placed ABCD DCBA with nested links below."""
    width = resistors[0]["w"]
    pitch = snap(width + RES_GAP)
    order = list(range(4)) + list(range(3, -1, -1))
    pieces = [snap(resistor["l"] / 2) for resistor in resistors]
    longest = max(pieces)
    bottom = snap(top - 0.45 - longest)
    drops = []
    first_seen = {}
    for slot, index in enumerate(order):
        resistor = resistors[index]
        segment_x = snap(x + slot * pitch)
        segment_y = snap(top - 0.45 - pieces[index])
        sheet.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{pieces[index]:.3f}u", "b": "0"}, segment_x, segment_y)
        centre = snap(segment_x + width / 2)
        high, low = snap(segment_y + pieces[index] + 0.28), snap(segment_y - 0.28)
        sheet.stack(centre, high, "m1", "m2")
        end = resistor["nets"][0] if index not in first_seen else resistor["nets"][1]
        drops.append((end, centre, high))

        # links on metal2 below the string, the inner pair highest
        link_y = snap(bottom - 1.0 - (3 - index) * 0.6)
        sheet.stack(centre, low, "m1", "m2")
        sheet.line("m2", centre, low, centre, link_y, LANE)
        if index in first_seen:
            sheet.line("m2", first_seen[index], link_y, centre, link_y, LANE)
        first_seen[index] = centre
    return drops, snap(x + len(order) * pitch)


def cap(sheet, device, x, y):
    """A cmim with its top plate on a TopMetal1 tab below it and its bottom plate dropped at its right."""
    side = device["w"]
    sheet.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}, x, y)
    top, bottom = device["nets"]
    tab_x, tab_y = snap(x + 1.2), snap(y - 3.0)
    sheet.box("tm1", tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, y + 1.5)
    sheet.stack(tab_x, tab_y, "m4", "tm1", 2, 2)
    plate_x, plate_y = snap(x + side - 1.0), snap(y + 1.0)
    sheet.via(plate_x, plate_y, "m4", "m5")
    return [(top, tab_x, tab_y), (bottom, plate_x, plate_y)], snap(x + side + 3.0)


def draw_tuner(layout):
    unit = draw_unit(layout, read_sizes(SCHEMATIC, "tuner_analog_unit"), "master_unit")
    plan = Bank(read_sizes(SCHEMATIC, "tuner_analog_bank"), "master_bank")
    bank = plan.draw_bank(layout)
    top = Sheet(layout, "tuner_analog")
    top.place(bank, pya.DTrans())

    # devices of the three blocks, the unit and the bank left out
    devices = []
    for block, subckt in BLOCKS.items():
        ports, found = read_devices(subckt)
        devices += net_names(block, ports, [device for device in found if device["name"] not in ("xunit", "xbank")])
    nmos = [device for device in devices if device["model"] == "sg13_lv_nmos"]
    pmos = [device for device in devices if device["model"] == "sg13_lv_pmos"]
    latch_pair = [device for device in pmos if device["nets"][3] != "vdd"]
    pmos = [device for device in pmos if device["nets"][3] == "vdd"]
    ladder = [device for device in devices if device["block"] == "ladder" and device["model"] == "rppd"]
    string = [device for device in ladder if device["w"] == 1.0]
    tie = [device for device in ladder if device["w"] != 1.0]
    resistors = [device for device in devices if device["block"] == "comparator" and device["model"] == "rppd"]
    caps = [device for device in devices if device["model"] == "cap_cmim"]

    # channel order: ports, inner nets, then every other net, with shields round the switch gates
    nets = []
    for device in devices:
        for net in device["nets"]:
            if net not in nets:
                nets.append(net)
    unit_nets = {"inp": "master.inp", "inn": "master.inn", "outp": "master.outp", "outn": "master.outn"}
    others = [net for net in nets if net not in PORTS + INNER + SWITCH_GATES + COMPARATOR_INPUTS]
    shared = (PORTS + ["vss_shield_a"] + SWITCH_GATES + ["vss_shield_b"] + INNER + ["vss_shield_c"]
              + COMPARATOR_INPUTS + ["vss_shield_d"] + [net for net in others if "." not in net])
    local = [[net for net in others if net.startswith(block + ".")] for block in BLOCKS]

    # rows, bottom up: nmos and resistors, channel, pmos, capacitors
    row_base = snap(plan.top + 5.0)
    tallest_n = max(snap(device["w"] / device.get("ng", 1)) for device in nmos)
    n_edge = snap(row_base + 2.2 + tallest_n)
    longest = max(max(device["l"] / 2 for device in string), SEGMENT)
    channel = Channel(top, shared, dict(zip(BLOCKS, local)), snap(max(n_edge + 1.5, row_base + longest + 6.0)))
    p_edge = {block: snap(channel.block_top[block] + 1.5) for block in BLOCKS}

    width = unit.cell.dbbox().width()
    # the unit sits at the left end, so that its drops and the bank's never share an x
    unit_x = -150.0

    # transistors from under the unit's pins, nmos and pmos in lanes of their own, block by block
    x = snap(unit_x + 8.0)
    n_start = x
    placed = sorted(nmos + pmos, key=lambda device: (device["name"] not in SWITCHES or device["block"] != "master",
                                                      SWITCHES.index(device["name"]) if device["name"] in SWITCHES
                                                      else devices.index(device)))
    spans = {}
    for device in placed + latch_pair:
        block = device["block"]
        if device is latch_pair[0]:
            x = snap(x + 3.0)
            block = "latch"
        elif device in latch_pair:
            block = "latch"
        elif block not in spans and spans:
            x = snap(x + BLOCK_GAP)
        start = spans.get(block, (x, x))[0]
        facing = 1 if device in nmos else -1
        edge = n_edge if facing > 0 else p_edge[device["block"]]
        drops, right = mos(top, device, x, edge, facing)
        for net, lane, y in drops:
            channel.drop(net, lane, y, "m2")
        spans[block] = (start, right)
        x = snap(right + DEVICE_GAP)
    row_end = spans["comparator"][1]
    island, island_end = spans["latch"]

    # resistors beyond the rows
    x = snap(island_end + 4.0)
    res_top = snap(channel.bottom - 1.2)
    for resistor in resistors:
        segments = 2 * max(1, round(resistor["l"] / SEGMENT / 2))
        ends, pad_y, x = serpentine(top, resistor["w"], resistor["l"], segments, x, res_top)
        for net, end in zip(resistor["nets"][:2], ends):
            channel.drop(net, end, pad_y, "m2")
        x = snap(x + 1.0)
    string_drops, x = ladder_string(top, string, snap(x + 1.0), res_top)
    for net, end, pad_y in string_drops:
        channel.drop(net, end, pad_y, "m2")
    for resistor in tie:
        segment_x = snap(x + 1.0)
        y = snap(res_top - 0.45 - resistor["l"])
        top.pcell("rppd", {"w": f"{resistor['w']:.3f}u", "l": f"{resistor['l']:.3f}u", "b": "0"}, segment_x, y)
        high, low = snap(y + resistor["l"] + 0.28), snap(y - 0.28)
        top.stack(snap(segment_x + 0.5), high, "m1", "m2")
        top.stack(snap(segment_x + 1.5), low, "m1", "m2")
        channel.drop(resistor["nets"][0], snap(segment_x + 0.5), high, "m2")
        channel.drop(resistor["nets"][1], snap(segment_x + 1.5), low, "m2")
        x = snap(segment_x + resistor["w"] + 1.0)
    resistor_end = x

    # taps and wells, the pmos row stepping with each block's channel
    n_tap = snap(n_edge - tallest_n - 2.2)
    top.pcell("ptap1", {"w": f"{row_end - n_start:.3f}u", "l": "1u"}, n_start, n_tap)
    tap_lanes = [("vss", n_tap + 0.5, snap(n_start - 0.6), n_start)]
    p_tap = {}
    for block, (x0, x1) in spans.items():
        owner = "comparator" if block == "latch" else block
        members = [device for device in pmos + latch_pair if device["block"] == owner]
        tallest = max(snap(device["w"] / device.get("ng", 1)) for device in members)
        edge = p_edge[owner]
        p_tap[block] = snap(edge + tallest + 1.2)
        top.pcell("ntap1", {"w": f"{x1 - x0:.3f}u", "l": "1u"}, x0, p_tap[block])
        top.box("nwell", x0 - 0.6, edge - 0.31, x1 + 0.3, p_tap[block] + 1.31)
        top.box("psd", x0 - 0.3, edge - 0.3, x1, edge + tallest + 0.3)
        net = "comparator.latch_source" if block == "latch" else "vdd"
        tap_lanes.append((net, p_tap[block] + 0.5, snap(x1 + 0.6), x1 - 1.0))

    # each tap strip reaches its net's track by one drop at its end
    for net, y, lane, start in tap_lanes:
        top.box("m1", min(lane, start) - 0.15, y - 0.4, max(lane, start + 1.0) + 0.15, y + 0.4)
        top.stack(lane, y, "m1", "m2")
        channel.drop(net, lane, y, "m2")

    # unit above the pmos row, capacitors over the comparator's part of it
    unit_y = snap(p_tap["master"] + 3.0)
    top.place(unit, pya.DTrans(unit_x, unit_y))
    x = snap(max(unit_x + width + 3.0, spans["comparator"][0]))
    cap_y = snap(max(p_tap.values()) + 6.0)
    for device in caps:
        drops, x = cap(top, device, x, cap_y)
        for net, drop_x, y in drops:
            channel.drop(net, drop_x, y, "m4")

    # unit ports into the channel
    for port, net in unit_nets.items():
        layer, box = unit.ports[port]
        centre = snap(unit_x + box.center().x)
        top.via(centre, unit_y + 0.4, "m3", "m4", PAD)
        channel.drop(net, centre, unit_y + 0.4, "m4")
    vss_x = snap(unit_x + unit.ports["vss"][1].right - 1.0)
    top.via(vss_x, unit_y + 0.4, "m2", "m4")
    channel.drop("vss", vss_x, unit_y + 0.4, "m4")

    # bias ports and vdd over the unit's top edge, nested round its left side
    unit_top = snap(unit_y + unit.cell.dbbox().height())
    upper = [(unit.ports[net][1].center().x, net, "m3") for net in ("vbp", "vbpc", "vbnc", "vbn", "vcm")]
    upper.append((unit.ports["vdd"][1].right - 1.0, "vdd", "m2"))
    for rank, (port_x, net, layer) in enumerate(sorted(upper)):
        port_x = snap(unit_x + port_x)
        jog_y = snap(unit_top + 1.0 + rank * 0.8)
        side_x = snap(unit_x - 1.0 - rank * 0.8)
        top.via(port_x, unit_top - 0.4, layer, "m4", PAD if layer == "m3" else 0.4)
        top.line("m4", port_x, unit_top - 0.4, port_x, jog_y, TRACK)
        top.line("m4", side_x, jog_y, port_x, jog_y, TRACK)
        channel.drop(net, side_x, jog_y, "m4")

    # bank ports up through the nmos row
    bank_nets = {"p": "mp", "n": "mn", "band": "vdd", "trim0": "code0", "trim1": "code1", "trim2": "code2",
                 "trim3": "code3", "vdd": "vdd", "vss": "vss"}
    for port, net in bank_nets.items():
        layer, box = bank.ports[port]
        centre = snap(box.center().x)
        if layer == "tm1":
            top.stack(centre, plan.top - 1.0, "m4", "tm1", 2, 2)
            channel.drop(net, centre, plan.top - 1.0, "m4")
        else:
            top.via(centre, plan.top - 0.4, layer, "m4")
            channel.drop(net, centre, plan.top - 0.4, "m4")

    # shields joined to vss at the channel's left end
    right = snap(max(resistor_end, x) + 4.0)
    channel.check()
    channel.draw(right)
    shields = [channel.y[net] for net in ("vss_shield_a", "vss_shield_b", "vss_shield_c", "vss_shield_d")]
    left = snap(min(min(xs) for xs in channel.reach.values() if xs) - 1.0)
    top.line("m3", left, channel.y["vss"], right, channel.y["vss"], TRACK)
    for y in shields + [channel.y["vss"]]:
        top.line("m3", left, y, right - 2.0, y, TRACK)
        top.via(left, y, "m3", "m4", PAD)
    top.line("m4", left, channel.y["vss"], left, shields[-1], TRACK)
    return top


if __name__ == "__main__":
    write_cell(draw_tuner, TARGET)
