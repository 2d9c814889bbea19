from tultank.draw import METAL, NWELL, ROOT, Builder, Mos, db, devices

PARTS = {name: (nodes, model, params) for name, nodes, model, params in devices("tultank_divider.sp", "tultank_divider")}

# LATCH FLOORPLAN
# Local y runs from the stage's middle line, local x from the latch axis. A slave is its master turned by
# 180 degrees, so the clock rows of both latches face one channel and each clock net is one straight line.
CLOCK_Y = 1.8  # clock row, gate straps facing the channel
DATA_Y = 7.0  # data row, gate straps facing the loads
LOAD_Y = 15.6  # load resistor bodies
CLOCK_X = 3.2  # clock pair centres
TRACK_X, HOLD_X = 1.16, 3.48  # track and hold pair centres
OUTPUT_X = 2.32  # output columns between the track and hold pairs
STRAIGHT, CROSSED = 5.0, 6.6  # Metal4 lanes between master and slave, apart to keep their coupling low
GAP = 0.8  # between devices in a row
ENABLE_Y, NBIAS_Y = 0.75, -0.75  # channel tracks, shared by every stage and the buffer
INPUT_SPAN = 20.0  # between stages 1 and 2, for the clock MIM and its bias resistor

# clock row tracks
TAIL_TRACK, VSS_TRACK, COMMON_TRACK, TRACK_TAP, HOLD_TAP = 2.3, 3.1, 4.0, 4.7, 5.5
# data row tracks
TRACK_BAR, HOLD_BAR, OUTPUT_BAR = 7.5, 8.3, 10.2
# gate channel over the data row
HOLD_LOW, HOLD_HIGH, INPUT_A, INPUT_B, LANE_OUT = 12.1, 12.7, 13.3, 13.9, 14.5

# Each slave's outputs leave over its load bodies for the next stage, at these local heights (p, n),
# 2 um apart on Metal5 so that the pair couples little.
FEED_Y = {1: (17.0, 19.0), 2: (18.0, 20.0), 3: (19.0, 21.0)}


def hop(b, x, y, low, high):
    """Single vias from Metal low to Metal high; the metals between get pads of the minimum area."""
    for level in range(low, high):
        b.via(level, x, y)
    for metal in range(low + 1, high):
        b.box(METAL[metal], x - 0.275, y - 0.145, x + 0.275, y + 0.145)


