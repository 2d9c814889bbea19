from tultank.draw import METAL, NWELL, ROOT, VIA, Builder, Mos, db, devices

# SIZES FROM THE SCHEMATIC
SENSE = {name: (nodes, model, params) for name, nodes, model, params in devices("tultank_sense.sp", "tultank_sense")}
COUPLING = [name for name, (nodes, model, _) in SENSE.items()
            if model == "cap_cmim" and nodes == ["tankp", "sense_side"]]

# FLOORPLAN
TRACK = 0.6  # Metal2 track pitch in a channel
COLUMN = 0.8  # Metal3 column pitch in the field
SPACING = 1.0  # between devices in a row
RESISTOR_GAP = 1.3  # keeps EXTBlock 0.31 um clear of the next resistor's pSD
BUS = 5.0  # height of a switch's source bus, where the sources' current climbs five via levels
REFERENCE_GAP = 6.0  # between the reference halves, where the reference switch sits

# rows of small devices, west to east
NMOS_ROW = ["xtest_n", "xsense_gate_n", "xbuf_n", "xrestore_diode", "xreference_clamp", "xrestore_a", "xrestore_b"]
PMOS_ROW = ["xtest_p", "xsense_gate_p", "xbuf_p", "xreference_feed"]
RESISTOR_ROW = ["xgate_feed", "xsense_upper", "xsense_lower", "xreference_gate_feed", "xreference_top",
                "xreference_bottom", "xreference_hold_a", "xreference_hold_b", "xrestore_feed"]
HIGH_NETS = {"switch_gate", "sense_bias", "reference_gate", "refa", "refb", "restore_bias"}  # resistor ends on top
# The reference channels swing with the tank, so they run between supplies, and the sensor switch's gate keeps to VSS.
SHIELDED = ("refa", "vdd", "refb")
PLACED = {"xswitch", "xsense_hold_a", "xsense_hold_b", "xgate_hold", "xreference_gate_hold", "xreference_p",
          "xreference_n", "xreference_switch"}  # drawn on their own, beside the coupling halves and the rows


def mos_nets(name):
    drain, gate, source, bulk = SENSE[name][0]
    return drain, gate, source


def resistor_ends(name):
    """Bottom and top net of a resistor in the row."""
    first, second = SENSE[name][0][:2]
    return (second, first) if first in HIGH_NETS else (first, second)


# WIRING
def shielded(nets):
    """The nets in order, with those of SHIELDED put in SHIELDED's order on the places they hold."""
    nets = list(dict.fromkeys(nets))
    places = [index for index, net in enumerate(nets) if net in SHIELDED]
    for index, net in zip(places, [net for net in SHIELDED if net in nets]):
        nets[index] = net
    return nets


class Channel:
    """Metal2 tracks, one a net, that Metal1 or Metal3 drops reach from the rows on either side."""

    def __init__(self, b, y, nets):
        self.b = b
        self.track = {net: y + TRACK * index for index, net in enumerate(shielded(nets))}
        self.top = y + TRACK * (len(self.track) - 1)
        self.xs = {}
        self.drops = []

    def drop(self, net, x, start, metal=1):
        """Carry a net from (x, start) to its track on Metal1 or Metal3; drops of two nets must not touch."""
        y = self.track[net]
        low, high = min(start, y), max(start, y)
        for other_net, other_x, other_low, other_high, other_metal in self.drops:
            if (other_metal == metal and other_net != net and abs(other_x - x) < (0.45 if metal == 1 else 0.55)
                    and other_low < high + 0.4 and low < other_high + 0.4):
                raise ValueError(f"drops of {net} and {other_net} collide at x = {x:.2f}")
        self.drops.append((net, x, low, high, metal))
        half = 0.08 if metal == 1 else 0.15
        self.b.box(METAL[metal], x - half, start, x + half, y)
        self.b.via(1 if metal == 1 else 2, x, y)
        self.xs.setdefault(net, []).append(x)


