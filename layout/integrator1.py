import os

from draw import LINE, Bank, Sheet, draw_unit, pya, read_sizes, snap, write_cell

SCHEMATIC = os.path.join("cells", "integrator1.spice")
TARGET = os.path.join("build", "gds", "integrator1.gds")


# integrator floor plan: the bank at the bottom, a routing channel, the two units, a bias strip
UNIT_GAP = 38.0     # between the units, for the bank's control and supply lines
TRACK_PITCH = 1.2
CHANNEL = ["cmc", "in_n", "in_p", "n", "shield", "p"]     # channel tracks from the units down
BIAS = ["vbp", "vbpc", "vbnc", "vbn", "vcm"]    # bias strip tracks from the units up
CONTROLS = ["band", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]
TRACK = 0.5


def draw_integrator(layout):
    unit = draw_unit(layout, read_sizes(SCHEMATIC, "integrator1_unit"))
    plan = Bank(read_sizes(SCHEMATIC, "integrator1_bank"))
    bank = plan.draw_bank(layout)
    top = Sheet(layout, "integrator1")
    top.place(bank, pya.DTrans())

    width = unit.cell.dbbox().width()
    height = unit.cell.dbbox().height()
    unit_y = snap(plan.top + (len(CHANNEL) + 1) * TRACK_PITCH)
    unit_top = snap(unit_y + height)
    offset = snap(UNIT_GAP / 2 + width)
    cell_top = snap(unit_top + (len(BIAS) + 0.5) * TRACK_PITCH)
    units = {"xua": pya.DTrans(-offset, unit_y), "xub": pya.DTrans(pya.DTrans.M90, offset, unit_y)}
    for trans in units.values():
        top.place(unit, trans)

    def port(name, net):
        layer, box = unit.ports[net]
        return layer, units[name] * box

    track_y = {net: snap(unit_y - (index + 1) * TRACK_PITCH) for index, net in enumerate(CHANNEL)}
    bias_y = {net: snap(unit_top + (index + 1) * TRACK_PITCH) for index, net in enumerate(BIAS)}

    # unit pins down to the channel
    drops = {}
    for name in units:
        for net, track in (("outp", "p"), ("outn", "n"), ("inp", "in_p"), ("inn", "in_n"), ("cmc", "cmc")):
            x = port(name, net)[1].center().x
            top.line("m3", x, unit_y + 0.4, x, track_y[track])
            top.via(x, track_y[track], "m3", "m4")
            drops[name, net] = x

    # channel tracks; inputs and node ports leave at the sides
    # The p track runs on as far as the n track does, so both nodes carry the same wire.
    left, right = -offset, offset
    lines = {
        "cmc": (drops["xua", "cmc"], drops["xub", "cmc"], "cmc"),
        "ina_n": (left, drops["xua", "inn"], "in_n"),
        "inb_n": (drops["xub", "inn"], right, "in_n"),
        "ina_p": (left, drops["xua", "inp"], "in_p"),
        "inb_p": (drops["xub", "inp"], right, "in_p"),
        "n": (drops["xua", "outn"], right, "n"),
        "p": (left, -drops["xua", "outn"], "p"),
        "vss": (left, right, "shield"),
    }
    for net, (x1, x2, track) in lines.items():
        y = track_y[track]
        top.line("m4", x1, y, x2, y, TRACK)
        if net == "cmc":
            top.label("m4", net, (x1 + x2) / 2, y)
        elif net != "vss":
            edge = x1 if x1 == left else x2
            inner = edge + 1.0 if edge == left else edge - 1.0
            top.pin("m4", net, pya.DBox(min(edge, inner), y - TRACK / 2, max(edge, inner), y + TRACK / 2))

    # bank node risers up to their tracks
    for net in ("p", "n"):
        riser = bank.ports[net][1]
        x = riser.center().x
        top.box("tm1", riser.left, plan.top - 1.0, riser.right, track_y[net] + 0.82)
        top.stack(x, track_y[net], "m4", "tm1", 8, 2, 3)

    # control and supply lines from the bank up through the gap between the units
    for net in CONTROLS:
        layer, box = bank.ports[net]
        x = box.center().x
        if layer == "m2":
            top.via(x, plan.top - 0.5, "m2", "m3")
            top.line("m3", x, plan.top - 0.5, x, cell_top - 0.4, 0.3)
            top.pin("m3", net, pya.DBox(x - 0.15, cell_top - 0.8, x + 0.15, cell_top))
        else:
            top.box("m3", box.left, box.bottom, box.right, cell_top)
            top.pin("m3", net, pya.DBox(box.left, cell_top - 0.8, box.right, cell_top))

    # vss track between the node tracks, so p and n do not couple along the channel
    top.via(bank.ports["vss"][1].center().x, track_y["shield"], "m3", "m4")

    # supply bars between the units' rails
    for net in ("vdd", "vss"):
        rail = port("xua", net)[1]
        top.box("m2", rail.right, rail.bottom, -rail.right, rail.top)
        x = bank.ports[net][1].center().x
        top.stack(x, rail.center().y, "m2", "m3", 2, 2)

    # bias pins up to the strip, joined across, and out at the top edge above xua
    for net in BIAS:
        for name in units:
            x = port(name, net)[1].center().x
            end = cell_top - 0.4 if name == "xua" else bias_y[net]
            top.line("m3", x, unit_top - 0.4, x, end)
            top.via(x, bias_y[net], "m3", "m4")
        x = port("xua", net)[1].center().x
        top.line("m4", x, bias_y[net], -x, bias_y[net], TRACK)
        top.pin("m3", net, pya.DBox(x - LINE / 2, cell_top - 0.8, x + LINE / 2, cell_top))

    # inner nets that the headroom testbench reads
    for name, trans in units.items():
        for net, (layer, point) in unit.nets.items():
            where = trans * point
            top.label(layer, f"{name}_{net}", where.x, where.y)
    return top


if __name__ == "__main__":
    write_cell(draw_integrator, TARGET)