class Frame:
    """Local coordinates of one latch: mirrored in both axes for a slave."""

    def __init__(self, b, cx, turned=False):
        self.b, self.cx, self.side = b, cx, -1 if turned else 1

    def x(self, lx):
        return self.cx + self.side * lx

    def y(self, ly):
        return self.side * ly

    def box(self, spec, x1, y1, x2, y2):
        self.b.box(spec, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def via(self, level, lx, ly):
        self.b.via(level, self.x(lx), self.y(ly))

    def hop(self, lx, ly, low, high):
        hop(self.b, self.x(lx), self.y(ly), low, high)

    def hline(self, metal, ly, x1, x2):
        self.box(METAL[metal], min(x1, x2) - 0.145, ly - 0.1, max(x1, x2) + 0.145, ly + 0.1)

    def vline(self, metal, lx, y1, y2):
        self.box(METAL[metal], lx - 0.1, min(y1, y2) - 0.145, lx + 0.1, max(y1, y2) + 0.145)

    def pcell(self, name, params, lx, ly):
        if self.side > 0:
            trans = db.DTrans(db.DVector(self.x(lx), ly))
        else:
            trans = db.DTrans(db.DTrans.R180, db.DVector(self.x(lx), self.y(ly)))
        self.b.pcell(name, params, trans)

    def mos(self, kind, w, l, ng, centre, bottom, strap_down=False):
        return Device(self, kind, w, l, ng, centre, bottom, strap_down)


class Device:
    """A Mos placed by its local centre and active bottom, with its strips and gate in local terms."""

    def __init__(self, frame, kind, w, l, ng, centre, bottom, strap_down):
        self.frame, self.ng = frame, ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.wf = round(w / ng, 3)
        self.left, self.bottom, self.centre = centre - self.width / 2, bottom, centre
        self.strap_down = strap_down
        if frame.side > 0:
            Mos(frame.b, kind, w, l, ng, frame.x(self.left), bottom, flip=strap_down)
        else:
            Mos(frame.b, kind, w, l, ng, frame.x(self.left) - self.width, -(bottom + self.wf), flip=not strap_down)

    def strip(self, index):
        return self.left + 0.15 + index * self.pitch

    def tap(self, index, ly):
        self.frame.via(1, self.strip(index), ly)

    def gate(self, ly):
        """A Metal1 stub from the gate strap's middle to local height ly, with a Via1 there."""
        edge = self.bottom - 0.51 if self.strap_down else self.bottom + self.wf + 0.51
        self.frame.box(METAL[1], self.centre - 0.08, edge, self.centre + 0.08, ly)
        self.frame.via(1, self.centre, ly)


# LATCH
def draw_latch(b, cx, prefix, turned, crossed, stripe):
    """One CML latch. Returns its nets and the global places the stage wires to."""
    f = Frame(b, cx, turned)
    loadp, loadn = PARTS[f"x{prefix}_loadp"], PARTS[f"x{prefix}_loadn"]
    qp, qn = loadp[0][1], loadn[0][1]

    # clock row
    row = {}
    for role, centre in (("clockp", -CLOCK_X), ("enable", 0.0), ("clockn", CLOCK_X)):
        nodes, model, params = PARTS[f"x{prefix}_{role}"]
        row[role] = f.mos("nmos", params["w"], params["l"], params["ng"], centre, CLOCK_Y, strap_down=True)
    nodes, model, tail = PARTS[f"x{prefix}_tail"]
    half = tail["ng"] // 2
    tail_width = half * (tail["l"] + 0.38) + 0.3
    inner = CLOCK_X + row["clockp"].width / 2 + GAP
    for side, role in ((-1, "tail_left"), (1, "tail_right")):
        row[role] = f.mos("nmos", tail["w"] / 2, tail["l"], half, side * (inner + tail_width / 2), CLOCK_Y, strap_down=True)

    # the tail halves keep their sources outermost
    for role, outer in (("tail_left", 0), ("tail_right", half)):
        device = row[role]
        for index in range(half + 1):
            if (index - outer) % 2:
                device.tap(index, TAIL_TRACK)
            else:
                device.tap(index, VSS_TRACK)
    left, right = row["tail_left"], row["tail_right"]
    f.hline(2, TAIL_TRACK, left.strip(1), right.strip(half - 1))
    f.hline(2, VSS_TRACK, -stripe, left.strip(half if half % 2 == 0 else half - 1))
    f.hline(2, VSS_TRACK, stripe, right.strip(0 if half % 2 == 0 else 1))
    for sign in (-1, 1):
        f.via(1, sign * stripe, VSS_TRACK)
    for index in (0, 2):
        row["enable"].tap(index, TAIL_TRACK)
        row["clockp"].tap(index, COMMON_TRACK)
        row["clockn"].tap(index, COMMON_TRACK)
    row["enable"].tap(1, COMMON_TRACK)
    f.hline(2, COMMON_TRACK, row["clockp"].strip(0), row["clockn"].strip(2))

    # clock drains up to the data row's source bars
    f.hop(row["clockp"].strip(1), TRACK_TAP, 1, 3)
    f.vline(3, row["clockp"].strip(1), TRACK_TAP, TRACK_BAR)
    f.via(2, row["clockp"].strip(1), TRACK_BAR)
    f.hop(row["clockn"].strip(1), HOLD_TAP, 1, 3)
    f.vline(3, row["clockn"].strip(1), HOLD_TAP, HOLD_BAR)
    f.via(2, row["clockn"].strip(1), HOLD_BAR)

    # data row
    data = {}
    for role, centre in (("holdp", -HOLD_X), ("trackp", -TRACK_X), ("trackn", TRACK_X), ("holdn", HOLD_X)):
        nodes, model, params = PARTS[f"x{prefix}_{role}"]
        data[role] = f.mos("nmos", params["w"], params["l"], params["ng"], centre, DATA_Y)
    for role, bar in (("trackp", TRACK_BAR), ("trackn", TRACK_BAR), ("holdp", HOLD_BAR), ("holdn", HOLD_BAR)):
        for index in (0, 2):
            data[role].tap(index, bar)
        data[role].tap(1, OUTPUT_BAR)
    edge = data["holdn"].strip(2)
    f.hline(2, TRACK_BAR, -edge, edge)
    f.hline(2, HOLD_BAR, -edge, edge)
    f.hline(2, OUTPUT_BAR, data["holdp"].strip(1), data["trackp"].strip(1))
    f.hline(2, OUTPUT_BAR, data["holdn"].strip(1), data["trackn"].strip(1))

    # loads, n side on the left
    terminal = LOAD_Y - 0.28
    loads = {}
    for sign, (nodes, model, params) in ((-1, loadn), (1, loadp)):
        w, l = params["w"], params["l"]
        f.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, sign * OUTPUT_X - w / 2, LOAD_Y)
        f.hop(sign * OUTPUT_X, terminal, 1, 3)
        far = LOAD_Y + l + 0.28
        loads[sign] = (f.x(sign * OUTPUT_X), f.y(far), w)

    # output columns and the cross-coupled hold gates
    for sign in (-1, 1):
        f.vline(3, sign * OUTPUT_X, OUTPUT_BAR, terminal)
        f.via(2, sign * OUTPUT_X, OUTPUT_BAR)
    # In a master the n output's track lies next to the input crossed over from the p side, so that each
    # output couples alike to the other latch.
    n_track, p_track = (HOLD_HIGH, HOLD_LOW) if crossed else (HOLD_LOW, HOLD_HIGH)
    f.hline(2, n_track, -OUTPUT_X, HOLD_X)
    f.via(2, -OUTPUT_X, n_track)
    data["holdn"].gate(n_track)
    f.hline(2, p_track, OUTPUT_X, -HOLD_X)
    f.via(2, OUTPUT_X, p_track)
    data["holdp"].gate(p_track)

    # track gates from the other latch, outputs to it
    if crossed:
        f.hline(2, INPUT_A, -CROSSED, TRACK_X)
        data["trackn"].gate(INPUT_A)
        f.hop(-CROSSED, INPUT_A, 2, 4)
        f.hline(2, INPUT_B, CROSSED, -TRACK_X)
        data["trackp"].gate(INPUT_B)
        f.hop(CROSSED, INPUT_B, 2, 4)
        out_lane = STRAIGHT
    else:
        for sign in (-1, 1):
            f.hline(2, INPUT_A, sign * STRAIGHT, sign * TRACK_X)
            data["trackn" if sign > 0 else "trackp"].gate(INPUT_A)
            f.hop(sign * STRAIGHT, INPUT_A, 2, 4)
        out_lane = CROSSED
    for sign in (-1, 1):
        f.hline(2, LANE_OUT, sign * OUTPUT_X, sign * out_lane)
        f.via(2, sign * OUTPUT_X, LANE_OUT)
        f.hop(sign * out_lane, LANE_OUT, 2, 4)

    return {"frame": f, "qp": qp, "qn": qn, "loads": loads, "row": row,
            "clock_gates": {-1: PARTS[f"x{prefix}_clockp"][0][1], 1: PARTS[f"x{prefix}_clockn"][0][1]}}