class Field:
    """Metal3 columns at the east side, one a net, that join the channels."""

    def __init__(self, b, channels, x, supplies):
        self.b, self.channels = b, channels
        seen = {}
        for channel in channels:
            for net in channel.xs:
                seen[net] = seen.get(net, 0) + 1
        nets = [net for net in dict.fromkeys(net for channel in channels for net in channel.xs)
                if seen[net] > 1 or net in supplies]
        nets += [net for net in supplies if net not in nets]
        # the sensor gate westmost beside VSS, then the reference channels between supplies
        first = [net for net in ("switch_gate", "vss") + SHIELDED if net in nets]
        nets = first + [net for net in nets if net not in first]
        self.x = {net: x + COLUMN * index for index, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}
        self.right = x + COLUMN * (len(nets) - 1) + 0.5

    def tap(self, net, y):
        """Join a column to a supply tie's Metal1 at y."""
        self.b.stack(self.x[net], y, 1, 3)
        self.ys[net].append(y)

    def draw(self, ports=()):
        """Tracks and columns; the columns of ports run the field's full height."""
        for channel in self.channels:
            for net, xs in channel.xs.items():
                y = channel.track[net]
                low, high = min(xs), max(xs)
                if net in self.x:
                    high = max(high, self.x[net])
                    self.b.via(2, self.x[net], y)
                    self.ys[net].append(y)
                self.b.box(METAL[2], low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        bottom = min(min(ys) for ys in self.ys.values())
        top = max(max(ys) for ys in self.ys.values())
        for net, x in self.x.items():
            ys = self.ys[net] + ([bottom, top] if net in ports else [])
            self.b.box(METAL[3], x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)


# HELPERS
def snap(value):
    """Round to the 10 nm grid, so that sizes read from the schematic keep every shape on the kit's grid."""
    return round(value * 100) / 100


def via_array(b, level, x1, y1, x2, y2):
    """Fill a rectangle with vias from Metal level to level + 1, on their array spacing."""
    size, space, margin = (0.42, 0.42, 0.1) if level == 5 else (0.19, 0.29, 0.06)
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    left = snap((x1 + x2) / 2) - (columns - 1) * pitch / 2
    bottom = snap((y1 + y2) / 2) - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            b.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_column(b, level, x, y1, y2):
    """Vias from Metal level to level + 1 in a column along a strip from y1 to y2."""
    count = max(1, int((y2 - y1 - 0.2 - 0.19) / 0.48) + 1)
    for row in range(count):
        y = snap((y1 + y2) / 2) + (row - (count - 1) / 2) * 0.48
        b.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def plate(b, low, high, x1, y1, x2, y2):
    """One rectangle on every metal from low to high, joined by via arrays."""
    for metal in range(low, high + 1):
        b.box(METAL[metal], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(b, level, x1, y1, x2, y2)


def riser(b, x, y):
    """Single vias from Metal1 to Metal3, with a Metal2 pad of the rule's least area."""
    b.via(1, x, y)
    b.via(2, x, y)
    b.box(METAL[2], x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def ptap_row(b, x1, x2, y):
    b.pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"}, db.DTrans(db.DVector(x1, y)))
    return y + 0.39


def ntap_row(b, x1, x2, y):
    # a 1 um wide ntap1 keeps its nBuLay at the width NBL.a asks
    b.pcell("ntap1", {"w": "1u", "l": f"{x2 - x1:.2f}u"}, db.DTrans(db.DTrans.R90, db.DVector(x2, y)))
    b.box(METAL[1], x1 + 0.16, y + 0.2, x2 - 0.16, y + 0.8)
    return y + 0.5


def cmim(b, name, x, y):
    """A kit MIM with its MIM corner at (x, y); returns its side lengths."""
    params = SENSE[name][2]
    b.pcell("cmim", {"w": f"{params['w']:g}u", "l": f"{params['l']:g}u"}, db.DTrans(db.DVector(x, y)))
    return params["w"], params["l"]


def resistor(b, name, x, y):
    """A kit poly resistor with its body from (x, y); returns the centres of its bottom and top pins."""
    model, params = SENSE[name][1], SENSE[name][2]
    b.pcell(model, {"w": f"{params['w']:g}u", "l": f"{params['l']:g}u", "b": "0"}, db.DTrans(db.DVector(x, y)))
    centre = x + params["w"] / 2
    return (centre, y - 0.28), (centre, y + params["l"] + 0.28)


# SWITCH
def draw_switch(b, name, x, y):
    """An NMOS switch whose drains rise on Metal2 into a plate of Metal3 to Metal5 over the device, and whose
    sources run down on Metal1 alone into a bus of Metal1 to Metal5 under it. Drains and sources face each
    other on Metal1 only, which keeps the off switch's channel-to-channel coupling near the device's own.
    The gate leaves on Metal3 at the west.

    Returns the drain plate and the source bus as (x1, y1, x2, y2), and the gate riser (x, y).
    """
    params = SENSE[name][2]
    mos = Mos(b, "nmos", params["w"], params["l"], params.get("ng", 1), x, y)
    wf = mos.wf
    left, right = mos.strip_x(0) - 0.13, mos.strip_x(mos.ng) + 0.13
    drain = (left, y, right, y + wf + BUS / 2)  # over the gate strap too, for more vias
    source = (left, y - 0.6 - BUS, right, y - 0.6)
    for index in range(mos.ng + 1):
        strip = mos.strip_x(index)
        if index % 2:
            b.box(METAL[1], strip - 0.105, y, strip + 0.105, y + wf)
            b.box(METAL[2], strip - 0.105, y, strip + 0.105, drain[3] - 0.1)
            via_column(b, 1, strip, y, y + wf)
            via_column(b, 2, strip, y, drain[3] - 0.1)
        else:
            b.box(METAL[1], strip - 0.08, source[3] - 0.3, strip + 0.08, y + 0.3)
    plate(b, 3, 5, *drain)
    plate(b, 1, 5, *source)

    gate_y = mos.at(0, wf + 0.38)[1]
    gate_x = x - 0.9
    b.box(METAL[1], gate_x, gate_y - 0.13, mos.gate_left, gate_y + 0.13)
    b.stack(gate_x, gate_y, 1, 3)
    return drain, source, (gate_x, gate_y)


def hold_cap(b, name, x, y):
    """A hold MIM with a TopMetal1 tab from its top plate to a riser on Metal3 above it.

    Returns the riser (x, y) and the bottom plate's east end, where a Metal5 tab can leave for VSS.
    """
    w, l = cmim(b, name, x, y)
    riser_y = y + l + 2.1
    b.box(METAL[6], x + 0.4, y + l / 2, x + 2.4, riser_y + 0.82)
    b.stack(x + 1.4, riser_y, 3, 6)
    return (x + 1.4, riser_y), x + w - 1.0


# TRANSISTOR ROWS
def draw_transistors(b, x0, y0, low_channel_nets):
    """NMOS over a ptap row, PMOS in an NWell under an ntap row, Metal2 channels between.

    The channel under the NMOS also serves the drops from the switch cell below (low_channel_nets).
    Returns the channels, the PMOS row's and the ntap row's y, and the east end.
    """
    n_nets, g_nets, p_nets = list(low_channel_nets), [], []
    for name in NMOS_ROW:
        drain, gate, source = mos_nets(name)
        n_nets += [net for net in (drain, source) if net != "vss"]
        g_nets.append(gate)
    for name in PMOS_ROW:
        drain, gate, source = mos_nets(name)
        p_nets += [net for net in (drain, source) if net != "vdd"]
        g_nets.append(gate)

    ptap_y = y0
    low = Channel(b, ptap_y + 1.6, n_nets)
    nmos_y = low.top + 0.9
    widest_n = max(SENSE[name][2]["w"] / SENSE[name][2].get("ng", 1) for name in NMOS_ROW)
    widest_p = max(SENSE[name][2]["w"] / SENSE[name][2].get("ng", 1) for name in PMOS_ROW)
    gates = Channel(b, snap(nmos_y + widest_n + 1.3), g_nets)
    pmos_y = gates.top + 1.3
    high = Channel(b, snap(pmos_y + widest_p + 0.9), p_nets)
    ntap_y = high.top + 1.0

    x = x0 + 0.6
    for row, names in (("n", NMOS_ROW), ("p", PMOS_ROW)):
        for name in names:
            drain, gate, source = mos_nets(name)
            params = SENSE[name][2]
            ng = params.get("ng", 1)
            pmos = row == "p"
            mos = Mos(b, "pmos" if pmos else "nmos", params["w"], params["l"], ng, x, pmos_y if pmos else nmos_y,
                      flip=pmos)
            rail, channel = ("vdd", high) if pmos else ("vss", low)
            edge = mos.at(0, 0)[1]
            for index in range(ng + 1):
                net = source if index % 2 == 0 else drain
                if net == rail:
                    mos.strip_to(index, ntap_y + 0.5 if pmos else ptap_y + 0.39, pad=False)
                else:
                    channel.drop(net, mos.strip_x(index), edge)
            gates.drop(gate, (mos.gate_left + mos.gate_right) / 2, mos.gate_edge())
            x += mos.width + SPACING
    return (low, gates, high), pmos_y, ntap_y, x


# RESISTOR ROW
def draw_resistors(b, x0, y0, high_channel_nets):
    """Poly resistors upright between two channels, and the reference gate's hold MIM at the east end."""
    ends = [resistor_ends(name) for name in RESISTOR_ROW]
    low = Channel(b, y0, [bottom for bottom, _ in ends] + ["vss"])
    longest = max(SENSE[name][2]["l"] for name in RESISTOR_ROW)
    body_y = low.top + 1.3
    high = Channel(b, snap(body_y + longest + 1.4), list(high_channel_nets) + [top for _, top in ends])

    x = x0 + 0.6
    for name, (bottom_net, top_net) in zip(RESISTOR_ROW, ends):
        bottom, top = resistor(b, name, x, body_y)
        low.drop(bottom_net, bottom[0], bottom[1])
        high.drop(top_net, top[0], top[1])
        x += SENSE[name][2]["w"] + RESISTOR_GAP

    # the hold's top plate rises to the upper channel, its bottom plate drops to the lower one's VSS
    hold = "xreference_gate_hold"
    top, bottom_x = hold_cap(b, hold, x + 0.6, body_y)
    high.drop(SENSE[hold][0][0], *top, metal=3)
    b.box(METAL[5], bottom_x - 0.6, body_y + 1.0, bottom_x + 0.6, body_y - 2.1)
    b.stack(bottom_x, body_y - 1.8, 3, 5)
    low.drop("vss", bottom_x, body_y - 1.8, metal=3)
    return (low, high), bottom_x + 2.0


# BLOCK
def build():
    missing = set(SENSE) - PLACED - set(COUPLING) - set(NMOS_ROW + PMOS_ROW + RESISTOR_ROW)
    if missing:
        raise ValueError(f"no place in the floorplan for {', '.join(sorted(missing))}")
    b = Builder("tultank_sense")

    # COUPLING CAPACITOR
    # The 10 pF is split into halves stacked on one Metal5 bottom plate, each within the kit's largest MIM.
    y = 0.6
    coupling_top = y
    for name in COUPLING:
        w, l = cmim(b, name, 0.6, y)
        coupling_top = y + l
        y += l + 1.6
    coupling_w = max(SENSE[name][2]["w"] for name in COUPLING)
    b.box(METAL[5], 0.0, 0.0, coupling_w + 1.2, coupling_top + 0.6)
    b.box(METAL[6], 0.65, 0.65, coupling_w + 0.55, coupling_top - 0.05)
    b.label(6, "tankp", 0.6 + coupling_w / 2, coupling_top / 2)
    east = coupling_w + 1.2 + 3.0

    # SWITCH CELL
    # Sensor switch with its holds, the gate's hold MIM, and SENSP on TopMetal1 under the switch.
    switch_y = 4.0 + BUS + 0.6
    drain, source, gate = draw_switch(b, "xswitch", east + 1.5, switch_y)
    b.box(METAL[5], coupling_w, drain[1], drain[0] + 1.0, drain[3] + 3.0)  # strap from the coupling plate
    b.box(METAL[6], source[0] - 0.6, 0.0, source[2] + 0.6, source[3] + 0.5)
    via_array(b, 5, *source)
    b.label(6, "sensp", (source[0] + source[2]) / 2, 1.5)
    b.name(5, "sense_side", drain[0] + 1.0, (drain[1] + drain[3]) / 2)

    # channel holds east of the switch, one from each side
    hold_a_x = drain[2] + 1.5
    drain_y = snap((drain[1] + drain[3]) / 2)
    source_y = snap(source[1] + BUS / 2)
    bottom, hold_a_top = resistor(b, "xsense_hold_a", hold_a_x, drain_y + 0.28)
    riser(b, *bottom)
    b.box(METAL[3], drain[2] - 0.2, drain_y - 0.3, bottom[0] + 0.15, drain_y + 0.3)
    hold_b_x = hold_a_x + SENSE["xsense_hold_a"][2]["w"] + RESISTOR_GAP
    bottom, hold_b_top = resistor(b, "xsense_hold_b", hold_b_x, source_y + 0.28)
    b.via(1, *bottom)
    b.box(METAL[2], source[2] - 0.2, source_y - 0.3, bottom[0] + 0.15, source_y + 0.3)
    for top in (hold_a_top, hold_b_top):
        riser(b, *top)

    gate_hold_x = hold_b_x + SENSE["xsense_hold_b"][2]["w"] + 2.5
    gate_hold_l = SENSE["xgate_hold"][2]["l"]
    cell_top = max(drain[3] + 3.0, hold_a_top[1] + 0.5, hold_b_top[1] + 0.5, 1.0 + gate_hold_l + 4.0)
    ptap1_y = snap(cell_top + 0.8)
    hold_riser, bottom_x = hold_cap(b, "xgate_hold", gate_hold_x, 1.0)
    b.box(METAL[5], bottom_x - 0.6, 1.0 + gate_hold_l / 2, bottom_x + 0.6, ptap1_y + 0.7)
    b.stack(bottom_x, ptap1_y + 0.39, 1, 5)

    # ROWS
    switch_nets = ["switch_gate", "sense_bias"]
    (low, gates, high), pmos_y, ntap_y, rows_right = draw_transistors(b, east, ptap1_y, switch_nets)
    low.drop("switch_gate", gate[0], gate[1], metal=3)
    low.drop("switch_gate", hold_riser[0], hold_riser[1], metal=3)
    low.drop("sense_bias", hold_a_top[0], hold_a_top[1], metal=3)
    low.drop("sense_bias", hold_b_top[0], hold_b_top[1], metal=3)

    reference_nets = ["refa", "reference_gate", "refb", "vss"]
    (resistor_low, resistor_high), resistors_right = draw_resistors(b, east, ntap_y + 2.2, reference_nets)

    # REFERENCE
    reference = SENSE["xreference_p"][2]
    ptap2_y = resistor_high.top + 1.2
    reference_y = ptap2_y + 0.78 + 3.5
    left_x = east + 0.6
    right_x = left_x + reference["w"] + REFERENCE_GAP
    cmim(b, "xreference_p", left_x, reference_y)
    cmim(b, "xreference_n", right_x, reference_y)
    switch_params = SENSE["xreference_switch"][2]
    switch_width = switch_params.get("ng", 1) * (switch_params["l"] + 0.38) + 0.3
    fingers = switch_params["w"] / switch_params.get("ng", 1)
    middle_y = reference_y + reference["l"] / 2
    ref_x = left_x + reference["w"] + (REFERENCE_GAP - switch_width) / 2 + 0.4
    ref_y = snap(middle_y - fingers / 2 - 0.4)
    ref_drain, ref_source, ref_gate = draw_switch(b, "xreference_switch", ref_x, ref_y)
    b.box(METAL[5], left_x + reference["w"] - 1.0, ref_drain[1], ref_drain[0] + 0.5, ref_drain[3])
    b.box(METAL[5], ref_source[2] - 0.5, ref_source[1], right_x + 1.0, ref_source[3])

    # plate drops to the channel under the resistors' tops
    for net, x in (("refa", left_x + 2.0), ("refb", right_x + 2.0)):
        b.box(METAL[5], x - 0.6, reference_y + 1.0, x + 0.6, reference_y - 2.3)
        b.stack(x, reference_y - 2.0, 3, 5)
        resistor_high.drop(net, x, reference_y - 2.0, metal=3)
    resistor_high.drop("reference_gate", ref_gate[0], ref_gate[1], metal=3)
    b.name(5, "refa", left_x + reference["w"] / 2, reference_y + reference["l"] / 2)
    b.name(5, "refb", right_x + reference["w"] / 2, reference_y + reference["l"] / 2)

    # tankp to the reference's top plate, tankn on the other
    strap_low, strap_high = reference_y + 2.0, reference_y + reference["l"] - 2.0
    b.box(METAL[6], coupling_w - 8.0, min(coupling_top - 4.0, strap_low), coupling_w, strap_high)
    b.box(METAL[6], coupling_w - 8.0, strap_low, left_x + 4.0, strap_high)
    b.label(6, "tankn", right_x + reference["w"] / 2, reference_y + reference["l"] / 2)

    # FIELD
    channels = [low, gates, high, resistor_low, resistor_high]
    drops = [x for channel in channels for _, x, _, _, _ in channel.drops]
    field_x = max(drops + [rows_right, resistors_right, bottom_x + 1.5]) + 1.0
    field = Field(b, channels, field_x, ["vss", "vdd", "test"])
    span = (east - 0.2, field.right + 0.3)
    for y in (ptap1_y, ptap2_y):
        field.tap("vss", ptap_row(b, span[0], span[1], y))
    field.tap("vdd", ntap_row(b, span[0], span[1], ntap_y))
    b.box(NWELL, span[0] - 0.4, pmos_y - 0.6, span[1] + 0.4, ntap_y + 1.24)
    field.draw(ports=("test", "vdd", "vss"))
    for net in ("test", "vdd", "vss"):
        b.label(3, net, field.x[net], max(field.ys[net]))
    return b


if __name__ == "__main__":
    print(f"wrote {build().write().relative_to(ROOT)}")
