import re

from tultank.draw import METAL, NWELL, ROOT, Builder, Mos, db, devices

# SIZES FROM THE SCHEMATIC
PAIR = devices("tultank_pair.sp", "tultank_pair")
UNIT = devices("tultank_varunit.sp", "tultank_varunit")
DRIVER = devices("tultank_vardrv.sp", "tultank_vardrv")
CORE = devices("tultank_core.sp", "tultank_core")
VARACTOR = next(device for device in UNIT if "nmos" in device[2])[3]
COUPLING = next(device for device in UNIT if device[2] == "cap_cmim")[3]
BIAS = next(device for device in UNIT if device[2] == "rhigh")[3]
PAIR_MOS = PAIR[0][3]
RESISTOR = next(device for device in CORE if device[2] == "rhigh")[3]
STRINGS = {}
for name, nodes, model, params in CORE:
    match = re.match(r"xr([gs])(\d)_(\d+)", name)
    if match:
        STRINGS.setdefault((match[1], int(match[2])), []).append(nodes[:2])

# FLOORPLAN
FINGERS_PER_ROW = 42  # each varactor folds into rows of this many fingers
ROWS = -(-VARACTOR["ng"] // FINGERS_PER_ROW)
UNIT_LENGTH = -(-VARACTOR["ng"] // ROWS) * (VARACTOR["l"] + 0.38) + 0.3
ROW_PITCH = 3.2 + VARACTOR["w"] / VARACTOR["ng"] + 2.0
SLOT_PITCH = max(ROWS * ROW_PITCH, COUPLING["l"] + 4.0, BIAS["l"] + 4.0)
INNER_X = 9.0  # varactor rows start here, buses and the VSS spine inside
RAIL_X = INNER_X + UNIT_LENGTH + 6.0  # tank rails on Metal5
BUS_X = 3.0  # first bias bus, then one every BUS_PITCH outward
BUS_PITCH = 1.2
RISER_X = 32.0
TRACK = 0.6  # Metal2 track pitch in the driver channels
COLUMN = 0.8  # Metal3 column pitch beside a driver

# COMMON-CENTROID ORDER
# Slots run from the pair outward; the order mirrors about slot 8, so each bit's centroid sits there.
RING = {0: 0, 1: 3, 2: 2, 3: 3, 4: 1, 5: 3, 6: 2, 7: 3, 8: None}
SLOTS = [RING[abs(slot - 8)] for slot in range(17)]


# DRIVER
def draw_driver(b, origin_x, origin_y):
    """One bit driver: NMOS row over a ptap row, PMOS row under an ntap row, Metal2 channels between.

    Returns the Metal3 column of each port net as {net: (x, y_low, y_high)}.
    """
    nets = {"n": [], "g": [], "p": []}

    def use(channel, net):
        if net not in nets[channel]:
            nets[channel].append(net)

    for name, (drain, gate, source, bulk), model, params in DRIVER:
        row = "p" if "pmos" in model else "n"
        for net in (drain, source):
            if net not in ("vss", "vdd"):
                use(row, net)
        use("g", gate)

    ptap_y = origin_y
    n_track = [ptap_y + 1.6 + TRACK * k for k in range(len(nets["n"]))]
    nmos_y = n_track[-1] + 0.8
    widest_n = max(p["w"] / p.get("ng", 1) for _, _, m, p in DRIVER if "nmos" in m)
    widest_p = max(p["w"] / p.get("ng", 1) for _, _, m, p in DRIVER if "pmos" in m)
    g_track = [nmos_y + widest_n + 1.2 + TRACK * k for k in range(len(nets["g"]))]
    pmos_y = g_track[-1] + 1.2
    p_track = [pmos_y + widest_p + 0.8 + TRACK * k for k in range(len(nets["p"]))]
    ntap_y = p_track[-1] + 0.9

    track_y = {("n", net): y for net, y in zip(nets["n"], n_track)}
    track_y.update({("g", net): y for net, y in zip(nets["g"], g_track)})
    track_y.update({("p", net): y for net, y in zip(nets["p"], p_track)})
    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # devices
    x = origin_x + 0.6
    for name, (drain, gate, source, bulk), model, params in DRIVER:
        pmos = "pmos" in model
        ng = params.get("ng", 1)
        mos = Mos(b, "pmos" if pmos else "nmos", params["w"], params["l"], ng, x,
                  pmos_y if pmos else nmos_y, flip=pmos)
        row = "p" if pmos else "n"
        rail = "vdd" if pmos else "vss"
        for index in range(ng + 1):
            net = source if index % 2 == 0 else drain
            if net == rail:
                mos.strip_to(index, ntap_y + 0.5 if pmos else ptap_y + 0.39, pad=False)
            else:
                mos.strip_to(index, track_y[(row, net)])
                reach((row, net), mos.strip_x(index))
        gate_x = mos.gate_to(track_y[("g", gate)])
        reach(("g", gate), gate_x)
        x += mos.width + 1.0
    right = x

    # columns for nets that leave a channel
    ports = {"code": "up", "scode": "up", "test": "up", "vdd": "up", "gdrv": "down", "sdrv": "down", "vss": "down"}
    shared = [net for net in dict.fromkeys(nets["n"] + nets["g"] + nets["p"])
              if sum(net in nets[channel] for channel in nets) > 1 or net in ports]
    columns = {}
    column_x = right + 0.4
    for net in shared + ["vdd", "vss"]:
        if net in columns:
            continue
        ys = [track_y[(channel, net)] for channel in nets if (channel, net) in track_y]
        if net == "vdd":
            ys.append(ntap_y + 0.5)
        if net == "vss":
            ys.append(ptap_y + 0.39)
        columns[net] = [column_x, min(ys), max(ys)]
        for channel in nets:
            if (channel, net) in track_y:
                reach((channel, net), column_x)
                b.via(2, column_x, track_y[(channel, net)])
        column_x += COLUMN

    # tracks
    for (channel, net), (low, high) in spans.items():
        y = track_y[(channel, net)]
        b.box(METAL[2], low - 0.2, y - 0.15, high + 0.2, y + 0.15)

    # substrate and well ties
    span = column_x - origin_x + 0.4
    b.pcell("ptap1", {"w": f"{span:.2f}u", "l": "0.78u"}, db.DTrans(db.DVector(origin_x - 0.2, ptap_y)))
    b.box(METAL[1], origin_x - 0.04, ptap_y + 0.14, origin_x + span - 0.36, ptap_y + 0.64)
    # one long ntap keeps the buried-layer marker clear of the width and space rules
    b.pcell("ntap1", {"w": "1u", "l": f"{span:.2f}u"}, db.DTrans(db.DTrans.R90, db.DVector(origin_x - 0.2 + span, ntap_y)))
    tap_x = origin_x + span + 0.3
    b.box(METAL[1], origin_x - 0.04, ntap_y + 0.2, origin_x + span - 0.36, ntap_y + 0.8)
    b.box(NWELL, origin_x - 0.6, pmos_y - 0.6, tap_x - 0.5, ntap_y + 1.24)
    for net, y in (("vdd", ntap_y + 0.5), ("vss", ptap_y + 0.39)):
        b.stack(columns[net][0], y, 1, 3)

    top = ntap_y + 1.6
    for net, direction in ports.items():
        if direction == "up":
            columns[net][2] = top
        else:
            columns[net][1] = origin_y - 0.5
    for net, (cx, low, high) in columns.items():
        b.box(METAL[3], cx - 0.15, low - 0.15, cx + 0.15, high + 0.15)
    return {net: tuple(columns[net]) for net in ports}, column_x - origin_x, top - origin_y


# VARACTOR UNIT
def unit_half(b, y0, side, bit, unit):
    """Half a slot: the folded varactor, its channel bias resistor and its coupling MIM.

    Returns the y of the gate strap's first row and of the SD link on Metal4.
    """
    rows = -(-VARACTOR["ng"] // FINGERS_PER_ROW)
    fingers = [VARACTOR["ng"] // rows + (1 if row < VARACTOR["ng"] % rows else 0) for row in range(rows)]
    pitch = VARACTOR["l"] + 0.38
    wf = VARACTOR["w"] / VARACTOR["ng"]
    length = max(fingers) * pitch + 0.3
    inner = side * INNER_X
    channel_x = side * (INNER_X + length + 0.8)
    gate_x = side * (INNER_X - 0.8)
    gate_ys, sd_ys = [], []
    for row, count in enumerate(fingers):
        row_y = y0 + ROW_PITCH * row
        width = count * pitch + 0.3
        x0 = inner - width if side < 0 else inner
        active_y = row_y + 3.2
        w = round(wf * count, 3)
        mos = Mos(b, "nmos", w, VARACTOR["l"], count, x0, active_y)
        gate_low, gate_high = active_y + wf + 0.25, active_y + wf + 1.1
        sd_low, sd_high = active_y - 1.4, active_y - 0.5
        for index in range(count + 1):
            mos.strip_to(index, sd_high - 0.1, pad=False)
        gate_y, sd_y = (gate_low + gate_high) / 2, (sd_low + sd_high) / 2
        gate_ys.append(gate_y)
        sd_ys.append(sd_y)
        b.box(METAL[1], x0, sd_low, x0 + width, sd_high)
        if bit is None:
            # shorted dummy: gate, source/drain and bulk all on VSS at the outer end
            outer = x0 - 0.8 if side < 0 else x0 + width + 0.3
            b.box(METAL[1], outer, row_y + 0.64, outer + 0.5, gate_high)
            b.box(METAL[1], outer, sd_low, x0 if side < 0 else x0 + width, sd_high)
            b.box(METAL[1], outer, gate_low, mos.gate_left if side < 0 else mos.gate_right, gate_high)
            continue
        b.box(METAL[1], gate_x, gate_low, mos.gate_right if side < 0 else mos.gate_left, gate_high)
        b.via(1, gate_x, gate_y)
        b.box(METAL[1], channel_x, sd_low, x0 + width if side > 0 else x0, sd_high)
        b.via(1, channel_x, sd_y)
    if bit is None:
        return None, None

    # straps
    cap_y = y0 + 10.0
    b.box(METAL[2], gate_x - 0.15, gate_ys[0] - 0.15, gate_x + 0.15, gate_ys[-1] + 0.15)
    b.box(METAL[2], channel_x - 0.15, sd_ys[0] - 0.15, channel_x + 0.15, max(sd_ys[-1], cap_y) + 0.15)

    # channel bias resistor, channel at the top, SD at the bottom
    resistor_x = channel_x + side * 1.5 - (BIAS["w"] if side < 0 else 0)
    resistor_y = y0 + 1.5
    b.pcell("rhigh", {"w": f"{BIAS['w']:g}u", "l": f"{BIAS['l']:g}u", "b": "0"},
            db.DTrans(db.DVector(resistor_x, resistor_y)))
    head = resistor_y + BIAS["l"] + 0.28
    b.box(METAL[1], resistor_x + 0.02, head - 0.13, channel_x, head + 0.13)
    b.via(1, channel_x, head)
    b.box(METAL[2], channel_x - 0.15, sd_ys[0], channel_x + 0.15, head)
    link_y = resistor_y - 0.5
    b.box(METAL[1], resistor_x + 0.02, link_y, resistor_x + BIAS["w"] - 0.02, resistor_y - 0.15)
    b.stack(resistor_x + BIAS["w"] / 2, link_y, 1, 4)

    # coupling MIM, bottom plate to the rail, top plate down to the channel strap
    outer = side * (INNER_X + length - 2.0)
    mim_inner = outer - side * COUPLING["w"]
    mim_y = y0 + 3.0
    b.pcell("cmim", {"w": f"{COUPLING['w']:g}u", "l": f"{COUPLING['l']:g}u"},
            db.DTrans(db.DVector(min(outer, mim_inner), mim_y)))
    b.stack(channel_x, cap_y, 2, 6)

    # The schematic's name goes on the channel, so benches probe it as v(xdut.xcore.xb3_1.channelp).
    b.name(2, f"{unit}/channel{'p' if side < 0 else 'n'}", channel_x, (sd_ys[0] + sd_ys[-1]) / 2)
    b.box(METAL[6], outer - side * 1.0, cap_y - 0.82, channel_x, cap_y + 0.82)  # well inside the PCell's TopMetal1 at any size
    b.box(METAL[5], outer + side * 0.6, mim_y + 0.5, side * (RAIL_X - 1.5), mim_y + 4.0)
    return gate_ys[0], link_y


def draw_unit(b, y0, bit, unit=None):
    """One slot: a varactor half on each side of the axis, ptap rows across, buses in the middle."""
    rows = -(-VARACTOR["ng"] // FINGERS_PER_ROW)
    span = INNER_X + UNIT_LENGTH + 0.5
    for row in range(rows):
        row_y = y0 + ROW_PITCH * row
        b.pcell("ptap1", {"w": f"{2 * span:.2f}u", "l": "0.78u"}, db.DTrans(db.DVector(-span, row_y + 0.5)))
        b.box(METAL[1], -span + 0.16, row_y + 0.64, span - 0.16, row_y + 1.14)
        b.stack(0.0, row_y + 0.89, 1, 3)
    ends = [unit_half(b, y0, side, bit, unit) for side in (-1, 1)]
    if bit is None:
        return None
    gate_y, link_y = ends[0]
    b.box(METAL[2], -(INNER_X - 0.8), gate_y - 0.25, INNER_X - 0.8, gate_y + 0.25)
    bus = BUS_X + BUS_PITCH * bit
    b.via(2, -bus, gate_y)
    left_link = -(INNER_X + UNIT_LENGTH + 2.3) - BIAS["w"] / 2
    b.box(METAL[4], left_link, link_y - 0.3, -left_link, link_y + 0.3)
    b.via(3, bus, link_y)
    return gate_y, link_y


# PAIR
def draw_pair(b, y0):
    """Cross-coupled pair across the axis, drains down to Metal2 tracks, gates up to the far rail."""
    ng = PAIR_MOS["ng"]
    width = ng * (PAIR_MOS["l"] + 0.38) + 0.3
    active_y = y0 + 3.0
    drain_y = y0 + 1.8
    span = 2 * width + 4.0
    b.pcell("ptap1", {"w": f"{span:.2f}u", "l": "0.78u"}, db.DTrans(db.DVector(-span / 2, y0)))
    b.box(METAL[1], -span / 2 + 0.16, y0 + 0.14, span / 2 - 0.16, y0 + 0.64)
    b.stack(0.0, y0 + 0.39, 1, 3)
    for side in (-1, 1):
        x = -1.0 - width if side < 0 else 1.0
        mos = Mos(b, "nmos", PAIR_MOS["w"], PAIR_MOS["l"], ng, x, active_y)
        for index in range(ng + 1):
            if index % 2 == 0:
                mos.strip_to(index, y0 + 0.39, pad=False)
            else:
                mos.strip_to(index, drain_y)
        b.box(METAL[2], side * RAIL_X, drain_y - 0.4, side * 1.0, drain_y + 0.4)
        b.stack(side * RAIL_X, drain_y, 2, 5)
        gate_y = y0 + 6.6 if side < 0 else y0 + 7.6
        gate_x = mos.gate_to(gate_y, x + width / 2)
        b.box(METAL[2], gate_x, gate_y - 0.25, -side * RAIL_X, gate_y + 0.25)
        b.stack(-side * RAIL_X, gate_y, 2, 5)
    return y0 + 10.0


# BIAS STRINGS
def draw_string(b, side, bit, y):
    """A serpentine of unit rhigh from the bus end outward; returns the driver-end pin."""
    chain = STRINGS[("g" if side < 0 else "s", bit)]
    pitch = 2.0
    w, l = RESISTOR["w"], RESISTOR["l"]
    bus = side * (BUS_X + BUS_PITCH * bit)
    pins = []
    for index in range(len(chain)):
        # index 0 sits next to the bus and holds the last resistor of the chain
        left = bus + side * (1.5 + index * pitch) - (w if side < 0 else 0)
        b.pcell("rhigh", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, db.DTrans(db.DVector(left, y)))
        pins.append(((left + 0.02, y - 0.41, left + w - 0.02, y - 0.15),
                     (left + 0.02, y + l + 0.15, left + w - 0.02, y + l + 0.41)))
    count = len(chain)
    # chain order: resistor k (0-based from the driver) is at position count-1-k
    ends = []
    for k in range(count):
        position = count - 1 - k
        bottom, top = pins[position]
        ends.append((bottom, top) if k % 2 == 0 else (top, bottom))
    for k in range(count - 1):
        first, second = ends[k][1], ends[k + 1][0]
        b.box(METAL[1], min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])
    near = ends[-1][1]
    far = ends[0][0]
    near_y = (near[1] + near[3]) / 2
    b.box(METAL[1], near[0] if side > 0 else near[2], near[1], bus, near[3])
    b.stack(bus, near_y, 1, 3)
    far_y = (far[1] + far[3]) / 2
    far_x = (far[0] + far[2]) / 2
    return far_x, far_y, near_y


def build():
    b = Builder("tultank_core")

    # pair, slots and rails
    pair_top = draw_pair(b, 0.0)
    slot_y = [pair_top + 1.0 + SLOT_PITCH * slot for slot in range(len(SLOTS))]
    taps, units = {}, {}
    for y, bit in zip(slot_y, SLOTS):
        if bit is not None:
            units[bit] = units.get(bit, 0) + 1
        ends = draw_unit(b, y, bit, f"xb{bit}_{units.get(bit)}")
        if ends:
            taps.setdefault(bit, ends)
    column_top = slot_y[-1] + SLOT_PITCH
    for side in (-1, 1):
        b.box(METAL[5], side * (RAIL_X - 1.5), 1.0, side * (RAIL_X + 1.5), column_top)
    b.label(5, "tankp", -RAIL_X, column_top - 1.0)
    b.label(5, "tankn", RAIL_X, column_top - 1.0)

    # bias buses up to the strings
    string_y = {bit: column_top + 3.0 + 4.0 * bit for bit in range(4)}
    risers = {}
    for side in (-1, 1):
        for bit in range(4):
            first = taps[bit][0 if side < 0 else 1]
            far_x, far_y, near_y = draw_string(b, side, bit, string_y[bit])
            bus = side * (BUS_X + BUS_PITCH * bit)
            b.box(METAL[3], bus - 0.25, first - 0.3, bus + 0.25, near_y + 0.3)
            riser = side * (RISER_X + BUS_PITCH * bit)
            b.stack(far_x, far_y, 1, 2)
            b.box(METAL[2], far_x, far_y - 0.25, riser, far_y + 0.25)
            b.via(2, riser, far_y)
            risers[("g" if side < 0 else "s", bit)] = (riser, far_y)

    # drivers side by side above the strings
    junction_y = string_y[3] + 4.0
    vss_rail = junction_y + 0.8 * 8 + 1.0
    driver_y = vss_rail + 2.0
    probe = Builder("probe")
    _, width, height = draw_driver(probe, 0.0, 0.0)
    pitch = width + 3.0
    start = -2 * pitch + 1.0
    driver_ports = []
    for bit in range(4):
        ports, _, _ = draw_driver(b, start + pitch * bit, driver_y)
        driver_ports.append(ports)
    top = driver_y + height

    # junction: strings to driver outputs on Metal4
    for index, ((kind, bit), (riser, y)) in enumerate(sorted(risers.items())):
        level = junction_y + 0.8 * index
        column = driver_ports[bit]["gdrv" if kind == "g" else "sdrv"]
        b.box(METAL[3], riser - 0.25, y, riser + 0.25, level + 0.15)
        b.via(3, riser, level)
        b.box(METAL[3], column[0] - 0.15, level - 0.15, column[0] + 0.15, column[1])
        b.via(3, column[0], level)
        b.box(METAL[4], riser, level - 0.15, column[0], level + 0.15)

    # supply and control rails
    xs = [port[net][0] for port in driver_ports for net in port]
    left, right = min(xs + [-RISER_X - 5]) - 1.0, max(xs + [RISER_X + 5]) + 1.0
    b.box(METAL[4], left, vss_rail - 0.5, right, vss_rail + 0.5)
    b.box(METAL[3], -0.25, 0.0, 0.25, vss_rail)
    b.stack(0.0, vss_rail, 3, 4)
    rails = {"vdd": top + 1.0, "test": top + 2.5}
    for net, y in rails.items():
        b.box(METAL[4], left, y - 0.5, right, y + 0.5)
    for bit, ports in enumerate(driver_ports):
        x, low, high = ports["vss"]
        b.box(METAL[3], x - 0.15, vss_rail, x + 0.15, low)
        b.via(3, x, vss_rail)
        for net, y in rails.items():
            x = ports[net][0]
            b.box(METAL[3], x - 0.15, ports[net][2], x + 0.15, y)
            b.via(3, x, y)
        for net in ("code", "scode"):
            x = ports[net][0]
            b.box(METAL[3], x - 0.15, ports[net][2], x + 0.15, top + 4.0)
            b.label(3, f"{net}{bit}", x, top + 3.8)
    b.label(4, "vss", left + 1.0, vss_rail)
    b.label(4, "vdd", left + 1.0, rails["vdd"])
    b.label(4, "test", left + 1.0, rails["test"])
    msb = driver_ports[3]["gdrv"]
    b.label(3, "msb", msb[0], msb[1] + 0.2)

    return b


if __name__ == "__main__":
    print(f"wrote {build().write().relative_to(ROOT)}")