# STAGE
def stripe_for(index):
    nodes, model, tail = PARTS[f"xm{index}_tail"]
    half = tail["ng"] // 2
    clock = PARTS[f"xm{index}_clockp"][2]
    clock_width = clock["ng"] * (clock["l"] + 0.38) + 0.3
    outer = CLOCK_X + clock_width / 2 + GAP + half * (tail["l"] + 0.38) + 0.3
    return max(outer, CROSSED + 0.6) + 1.0


def draw_stage(b, cx, index, rails):
    stripe = stripe_for(index)
    master = draw_latch(b, cx, f"m{index}", False, True, stripe)
    slave = draw_latch(b, cx, f"s{index}", True, False, stripe)

    # lanes
    for sign in (-1, 1):
        b.box(METAL[4], cx + sign * STRAIGHT - 0.1, -INPUT_A - 0.145, cx + sign * STRAIGHT + 0.1, LANE_OUT + 0.145)
    b.box(METAL[4], cx - CROSSED - 0.1, -LANE_OUT - 0.145, cx - CROSSED + 0.1, INPUT_A + 0.145)
    b.box(METAL[4], cx + CROSSED - 0.1, -LANE_OUT - 0.145, cx + CROSSED + 0.1, INPUT_B + 0.145)

    # channel: gate lines from master straps to slave straps
    edge = CLOCK_Y - 0.25
    row = master["row"]
    for role, track in (("enable", ENABLE_Y), ("tail_left", NBIAS_Y), ("tail_right", NBIAS_Y), ("clockp", None), ("clockn", None)):
        x = master["frame"].x(row[role].centre)
        b.box(METAL[1], x - 0.08, -edge, x + 0.08, edge)
        if track is not None:
            b.via(1, x, track)
    # the slave's clock device on each side is its other one, turned
    for sign in (-1, 1):
        assert master["clock_gates"][sign] == slave["clock_gates"][-sign]

    # supply ties
    for sign in (-1, 1):
        x = cx + sign * stripe
        b.pcell("ptap1", {"w": "0.78u", "l": f"{2 * rails['vss']:.2f}u"},
                db.DTrans(db.DVector(x - 0.39, -rails["vss"])))
        for y in (-rails["vss"], rails["vss"]):
            b.stack(x, y, 1, 2)
    for latch, rail in ((master, rails["vdd"]), (slave, -rails["vdd"])):
        for x, y, w in latch["loads"].values():
            b.box(METAL[1], x - w / 2 + 0.02, min(y, rail), x + w / 2 - 0.02, max(y, rail))
            b.stack(x, rail, 1, 2)

    return {"cx": cx, "stripe": stripe, "master": master, "slave": slave,
            "clock": {sign: master["clock_gates"][sign] for sign in (-1, 1)},
            "outputs": {-1: slave["qp"], 1: slave["qn"]}}


