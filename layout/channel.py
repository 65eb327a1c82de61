# Layout of one rectifier control channel: klayout -zz -r layout/channel.py -rd out=build/layout/channel.gds
import math
import pathlib
import re

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["cg_comparator", "rearm_sense", "sr_latch", "delay_cell", "gate_driver", "interlock", "nmos_switch"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# placement rules, um
FINGER_MAX = 3.0      # taller fingers are split, so both rows stay short
DEVICE_GAP = 1.3      # Activ to Activ between devices, room for the gate via
GATE_VIA = 0.6        # gate via centre left of the device's Activ
CONTACT_OFF = 0.23    # poly contact from Activ: Cnt.e 0.14, and its Metal1 0.18 clear of the stripes
POLY_OUT = CONTACT_OFF + 0.16 + 0.07
GATE_BAND = CONTACT_OFF + 0.21  # far edge of the gate bars from Activ
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
RAIL_HEIGHT = 1.0
RAIL_GAP = 1.2        # Activ to the tap rail
BLOCK_GAP = 2.0
ISLAND_GAP = 2.2      # NWell of another potential: NW.b1 1.8 um
RING_WIDTH = 0.78
RING_GAP = 1.2
SWITCH_GAP = 4.0      # the gate and sense jogs run in it
JOGS = {"ng": 1.2, "ac": 2.4}


# schematic

def read_subckts():
    texts = [(ROOT / "build" / "xschem" / f"{leaf}.spice").read_text() for leaf in LEAVES]
    texts.append((ROOT / "spice" / "channel.sp").read_text())
    subckts = {}
    for text in texts:
        lines = re.sub(r"\n\+", " ", text).splitlines()
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, subckts[words[1]] = words[1], {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                subckts[name]["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return subckts


def microns(value):
    return round(float(value.rstrip("u")), 3)


def channel_devices():
    subckts, devices = read_subckts(), {}
    for instance, nodes, model, _ in subckts["channel"]["elements"]:
        if model not in subckts or model == "nmos_switch":
            continue
        block = instance[1:]
        mapping = dict(zip(subckts[model]["ports"], nodes))
        for name, pins, kind, values in subckts[model]["elements"]:
            if not kind.startswith("sg13_hv_"):
                continue
            nets = [mapping.get(pin, f"{block}.{pin}") for pin in pins]
            fingers = int(values.get("ng", 1)) * int(values.get("m", 1))
            devices[f"{block}.{name[1:]}"] = {
                "type": kind[-4], "w": microns(values["w"]) * int(values.get("m", 1)), "l": microns(values["l"]),
                "fingers": fingers, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]}
    return devices


# placement, left to right; dummy:X copies X with every terminal on the rail,
# tie:NET joins the row's rail to that net's track
PMOS_ORDER = [
    ["dummy:cmp.MPD", "cmp.MPD", "cmp.MP1", "cmp.MP2", "dummy:cmp.MP2",
     "cmp.MPOFF", "cmp.MPI", "cmp.MPK", "cmp.MPA", "cmp.MPG1", "cmp.MPG2", "cmp.MPO"],
    "pulse", "drv", "lock",
    ["dly.MP1", "dly.MP5", "dly.MP7", "dly.MP6", "dly.MP8", "dly.MP4", "dly.MP3", "dly.MP2"],
    "arm", "sense"]
NMOS_ORDER = [
    ["tie:gnd", "dummy:cmp.MN1", "cmp.MN1", "cmp.MN2", "dummy:cmp.MN2",
     "cmp.MNB", "cmp.MNE", "cmp.MNV", "cmp.MNI", "cmp.MNA", "cmp.MNR", "cmp.MNG1", "cmp.MNG2", "cmp.MNO"],
    "pulse", "drv", "lock",
    ["dly.MN2", "dly.MN1", "dly.MC2", "dly.MC1", "dly.MC0", "dly.MN6", "dly.MN7", "dly.MN8", "dly.MN9",
     "dly.MN5", "dly.MN4", "dly.MN3"],
    "arm", ["tie:gnd", "*sense", "tie:gnd"]]
FINGERS = {"cmp.MP2": 2}    # twice cmp.MP1, drawn as two of its units
PORTS = ["vbn", "bgood", "bgoodb", "dly2", "dly1", "dly0", "gate_on", "other_on", "vlim"]


class Channel:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("channel")
        self.layers = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        boxes, it = [], cell.begin_shapes_rec(self.layers[layer])
        while not it.at_end():
            boxes.append(it.shape().dbox.transformed(it.dtrans()))
            it.next()
        return boxes

    def via(self, x, y, bottom, top):
        """One via stack; pads above Metal1 are tall enough for the minimum area."""
        lower, upper = METALS.index(bottom), METALS.index(top)
        for level in range(lower, upper + 1):
            wide, narrow = (0.145, 0.105) if level == 0 else (0.145, 0.25)
            self.box(METALS[level], x - wide, y - narrow, x + wide, y + narrow)
        for level in range(lower, upper):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, metal, net, x, y):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))

    def riser(self, kind, x, y, track):
        """From a Metal1 pad at (x, y) to its track: Metal2 for the PMOS row, Metal4 for the NMOS row."""
        if kind == "p":
            self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box("Metal2", x - STUB_WIDTH / 2, track - 0.15, x + STUB_WIDTH / 2, y + 0.15)
            self.box("Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        else:
            self.via(x, y, "Metal1", "Metal3")
            self.box("Metal4", x - STUB_WIDTH / 2, y - 0.15, x + STUB_WIDTH / 2, track + 0.15)
            self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box("Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)

    # geometry of one device's PCell, relative to its Activ's lower-left corner
    def device_cell(self, device, fingers):
        name = "nmosHV" if device["type"] == "n" else "pmosHV"
        cell = self.pcell(name, w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u", ng=fingers)
        stripes = sorted((box.center().x, box) for box in self.shapes_of(cell, "Metal1") if box.height() > 0.2)
        gates = sorted((box.center().x, box) for box in self.shapes_of(cell, "GatPoly"))
        active = pya.DBox()
        for box in self.shapes_of(cell, "Activ"):
            active += box
        return cell, [x for x, _ in stripes], [(box.left, box.right) for _, box in gates], active


def expand(order, devices, kind):
    names = []
    for entry in order:
        if isinstance(entry, str):
            entry = [f"*{entry}"]
        block = []
        for item in entry:
            if item.startswith("*"):
                block += [name for name, device in devices.items() if name.startswith(item[1:] + ".") and device["type"] == kind]
            else:
                block.append(item)
        names.append(block)
    return names


def finger_count(name, device):
    fingers = FINGERS.get(name, device["fingers"])
    while device["w"] / fingers > FINGER_MAX + 1e-9 or abs(device["w"] * 100 / fingers - round(device["w"] * 100 / fingers)) > 1e-6:
        fingers += device["fingers"]
    assert device["w"] / fingers >= 0.3, f"{name}: fingers under 0.3 um"
    return fingers


def rail_net(kind):
    return "vddc" if kind == "p" else "gnd"


def switch(layout, top, x, y):
    """The NMOS switch, its rhigh gate pull-down and its ptap ring, from (x, y) in um."""
    def layer(number):
        return layout.layer(number, 0)

    gatpoly, cont, metal1 = layer(5), layer(6), layer(8)
    via1, metal2, via2, metal3 = layer(19), layer(10), layer(29), layer(30)
    via3, metal4, via4, metal5 = layer(49), layer(50), layer(66), layer(67)
    topvia1, topmetal1 = layer(125), layer(126)

    def box(index, left, bottom, right, top_edge):
        shape = pya.DBox(x + left, y + bottom, x + right, y + top_edge)
        top.shapes(index).insert(shape)
        return shape

    def snap(value):
        return round(value / 0.005) * 0.005

    def via_array(index, left, bottom, right, top_edge, size, space_x, space_y):
        columns = int((right - left - size) / (size + space_x) + 1e-6) + 1
        rows = int((top_edge - bottom - size) / (size + space_y) + 1e-6) + 1
        start_x = snap((left + right - columns * size - (columns - 1) * space_x) / 2)
        start_y = snap((bottom + top_edge - rows * size - (rows - 1) * space_y) / 2)
        for column in range(columns):
            for row in range(rows):
                cut_x = start_x + column * (size + space_x)
                cut_y = start_y + row * (size + space_y)
                box(index, cut_x, cut_y, cut_x + size, cut_y + size)

    def plate(left, bottom, right, top_edge):
        # Metal2 to Metal4 with stacked via arrays
        # Rows are 0.29 um apart, the rule for arrays larger than 3 x 3.
        for index in (metal2, metal3, metal4):
            box(index, left, bottom, right, top_edge)
        for index in (via2, via3, via4):
            via_array(index, left + 0.1, bottom + 0.1, right - 0.1, top_edge - 0.1, 0.19, 0.22, 0.29)

    def place(cell, dx, dy, rotation=0):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x + dx, y + dy)))

    width, height, side = 24.0, 21.4, 0.8
    device_x, device_y = 3.0, 5.6
    pitch, stripes = 0.83, 17
    plate_left, plate_right = 2.8, width - 1.1
    source_bottom, source_top = 0.6, device_y - 0.3
    drain_bottom, drain_top = device_y + 10.3, height - 0.6
    middle = device_y + 5.0

    # substrate ring
    # Sides of 0.8 um take two contact columns. The ptap1 cells abut at the
    # corners, and the added Metal1 closes the ring there.
    ring_upright = layout.create_cell("ptap1", "SG13_dev", {"w": "0.8u", "l": "21.4u"})
    ring_across = layout.create_cell("ptap1", "SG13_dev", {"w": "22.4u", "l": "0.8u"})
    place(ring_upright, 0, 0)
    place(ring_upright, width - side, 0)
    place(ring_across, side, 0)
    place(ring_across, side, height - side)
    box(metal1, 0.14, 0.14, width - 0.14, side - 0.14)
    box(metal1, 0.14, height - side + 0.14, width - 0.14, height - 0.14)
    box(metal1, 0.14, 0.14, side - 0.14, height - 0.14)
    box(metal1, width - side + 0.14, 0.14, width - 0.14, height - 0.14)

    # switch transistor
    # 16 fingers of 10 um halve the simulated devices against 32 of 5 um; the
    # device is 13.6 um wide and 10 um tall.
    device = layout.create_cell("nmosHV", "SG13_dev", {"w": "160u", "l": "0.45u", "ng": "16"})
    place(device, device_x, device_y)

    # staggered cut pairs along a stripe
    # Two columns 0.15 um apart, offset 0.355 um in height, keep 0.22 um
    # between cuts and 0.3 um to the next stripe's cuts, so the stripes never
    # join into one array under the 0.29 um rule: 28 cuts per level and stripe
    # against 24 in a single column.
    pairs = [(-0.265, device_y + 0.1 + row * 0.71) for row in range(14)]
    pairs += [(0.075, device_y + 0.455 + row * 0.71) for row in range(14)]

    def stripe_cuts(index, center, lowest=-1e9, highest=1e9):
        for offset, cut_y in pairs:
            if lowest <= cut_y and cut_y + 0.19 <= highest:
                box(index, center + offset, cut_y, center + offset + 0.19, cut_y + 0.19)

    # source and drain stripes
    # Even stripes are sources (9), odd ones drains (8), so the coil terminal
    # gets the smaller junction. Metal1 is widened to 0.55 um for the cut
    # pairs. Metal2 to Metal4 are stacked 0.59 um stripes, the widest at the
    # 0.24 um wide-metal space across the 0.83 um pitch, joined by cut pairs
    # over the whole finger. Via4 lands only under the stripe's own Metal5
    # half.
    for stripe in range(stripes):
        center = device_x + 0.15 + stripe * pitch
        box(metal1, center - 0.275, device_y, center + 0.275, device_y + 10.0)
        if stripe % 2 == 0:
            bottom, top_edge = source_top, device_y + 10.0
            lowest, highest = -1e9, middle - 0.35
        else:
            bottom, top_edge = device_y, drain_bottom
            lowest, highest = middle + 0.35, 1e9
        for index in (metal2, metal3, metal4):
            box(index, center - 0.295, bottom, center + 0.295, top_edge)
        for index in (via1, via2, via3):
            stripe_cuts(index, center)
        stripe_cuts(via4, center, lowest, highest)

    # gate contacts and bus
    # The PCell leaves the gates open: a poly bar below the fingers takes one
    # contact per finger, 0.39 um clear of Activ, under a Metal1 bus kept 0.2 um
    # from the stripe ends. The bus runs on right to the pull-down.
    box(gatpoly, device_x + 0.34, device_y - 0.62, device_x + 13.24, device_y - 0.18)
    for finger in range(16):
        center = device_x + 0.565 + finger * pitch
        box(cont, center - 0.08, device_y - 0.55, center + 0.08, device_y - 0.39)
    box(metal1, 1.4, device_y - 0.7, 17.6, device_y - 0.2)

    # gate to the left side
    box(metal2, 1.4, device_y - 0.7, 2.1, device_y - 0.2)
    for cut_x in (1.45, 1.86):
        box(via1, cut_x, device_y - 0.545, cut_x + 0.19, device_y - 0.355)
        box(via2, cut_x, device_y - 0.545, cut_x + 0.19, device_y - 0.355)
    box(metal3, 0, device_y - 0.7, 2.1, device_y - 0.2)

    # gate pull-down resistor
    # Four upright 17 um rhigh segments in series make the schematic's 68 um
    # (about 200 kohm) beside the device, under both straps, joined in Metal1
    # at alternate ends. Their 1.35 um pitch keeps SalBlock 0.45 um apart.
    segment = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "17u", "b": "0"})
    columns = [18.0, 19.35, 20.7, 22.05]
    base = 2.0
    for column in columns:
        place(segment, column, base)
    low_head, high_head = (base - 0.41, base - 0.15), (base + 17.15, base + 17.41)

    # gate end and segment joints
    box(metal1, 17.3, device_y - 0.7, 17.6, device_y - 0.2)
    box(metal1, 17.3, low_head[0], 17.6, device_y - 0.7)
    box(metal1, 17.3, low_head[0], columns[0] + 0.48, low_head[1])
    box(metal1, columns[0] + 0.02, high_head[0], columns[1] + 0.48, high_head[1])
    box(metal1, columns[1] + 0.02, low_head[0], columns[2] + 0.48, low_head[1])
    box(metal1, columns[2] + 0.02, high_head[0], columns[3] + 0.48, high_head[1])

    # pgnd end of the resistor
    box(via1, columns[3] + 0.155, low_head[0] + 0.035, columns[3] + 0.345, low_head[0] + 0.225)

    # source strap and pgnd port
    # The Metal2 to Metal4 plate fills the ring below the fingers and runs
    # over the ring's bottom side to 0.6 um from the edge; Metal5 and
    # TopMetal1 reach over the lower half of the fingers as well, so that
    # Via4 and TopVia1 land over the device and not only beside it. TopMetal1
    # runs on to the bottom edge as the port. Metal5 keeps 0.6 um and
    # TopMetal1 1.64 um from the drain halves, their rules for plates wider
    # than 10 um.
    plate(plate_left, source_bottom, plate_right, source_top)
    box(metal5, plate_left, source_bottom, plate_right, middle - 0.3)
    box(topmetal1, plate_left, 0, plate_right, middle - 0.82)
    via_array(topvia1, plate_left + 0.42, source_bottom + 0.1, plate_right - 0.42, middle - 1.24, 0.42, 0.42, 0.42)

    # drain strap and ac port
    # The mirror image above, over the upper half of the fingers.
    plate(plate_left, drain_bottom, plate_right, drain_top)
    box(metal5, plate_left, middle + 0.3, plate_right, drain_top)
    box(topmetal1, plate_left, middle + 0.82, plate_right, height)
    via_array(topvia1, plate_left + 0.42, middle + 1.24, plate_right - 0.42, drain_top - 0.1, 0.42, 0.42, 0.42)

    # strap halves over the pull-down
    # Right of the fingers, the two plates run on towards the middle over the
    # resistor, 0.24 um clear of the last source stripe, for more Via2 to
    # Via4 on both nets.
    plate(17.0, source_top, plate_right, middle - 0.3)
    plate(17.0, middle + 0.3, plate_right, drain_bottom)

    # drain sense tap
    # A thin Metal3 branch off the plate's left edge carries no switch current.
    box(metal3, 0, height - 1.6, plate_left + 0.1, height - 1.2)

    # ground tap on the ring
    box(metal2, 0.1, 10.0, side - 0.1, 11.0)
    for cut_y in (10.2, 10.61):
        box(via1, 0.305, cut_y, 0.495, cut_y + 0.19)
        box(via2, 0.305, cut_y, 0.495, cut_y + 0.19)
    box(metal3, 0, 10.0, side, 11.0)

    def at(left, bottom, right, top_edge):
        return pya.DBox(x + left, y + bottom, x + right, y + top_edge)

    return {
        "ac": (topmetal1, at(plate_left, height - 2.0, plate_right, height)),
        "pgnd": (topmetal1, at(plate_left, 0, plate_right, 2.0)),
        "ng": (metal3, at(0, device_y - 0.7, side, device_y - 0.2)),
        "gnd": (metal3, at(0, 10.0, side, 11.0)),
        "ac_sense": (metal3, at(0, height - 1.6, side, height - 1.2)),
    }