def feed(b, stage, index, targets):
    """Carry a slave's outputs over its loads on Metal5 to targets {sign: (x, y, low)}."""
    f = stage["slave"]["frame"]
    for sign, ly in zip((-1, 1), FEED_Y[index]):
        # the p output sits at global left, which is the slave's local right
        lx = -sign * OUTPUT_X
        f.vline(3, lx, LOAD_Y - 0.28, ly)
        f.hop(lx, ly, 3, 5)
        x, y, low = targets[sign]
        gy = f.y(ly)
        b.box(METAL[5], min(f.x(lx), x) - 0.145, gy - 0.1, max(f.x(lx), x) + 0.145, gy + 0.1)
        hop(b, x, gy, 4, 5)
        b.box(METAL[4], x - 0.1, min(gy, y) - 0.145, x + 0.1, max(gy, y) + 0.145)
        hop(b, x, y, low, 4)


# CLOCK INPUTS
def draw_inputs(b, stage):
    """Coupling MIMs and bias resistors on both sides of stage 1, each clock fed on Metal5 along the channel.

    Returns the x of each bias resistor's centre and the height of their bias ends.
    """
    cx, stripe = stage["cx"], stage["stripe"]
    coupling = PARTS["xcouplep"][2]
    resistor = PARTS["xbiasp"][2]
    ends = {}
    for sign, role in ((-1, "p"), (1, "n")):
        clock, tank = PARTS[f"xcouple{role}"][0][:2]
        assert clock == stage["clock"][sign]
        plate = coupling["w"] + 1.2
        near = cx + sign * (stripe + 2.6)  # bottom plate's edge facing the stage
        far = near + sign * plate
        mim_x = min(near, far) + 0.6
        b.pcell("cmim", {"w": f"{coupling['w']:g}u", "l": f"{coupling['l']:g}u"},
                db.DTrans(db.DVector(mim_x, -coupling["l"] / 2)))
        b.label(5, tank, mim_x + coupling["w"] / 2, 0.0)

        # top plate out to the clock line, on Metal5 to stay clear of the channel tracks
        landing = cx + sign * (stripe + 1.2)
        b.box(METAL[6], min(landing, near + sign * 0.56), -0.82, max(landing, near + sign * 0.56), 0.82)
        b.stack(landing, 0.0, 5, 6)
        b.box(METAL[5], min(landing, cx + sign * CLOCK_X), -0.1, max(landing, cx + sign * CLOCK_X), 0.1)
        hop(b, cx + sign * CLOCK_X, 0.0, 1, 5)

        # bias resistor beyond the plate, clock end level with the line
        resistor_x = far + sign * 1.5 - (resistor["w"] if sign < 0 else 0)
        resistor_y = -resistor["l"] - 0.28
        b.pcell("rhigh", {"w": f"{resistor['w']:g}u", "l": f"{resistor['l']:g}u", "b": "0"},
                db.DTrans(db.DVector(resistor_x, resistor_y)))
        head = resistor_x + resistor["w"] / 2
        b.box(METAL[6], min(far - sign * 0.56, head), -0.82, max(far - sign * 0.56, head), 0.82)
        b.stack(head, 0.0, 5, 6)
        hop(b, head, 0.0, 1, 5)
        hop(b, head, resistor_y - 0.28, 1, 5)
        ends[sign] = head
    bias_y = -resistor["l"] - 0.56
    b.box(METAL[5], ends[-1] - 0.145, bias_y - 0.15, ends[1] + 0.145, bias_y + 0.15)
    return ends, bias_y


# CLOCK COMMON MODE
def draw_bias(b, ends, bias_y, stripe_x, rails):
    """Divider, enable and filter of the clock bias, below the p side's coupling MIM.

    Returns the place of the enable device's gate via, which en reaches on Metal2.
    """
    filter_cap = PARTS["xbiasfilter"][2]
    top, bottom = PARTS["xbiastop"][2], PARTS["xbiasbottom"][2]
    enable = PARTS["xbiasenable"][2]
    west = ends[-1]

    # filter MIM, bottom plate on VSS through the stage's tie stripe
    plate = filter_cap["w"] + 1.2
    right = stripe_x - 1.4
    mim_x, mim_y = right - plate + 0.6, bias_y - 1.5 - plate + 0.6
    b.pcell("cmim", {"w": f"{filter_cap['w']:g}u", "l": f"{filter_cap['l']:g}u"}, db.DTrans(db.DVector(mim_x, mim_y)))
    centre_x, centre_y = mim_x + filter_cap["w"] / 2, mim_y + filter_cap["l"] / 2
    b.box(METAL[6], centre_x - 0.82, mim_y + filter_cap["l"] - 0.5, centre_x + 0.82, bias_y)
    b.stack(centre_x, bias_y, 5, 6)
    b.box(METAL[5], right, centre_y - 0.3, stripe_x, centre_y + 0.3)
    hop(b, stripe_x, centre_y, 1, 5)

    # divider: top leg from VDD, bottom leg to the enable device, both hanging from the bias line
    legs = {}
    for index, (name, params) in enumerate((("xbiastop", top), ("xbiasbottom", bottom))):
        x = west - 1.5 * (index + 1) - params["w"] / 2
        y = bias_y - 0.28 - params["l"]
        b.pcell("rhigh", {"w": f"{params['w']:g}u", "l": f"{params['l']:g}u", "b": "0"},
                db.DTrans(db.DVector(x - params["w"] / 2, y)))
        b.box(METAL[1], x - params["w"] / 2 + 0.02, bias_y - 0.13, west, bias_y + 0.13)
        legs[name] = (x, y - 0.28)
    hop(b, west, bias_y, 1, 5)

    # VDD end of the top leg
    x, y = legs["xbiastop"]
    hop(b, x, y, 1, 3)
    b.box(METAL[3], x - 0.15, -rails["vdd"], x + 0.15, y)
    b.stack(x, -rails["vdd"], 2, 3)

    # enable device under the bottom leg, gate strap facing down, with its own tie beside it
    x, y = legs["xbiasbottom"]
    mos_y = y - 1.2 - enable["w"]
    mos = Mos(b, "nmos", enable["w"], enable["l"], 1, x - 0.4, mos_y, flip=True)
    mos.strip_to(1, y + 0.13, pad=False)
    b.box(METAL[1], min(mos.strip_x(1), x) - 0.08, y - 0.13, max(mos.strip_x(1), x) + 0.08, y + 0.13)
    source_y = mos_y + enable["w"] / 2
    b.via(1, mos.strip_x(0), source_y)
    tie_x = x - 2.4
    b.pcell("ptap1", {"w": "0.78u", "l": "2u"}, db.DTrans(db.DVector(tie_x - 0.39, source_y - 1.0)))
    b.box(METAL[2], tie_x - 0.145, source_y - 0.1, mos.strip_x(0) + 0.145, source_y + 0.1)
    b.via(1, tie_x, source_y)
    hop(b, tie_x, source_y - 0.6, 1, 3)
    b.box(METAL[3], tie_x - 0.15, -rails["vss"], tie_x + 0.15, source_y - 0.6)
    b.stack(tie_x, -rails["vss"], 2, 3)
    gate_y = mos.gate_edge() - 0.4
    gate_x = mos.gate_to(gate_y)
    return gate_x, gate_y