def place_channel():
    devices = channel_devices()
    chip = Channel()
    rows = {"p": expand(PMOS_ORDER, devices, "p"), "n": expand(NMOS_ORDER, devices, "n")}
    placed = {"p": [], "n": []}     # (item, name, device, cell, stripes, gates, active, x, segment)
    ties = {"p": [], "n": []}
    islands = []

    # horizontal placement, block by block
    ring_left = 0.0
    cursor = RING_WIDTH + RING_GAP + GATE_VIA
    ring_right = None
    segment = 0
    for index in range(len(rows["p"])):
        start, ends = cursor, []
        for kind in "pn":
            x = start
            for item in rows[kind][index]:
                if item.startswith("tie:"):
                    ties[kind].append((item[4:], x + 0.15))
                    x += 0.3 + DEVICE_GAP
                    continue
                name = item.split(":")[-1]
                device = dict(devices[name])
                if item.startswith("dummy:"):
                    device.update(d=rail_net(kind), g=rail_net(kind), s=rail_net(kind))
                fingers = finger_count(name, device)
                cell, stripes, gates, active = chip.device_cell(device, fingers)
                island = kind == "p" and device["b"] != "vddc"
                if island:
                    x += ISLAND_GAP
                    islands.append((x, x + active.width(), device["b"]))
                placed[kind].append((item, name, device, cell, stripes, gates, active, x, segment + (1 if island else 0)))
                x += active.width() + DEVICE_GAP
                if island:
                    x += ISLAND_GAP
                    segment += 2
            ends.append(x)
        cursor = max(ends) + BLOCK_GAP - DEVICE_GAP
        if index == 0:
            ring_right = cursor - BLOCK_GAP + RING_GAP
            cursor = ring_right + RING_WIDTH + RING_GAP + GATE_VIA
            segment += 1
    strip_right = cursor

    # stubs: every terminal off the rail drops to its net's track
    stubs = {}
    for kind in "pn":
        for item, name, device, cell, stripes, gates, active, x, segment in placed[kind]:
            if item.startswith("dummy:"):
                continue
            for number, stripe in enumerate(stripes):
                net = device["s"] if number % 2 == 0 else device["d"]
                if net != rail_net(kind):
                    stubs.setdefault(net, []).append((kind, x + stripe))
            stubs.setdefault(device["g"], []).append((kind, x - GATE_VIA))
        for net, x in ties[kind]:
            stubs.setdefault(net, []).append((kind, x))
    for net in ("vddc", "gnd"):
        if net in stubs:
            assert any(tie == net for kind in "pn" for tie, _ in ties[kind]), f"{net} has a track but no tie to its rail"

    # tracks
    spans = {}
    for net, points in stubs.items():
        xs = [x for _, x in points]
        left = min(xs) - 0.3
        right = strip_right + SWITCH_GAP - JOGS[net] + 0.15 if net in JOGS else max(xs) + 0.3
        spans[net] = (left, right)
    # The coil terminal swings 6 V a cycle, so it takes the lowest track with a
    # gnd track beside it over its whole length, away from the logic.
    ac, gnd = spans["ac"], spans["gnd"]
    spans["gnd"] = (min(ac[0], gnd[0]), max(ac[1], gnd[1]))
    # Packed by their left ends, each net on the free track nearest its own
    # row, so that stubs stay short: a net of PMOS alone goes to the top.
    others = sorted(set(spans) - {"ac", "gnd"}, key=lambda net: spans[net][0])
    for count in range(len(others)):
        tracks, ends = {"ac": 0, "gnd": 1}, [math.inf, math.inf] + [-math.inf] * count
        for net in others:
            left, right = spans[net]
            share = sum(kind == "p" for kind, _ in stubs[net]) / len(stubs[net])
            wanted = 2 + share * (count - 1)
            free = [slot for slot in range(2, len(ends)) if ends[slot] + 0.6 < left]
            if not free:
                break
            slot = min(free, key=lambda slot: abs(slot - wanted))
            ends[slot], tracks[net] = right, slot
        else:
            break
    print(f"{len(placed['p'])} PMOS, {len(placed['n'])} NMOS, {len(stubs)} nets on {len(ends)} tracks")

    # rows and rails, bottom to top
    finger_n = max(active.height() for *_, active, x, segment in placed["n"])
    finger_p = max(active.height() for *_, active, x, segment in placed["p"])
    gnd_top = RAIL_HEIGHT
    n_top = gnd_top + RAIL_GAP + finger_n
    track_y = [n_top + GATE_BAND + 0.6 + TRACK_PITCH * slot for slot in range(len(ends))]
    p_bottom = track_y[-1] + 0.6 + GATE_BAND
    vddc_bottom = p_bottom + finger_p + RAIL_GAP
    vddc_top = vddc_bottom + RAIL_HEIGHT
    ring_top = vddc_top + 0.24 + RING_GAP + RING_WIDTH
    gate_y = {"n": n_top + CONTACT_OFF + 0.08, "p": p_bottom - CONTACT_OFF - 0.08}
    return chip, devices, placed, ties, islands, stubs, tracks, spans, track_y, dict(
        ring_left=ring_left, ring_right=ring_right, strip_right=strip_right, switch_left=strip_right + SWITCH_GAP, gnd_top=gnd_top, n_top=n_top,
        p_bottom=p_bottom, vddc_bottom=vddc_bottom, vddc_top=vddc_top, ring_top=ring_top, gate_y=gate_y)