# CML TO CMOS BUFFER
BUFFER_N = ["xbuf_inputp", "xbuf_enable", "xbuf_inputn", "xbuf_tail", "xbuf_turn", "xbuf_pulldown",
            "xbuf_firstn", "xbuf_secondn", "xbuf_thirdn"]
BUFFER_P = ["xbuf_pullup", "xbuf_loadp", "xbuf_loadn", "xbuf_mirror", "xbuf_park", "xbuf_firstp",
            "xbuf_secondp", "xbuf_thirdp"]
# The gate channel carries en and nbias at the stages' heights, so those tracks run straight in.
BUFFER_GATES = {"outp": -2.55, "outn": -1.95, "turn": -1.35, "nbias": NBIAS_Y, "swing": 0.0, "en": ENABLE_Y,
                "first": 1.35, "second": 1.95, "buf_left": 2.55, "buf_right": 3.15}


def draw_buffer(b, x0):
    """NMOS row under the gate channel, PMOS row over it, each with a Metal2 channel on its far side.

    Returns the ends of the input tracks, the output column, the ties and the spans of en and nbias.
    """
    low, high = min(BUFFER_GATES.values()), max(BUFFER_GATES.values())
    n_top, p_bottom = low - 0.9, high + 0.9
    tracks = {"n": [], "p": []}
    spans = {}

    def reach(key, x):
        lo, hi = spans.get(key, (x, x))
        spans[key] = (min(lo, x), max(hi, x))

    # rows
    placed = {"n": [], "p": []}
    for channel, names in (("n", BUFFER_N), ("p", BUFFER_P)):
        x = x0
        for name in names:
            (drain, gate, source, bulk), model, params = PARTS[name]
            ng = params.get("ng", 1)
            wf = params["w"] / ng
            if channel == "n":
                mos = Mos(b, "nmos", params["w"], params["l"], ng, x, n_top - wf)
            else:
                mos = Mos(b, "pmos", params["w"], params["l"], ng, x, p_bottom, flip=True)
            placed[channel].append((name, mos, drain, gate, source))
            for net in (drain, source):
                if net not in ("vdd", "vss") and net not in tracks[channel]:
                    tracks[channel].append(net)
            x += mos.width + GAP
    widest = {channel: max(PARTS[name][2]["w"] / PARTS[name][2].get("ng", 1) for name in names)
              for channel, names in (("n", BUFFER_N), ("p", BUFFER_P))}
    track_y = {("n", net): n_top - widest["n"] - 0.6 * (k + 1) for k, net in enumerate(tracks["n"])}
    track_y.update({("p", net): p_bottom + widest["p"] + 0.6 * (k + 1) for k, net in enumerate(tracks["p"])})
    track_y.update({("g", net): y for net, y in BUFFER_GATES.items()})
    ptap_y = min(y for (channel, net), y in track_y.items() if channel == "n") - 1.2
    ntap_y = max(y for (channel, net), y in track_y.items() if channel == "p") + 0.9

    # strips and gates
    stubs = []
    for channel, row in placed.items():
        rail = "vss" if channel == "n" else "vdd"
        for name, mos, drain, gate, source in row:
            for index in range(mos.ng + 1):
                net = source if index % 2 == 0 else drain
                if net == rail:
                    mos.strip_to(index, ptap_y + 0.39 if channel == "n" else ntap_y + 0.5, pad=False)
                else:
                    mos.strip_to(index, track_y[(channel, net)])
                    reach((channel, net), mos.strip_x(index))
            x = mos.gate_to(track_y[("g", gate)])
            reach(("g", gate), x)
            stubs.append((channel, x, track_y[("g", gate)]))
    for first in stubs:
        for second in stubs:
            if first[0] == "n" and second[0] == "p" and abs(first[1] - second[1]) < 0.4:
                assert first[2] < second[2], f"gate stubs cross at x = {first[1]:.2f}"
    right = max(mos.x + mos.width for row in placed.values() for name, mos, *_ in row)

    # columns for nets in more than one channel
    columns = {}
    x = right + 0.6
    for net in ["buf_left", "buf_right", "swing", "turn", "first", "second", "divout"]:
        keys = [key for key in track_y if key[1] == net and key in spans]
        ys = [track_y[key] for key in keys]
        columns[net] = (x, min(ys), max(ys))
        b.box(METAL[3], x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for key in keys:
            reach(key, x)
            b.via(2, x, track_y[key])
        x += 0.8
    east = x

    # inputs from the left end
    inputs = {}
    for sign, net in ((-1, "outp"), (1, "outn")):
        end = x0 - 1.0 - 2.0 * (sign > 0)
        reach(("g", net), end)
        inputs[sign] = (end, track_y[("g", net)])

    # tracks; en and nbias come in on the stages' lines
    for (channel, net), (lo, hi) in spans.items():
        if channel == "g" and net in ("en", "nbias"):
            continue
        y = track_y[(channel, net)]
        b.box(METAL[2], lo - 0.145, y - 0.1, hi + 0.145, y + 0.1)

    # ties and well
    span = east - x0 + 0.6
    b.pcell("ptap1", {"w": f"{span:.2f}u", "l": "0.78u"}, db.DTrans(db.DVector(x0 - 0.4, ptap_y)))
    b.box(METAL[1], x0 - 0.33, ptap_y + 0.14, x0 - 0.4 + span - 0.07, ptap_y + 0.64)
    b.pcell("ntap1", {"w": "1u", "l": f"{span:.2f}u"}, db.DTrans(db.DTrans.R90, db.DVector(x0 - 0.4 + span, ntap_y)))
    b.box(METAL[1], x0 - 0.32, ntap_y + 0.2, x0 - 0.4 + span - 0.08, ntap_y + 0.8)
    b.box(NWELL, x0 - 0.7, p_bottom - 0.9, x0 - 0.4 + span + 0.3, ntap_y + 1.24)
    return {"inputs": inputs, "divout": columns["divout"][0], "east": x0 - 0.4 + span, "ptap_y": ptap_y + 0.39,
            "ntap_y": ntap_y + 0.5, "en_x": spans[("g", "en")], "nbias_x": spans[("g", "nbias")]}


def build():
    b = Builder("tultank_divider")
    tallest = max(params["l"] for name, (nodes, model, params) in PARTS.items() if model == "rppd")
    rails = {"vdd": round(LOAD_Y + tallest + 1.2, 1), "vss": round(LOAD_Y + tallest + 2.8, 1)}

    # stages
    stages, cx = [], 0.0
    for index in (1, 2, 3):
        if stages:
            cx += stages[-1]["stripe"] + stripe_for(index) + (INPUT_SPAN if index == 2 else 3.0)
        stages.append(draw_stage(b, cx, index, rails))

    # clocks of stages 2 and 3 from the slave before
    for index in (2, 3):
        before, stage = stages[index - 2], stages[index - 1]
        for sign in (-1, 1):
            assert stage["clock"][sign] == before["outputs"][sign]
        feed(b, before, index - 1, {sign: (stage["cx"] + sign * CLOCK_X, 0.0, 1) for sign in (-1, 1)})

    ends, bias_y = draw_inputs(b, stages[0])
    first, last = stages[0], stages[-1]
    west = first["cx"] - first["stripe"]
    en_x, en_y = draw_bias(b, ends, bias_y, west, rails)

    # buffer, fed from the last slave
    buffer = draw_buffer(b, last["cx"] + last["stripe"] + 5.0)
    feed(b, last, 3, {sign: buffer["inputs"][sign] + (2,) for sign in (-1, 1)})

    # channel tracks through every stage into the buffer
    for y, net in ((ENABLE_Y, "en"), (NBIAS_Y, "nbias")):
        b.box(METAL[2], west - 0.145, y - 0.1, buffer[f"{net}_x"][1] + 0.145, y + 0.1)
        b.label(2, net, west + 0.6, y)

    # en down to the bias enable, beside the tie stripe
    column = west + 0.7
    hop(b, column, ENABLE_Y, 2, 4)
    b.box(METAL[4], column - 0.1, en_y - 0.145, column + 0.1, ENABLE_Y + 0.145)
    hop(b, column, en_y, 2, 4)
    b.box(METAL[2], en_x - 0.145, en_y - 0.1, column + 0.145, en_y + 0.1)

    # supply rails, joined on Metal3 at the east end and to the buffer's ties
    east = buffer["east"] + 2.0
    rail_west = en_x - 6.0
    for net, y in (("vdd", rails["vdd"]), ("vss", rails["vss"])):
        for sign in (-1, 1):
            b.box(METAL[2], rail_west, sign * y - 0.5, east + 1.0, sign * y + 0.5)
        spine = east if net == "vdd" else east - 1.6
        b.box(METAL[3], spine - 0.5, -y - 0.5, spine + 0.5, y + 0.5)
        for sign in (-1, 1):
            b.stack(spine, sign * y, 2, 3)
        tie = buffer["ntap_y"] if net == "vdd" else buffer["ptap_y"]
        b.box(METAL[1], buffer["east"] - 0.5, tie - 0.25, spine + 0.35, tie + 0.25)
        b.stack(spine, tie, 1, 3)
    b.label(2, "vdd", rail_west + 1.0, rails["vdd"])
    b.label(2, "vss", rail_west + 1.0, rails["vss"])
    b.label(3, "divout", buffer["divout"], 0.0)

    return b


if __name__ == "__main__":
    print(f"wrote {build().write().relative_to(ROOT)}")