def draw(chip, placed, ties, islands, stubs, tracks, spans, track_y, at):
    n_top, p_bottom, gate_y = at["n_top"], at["p_bottom"], at["gate_y"]
    vddc_bottom, vddc_top = at["vddc_bottom"], at["vddc_top"]

    # devices, their gates and their stripes
    for kind in "pn":
        for item, name, device, cell, stripes, gates, active, x, segment in placed[kind]:
            height = active.height()
            bottom = p_bottom if kind == "p" else n_top - height
            chip.place(cell, x, bottom)
            far = bottom + height if kind == "p" else bottom          # Activ edge on the rail side
            near = bottom if kind == "p" else bottom + height         # Activ edge on the track side
            rail = vddc_bottom + 0.1 if kind == "p" else at["gnd_top"] - 0.1
            if item.startswith("dummy:"):
                # gate, source and drain on the rail, contacted on the rail side
                side = 1 if kind == "p" else -1
                for left, right in gates:
                    middle = x + (left + right) / 2
                    chip.box("GatPoly", x + left, far, x + right, far + side * POLY_OUT)
                    chip.box("Cont", middle - 0.08, far + side * CONTACT_OFF, middle + 0.08, far + side * (CONTACT_OFF + 0.16))
                chip.box("Metal1", x + stripes[0] - 0.08, far, x + stripes[-1] + 0.08, rail)
                continue

            # gate: poly to one contact a finger, a Metal1 bar, a via to the stub
            side = -1 if kind == "p" else 1
            contact_y = gate_y[kind]
            for left, right in gates:
                middle = x + (left + right) / 2
                chip.box("GatPoly", x + left, near, x + right, near + side * POLY_OUT)
                chip.box("Cont", middle - 0.08, contact_y - 0.08, middle + 0.08, contact_y + 0.08)
            last = x + (gates[-1][0] + gates[-1][1]) / 2
            chip.box("Metal1", x - GATE_VIA - 0.145, contact_y - 0.13, last + 0.13, contact_y + 0.13)
            chip.riser(kind, x - GATE_VIA, contact_y, track_y[tracks[device["g"]]])

            # stripes: the rail's straight to it, the rest to their tracks
            for number, stripe in enumerate(stripes):
                net = device["s"] if number % 2 == 0 else device["d"]
                middle = x + stripe
                if net == rail_net(kind) or net == device["b"]:
                    chip.box("Metal1", middle - 0.08, far, middle + 0.08, rail)
                if net != rail_net(kind):
                    via_y = near - side * 0.17
                    chip.box("Metal1", middle - 0.145, via_y - 0.16, middle + 0.145, via_y + 0.16)
                    chip.riser(kind, middle, via_y, track_y[tracks[net]])

    # rail ties
    for kind in "pn":
        for net, x in ties[kind]:
            rail = vddc_bottom + 0.1 if kind == "p" else at["gnd_top"] - 0.1
            chip.box("Metal1", x - 0.13, rail, x + 0.13, gate_y[kind])
            chip.riser(kind, x, gate_y[kind], track_y[tracks[net]])

    # tracks
    for net, slot in tracks.items():
        left, right = spans[net]
        chip.box("Metal3", left, track_y[slot] - TRACK_WIDTH / 2, right, track_y[slot] + TRACK_WIDTH / 2)

    # wells, thick oxide and rails, one set per segment
    segments = {}
    for kind in "pn":
        for item, name, device, cell, stripes, gates, active, x, segment in placed[kind]:
            key = (kind, segment)
            box = pya.DBox(x, 0, x + active.width(), 1)
            segments[key] = segments.get(key, box) + box
    for (kind, segment), box in segments.items():
        if kind == "p":
            well = pya.DBox(box.left - 0.62, p_bottom - 0.62, box.right + 0.62, vddc_top + 0.24)
            chip.box("NWell", well.left, well.bottom, well.right, well.top)
            chip.box("ThickGateOx", well.left, well.bottom, well.right, p_bottom + max(a.height() for *_, a, x, s in placed["p"]) + 0.62)
            tap = chip.pcell("ntap1", w=f"{well.width() - 0.48:.3f}u", l="1u")
            chip.place(tap, well.left + 0.24, vddc_bottom)
        else:
            deepest = n_top - max(a.height() for *_, a, x, s in placed["n"])
            chip.box("ThickGateOx", box.left - 0.27, deepest - 0.6, box.right + 0.27, n_top + 0.6)

    # vddc strap over the rails, Via1 every 0.6 um where a tap lies beneath
    strap_left = min(box.left for (kind, _), box in segments.items() if kind == "p") - 0.62
    strap_right = max(box.right for (kind, _), box in segments.items() if kind == "p") + 0.62
    middle = (vddc_bottom + vddc_top) / 2
    chip.box("Metal2", strap_left, middle - 0.3, strap_right, middle + 0.3)
    for (kind, segment), box in segments.items():
        if kind != "p" or any(island[0] <= box.left <= island[1] for island in islands):
            continue
        x = box.left - 0.62 + 0.24 + 0.4
        while x < box.right + 0.62 - 0.24 - 0.4:
            chip.box("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
            x += 0.6
    at["vddc_strap"] = pya.DBox(strap_left, middle - 0.3, strap_right, middle + 0.3)

    # gnd rail under the NMOS row, and the comparator's ring on it
    right = at["strip_right"]
    chip.place(chip.pcell("ptap1", w=f"{at['switch_left']:.3f}u", l=f"{RAIL_HEIGHT:.3f}u"), 0, 0)
    # The sides stand 0.3 um clear of the rail, whose contacts do not line up with theirs.
    side = chip.pcell("ptap1", w=f"{RING_WIDTH:.3f}u", l=f"{at['ring_top'] - RING_WIDTH - RAIL_HEIGHT - 0.6:.3f}u")
    chip.place(side, at["ring_left"], RAIL_HEIGHT + 0.3)
    chip.place(side, at["ring_right"], RAIL_HEIGHT + 0.3)
    chip.place(chip.pcell("ptap1", w=f"{at['ring_right'] + RING_WIDTH:.3f}u", l=f"{RING_WIDTH:.3f}u"), 0, at["ring_top"] - RING_WIDTH)
    for x in (at["ring_left"], at["ring_right"]):
        chip.box("pSD", x - 0.03, RAIL_HEIGHT - 0.1, x + RING_WIDTH + 0.03, RAIL_HEIGHT + 0.4)
        chip.box("pSD", x - 0.03, at["ring_top"] - RING_WIDTH - 0.4, x + RING_WIDTH + 0.03, at["ring_top"] - RING_WIDTH + 0.1)
        chip.box("Metal1", x + 0.14, RAIL_HEIGHT - 0.2, x + RING_WIDTH - 0.14, RAIL_HEIGHT + 0.5)
        chip.box("Metal1", x + 0.14, at["ring_top"] - RING_WIDTH - 0.5, x + RING_WIDTH - 0.14, at["ring_top"] - RING_WIDTH + 0.2)

    # switch right of the strip, its gate, sense and ring joined through the gap
    left = at["switch_left"]
    ports = switch(chip.layout, chip.top, left, 0)
    chip.box("Metal1", right - 0.3, 0.14, left + 0.3, RAIL_HEIGHT - 0.14)
    for net, port in (("ng", "ng"), ("ac", "ac_sense")):
        jog, y, landing = left - JOGS[net], track_y[tracks[net]], ports[port][1]
        target = landing.center().y
        if abs(y - target) < 0.6:
            chip.box("Metal3", jog - 0.15, min(y, target) - 0.2, landing.left + 0.3, max(y, target) + 0.2)
            continue
        chip.box("Metal4", jog - 0.13, min(y, target) - 0.15, jog + 0.13, max(y, target) + 0.15)
        chip.box("Metal3", jog - 0.15, target - 0.2, landing.left + 0.3, target + 0.2)
        chip.box("Via3", jog - 0.095, y - 0.095, jog + 0.095, y + 0.095)
        chip.box("Via3", jog - 0.095, target - 0.095, jog + 0.095, target + 0.095)
    for net in ("ac", "pgnd"):
        chip.label("TopMetal1", net, ports[net][1].center().x, ports[net][1].center().y)

    # port labels
    for net in PORTS:
        y = track_y[tracks[net]]
        chip.label("Metal3", net, spans[net][0] + 0.15, y)
    strap = at["vddc_strap"]
    chip.label("Metal2", "vddc", strap.right - 0.3, strap.center().y)
    chip.label("Metal1", "gnd", right - 0.5, RAIL_HEIGHT / 2)


def main():
    out = pathlib.Path(globals().get("out", "build/layout/channel.gds"))
    chip, devices, placed, ties, islands, stubs, tracks, spans, track_y, at = place_channel()
    draw(chip, placed, ties, islands, stubs, tracks, spans, track_y, at)
    out.parent.mkdir(parents=True, exist_ok=True)
    chip.layout.write(str(out))
    print("wrote", out)


main()
