import argparse
from pathlib import Path

import gdstk

# LAYERS
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC = (89, 44), (93, 44), (94, 20), (95, 20)
LABEL = {M2: (69, 5), M3: (70, 5)}

# UNIT ARRAY
UNIT = 2.0                # cap_mim_m3_1 unit, w = l = 2
PLATE = 0.2               # met3 bottom plate beyond capm
ROW_PITCH = 3.0
TRUNK = 0.3
SPACE = 0.3               # met4 spacing
EDGE = 0.5                # from a column's capm to its first trunk
SHIELD = 0.4              # wide enough to enclose a via3
LANDING = 0.4             # met4 pad of a trunk's via stack
TRUNK_PITCH = TRUNK + SHIELD + 2 * SPACE   # trunk and grounded track in turn
TRUNK_GAP = 2 * (EDGE + 2 * TRUNK_PITCH + (TRUNK + LANDING) / 2 + SPACE) + SHIELD

# One pattern serves both paths of a slice: I takes rows 0, 2 and 4 of the array and Q rows 1, 3 and 5,
# so the two share their columns and centre column. Each path is point-symmetric about its half-LSB
# unit (0), and every group lies within a column span near its share of the units.
PATTERN = [
    "ff32f33ff",
    "f3210123f",
    "ff33f23ff",
]
GROUPS = {"0": "t0", "1": "t1", "2": "t2", "3": "t3", "f": "tf"}
Z_COLUMNS = (1, 2, 3, 5, 6, 7)   # the six C_Z units, in the bottom row either side of the centre column

# SWITCHES
SD = 0.29                 # source and drain length, as booked in the schematic's junction areas
GATE = 0.15
CUT_PITCH = 0.36          # licon and mcon pitch, set by mcon spacing
DEVICE_GAP = 2.0          # room for the gate heads of two neighbours
HEAD = 0.37
HEAD_OFFSET = 0.55
TRACK2 = 0.3
TRACK2_PITCH = 0.5
LOCAL_PITCH = 0.6        # top-plate tracks and grounded tracks in turn

# Path devices, left to right, as (name, width of one finger, terminals). Terminals alternate
# source/drain and gate; "up" nets go to the slice's own channel, the others to the global one.
PATH_DEVICES = [
    ("msa", 6.0, ["bus", "sel", "node_a", "sel", "bus"], "left"),
    ("msb", 6.0, ["bus", "selb", "node_b", "selb", "bus"], "left"),
    ("mrf", 5.04, ["vcm", "rf", "tf"], "right"),
    ("mb3", 3.36, ["vcm", "rb", "t3"], "right"),
    ("ms3", 6.72, ["bus", "s3", "t3"], "left"),
    ("mb2", 1.68, ["vcm", "rb", "t2"], "right"),
    ("ms2", 3.36, ["bus", "s2", "t2"], "left"),
    ("mb1", 0.84, ["vcm", "rb", "t1"], "right"),
    ("ms1", 1.68, ["bus", "s1", "t1"], "left"),
    ("mb0", 0.42, ["vcm", "rb", "t0"], "right"),
    ("ms0", 0.84, ["bus", "s0", "t0"], "left"),
]
# Share switches of both paths, drains on z shared, the half-LSB pair under the centre column
SHARE_WIDTHS = [("3", 6.72), ("1", 1.68), ("0", 0.84), ("2", 3.36), ("f", 10.08)]
CENTRE_GROUPS = "01"
LOCAL_NETS = {"bus", "t0", "t1", "t2", "t3", "tf", "z"}
# Rows of the slice's own channel from the switches up: z, then the bus and the one- and two-unit groups,
# then the larger groups, I before Q in each. Nets with the fewest units take the rows nearest the
# switches, so that the straps, which every group has, stay short where they would weigh most.
LOCAL_ORDER = ["z", "i.bus", "i.t0", "i.t1", "q.bus", "q.t0", "q.t1", "i.t2", "i.t3", "i.tf", "q.t2", "q.t3", "q.tf"]

# Slice connections: I path nets, Q path nets (node_a, node_b, sel, selb, gate prefix), output
SLICES = [
    ("ip", ("bb0", "bb180", "sap", "sab", "ia"), ("bb90", "bb270", "sbp", "sbb", "qb")),
    ("in", ("bb180", "bb0", "sap", "sab", "ia"), ("bb270", "bb90", "sbp", "sbb", "qb")),
    ("qp", ("bb0", "bb180", "sbp", "sbb", "ib"), ("bb270", "bb90", "sap", "sab", "qa")),
    ("qn", ("bb180", "bb0", "sbp", "sbb", "ib"), ("bb90", "bb270", "sap", "sab", "qa")),
]
SLICE_GAP = 1.5
# Baseband nets of the global channel, each in a row of its own between two grounded tracks
BASEBAND = ("bb0", "bb180", "bb90", "bb270")

# BALLAST
# The top-plate load of a group is its units' own routes plus what the group carries once (straps,
# track, switch junctions), so the small groups would carry more a unit. The larger groups get a met2
# plate between a met1 and a met3 vss plate, in a band under the array. Only capacitance to vss and to
# nodes outside a group's share acts as part of the group, so the plates are sized from that part of
# the extracted netlist's node capacitances at tt, to one load a unit for both paths (13.0 fF).
BAND = 10.0               # height of the band, and of every plate wider than its minimum
PLATE_GAP = 2.0           # between plates of two groups, which 0.4 um had coupled by 0.5 fF
BALLAST = {               # plate area in um2, by path and group
    "i": {"t0": 0.0, "t1": 0.0, "t2": 16.5, "t3": 98.3, "tf": 197.2},
    "q": {"t0": 0.0, "t1": 4.5, "t2": 37.9, "t3": 143.5, "tf": 292.6},
}
# Groups that need less than a plate with its riser gives get a longer track instead (um).
TRACK_BALLAST = {"i.t0": 9.2, "i.t1": 6.5}


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), *layer))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Frame:
    """Maps x of a drawing function to the cell, mirrored when sign is -1."""

    def __init__(self, canvas, origin, sign):
        self.canvas, self.origin, self.sign = canvas, origin, sign

    def x(self, x):
        return self.origin + self.sign * x

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, self.x(x0), y0, self.x(x1), y1)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.x(x), y, size)


# VIA STACKS
def via1(canvas, x, y):
    canvas.square(VIA1, x, y, 0.15)
    canvas.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def landing(canvas, x, y):
    """Trunk end: via3 and via2 onto a met2 track."""
    canvas.square(VIA3, x, y, 0.2)
    canvas.square(M4, x, y, 0.4)
    canvas.rect(M3, x - 0.2, y - 0.31, x + 0.2, y + 0.31)
    canvas.square(VIA2, x, y, 0.2)


# CAPACITOR ARRAY
def check_pattern():
    text = "".join(PATTERN)
    counts = {group: text.count(group) for group in GROUPS}
    if counts != {"0": 1, "1": 2, "2": 4, "3": 8, "f": 12} or text != text[::-1]:
        raise SystemExit(f"pattern is not a point-symmetric 1 + 2 + 4 + 8 + 12 set: {counts}")


def column_x():
    """Left edges of the eleven columns, a dummy at each end, with a trunk gap after all but the last."""
    return [PLATE + column * (UNIT + TRUNK_GAP) for column in range(11)]


def array_width():
    return column_x()[10] + UNIT + PLATE


def draw_array(frame, y_base, trunks, shields, y_shield):
    """A slice's 54 units and six C_Z units with a dummy ring, from y_base upwards. Every unit has its
    own trunk down its column's gap, the lowest row nearest the column, so each group's route is its
    unit count times that of its centre row. Returns the top of the plates and the centres of the
    dummy columns."""
    xs = column_x()
    slots = {}

    def centre_y(row):
        return y_base + PLATE + UNIT / 2 + (7 - row) * ROW_PITCH

    top = centre_y(0) + UNIT / 2 + 1.6
    for column in range(11):
        # bottom plates in one strip a column, none under the trunks
        frame.rect(M3, xs[column] - PLATE, y_base, xs[column] + UNIT + PLATE, top)
        xc = xs[column] + UNIT / 2
        for row in range(8):
            yc = centre_y(row)
            frame.rect(CAPM, xc - UNIT / 2, yc - UNIT / 2, xc + UNIT / 2, yc + UNIT / 2)
            frame.square(VIA3, xc, yc, 0.2)
            active = 0 < column < 10 and 0 < row < 7
            if active:
                # I trunks run in the gap on the right of their column, Q trunks in the one on the left
                line = row - 1
                group = PATTERN[line // 2][column - 1]
                slot = (4 - line) // 2 if line % 2 == 0 else (5 - line) // 2
                offset = EDGE + TRUNK / 2 + slot * TRUNK_PITCH
                if line % 2 == 0:
                    net, xt = "i." + GROUPS[group], xs[column] + UNIT + offset
                else:
                    net, xt = "q." + GROUPS[group], xs[column] - offset
                # The strap ends flush with the trunk, a space short of the grounded track beyond it.
                step = 1 if xt > xc else -1
                frame.rect(M4, xc - 0.2 * step, yc - 0.2, xt + TRUNK / 2 * step, yc + 0.2)
                trunks.append((net, frame.x(xt), yc + 0.2))
                slots[(column, line % 2, slot)] = (net, xt, yc)
            elif row == 7 and column - 1 in Z_COLUMNS:
                frame.square(M4, xc, yc, 0.4)
                trunks.append(("z", frame.x(xc), yc + 0.2))
            else:
                # dummy: top plate tied to the bottom plate in the gap above
                yv = yc + UNIT / 2 + 0.5
                frame.square(VIA3, xc, yv, 0.2)
                frame.rect(M4, xc - 0.2, yc - 0.2, xc + 0.2, yv + 0.2)

    # Grounded tracks between neighbouring trunks
    # Two plates that sample and share together hold equal and opposite charge on the capacitance
    # between them, which then drops out of the sampled charge. Beside the half-LSB trunk that was a
    # fifth of the unit. Every trunk therefore runs between grounded tracks, each of which stops under
    # the strap of the longer trunk and is drawn down to the channel once the tracks are placed.
    for (column, side, slot), (net, xt, yc) in slots.items():
        if slot:
            inner, x_inner, _ = slots[(column, side, slot - 1)]
            shields.append((inner, net, frame.x((xt + x_inner) / 2), yc - 0.2 - SPACE))

    # I-Q shields
    # A grounded met4 line runs between the I and Q trunks of every gap, down through the band to the
    # local channel. One path samples while the other shares, so charge coupled from one path's trunks
    # into the other's would add a component of the wrong phase. Every gap gets one, so that each
    # trunk keeps the same neighbours.
    for column in range(10):
        xm = xs[column] + UNIT + TRUNK_GAP / 2
        frame.rect(M4, xm - SHIELD / 2, y_shield, xm + SHIELD / 2, top - 0.3)
        for y in (top - 0.7, y_base - 0.8):
            frame.square(VIA3, xm, y, 0.2)

    # Under the array, where no column lies between them, the I and Q trunks of a column are kept apart
    # by a pair of shields that also flank a C_Z trunk.
    for column in range(11):
        for side in (-1, 1):
            xm = xs[column] + UNIT / 2 + side * 0.9
            frame.rect(M4, xm - SHIELD / 2, y_shield, xm + SHIELD / 2, y_base - 0.1)
            frame.square(VIA3, xm, y_base - 0.8, 0.2)
    return top, [frame.x(xs[0] + UNIT / 2), frame.x(xs[10] + UNIT / 2)]


# SWITCHES
def draw_device(frame, x0, y_top, width, terminals, head_side, pins):
    """Draws one finger strip hanging from y_top. pins collects (net, x, y, up) for the straps."""
    y_dev = y_top - width
    count = len(terminals)
    length = sum(SD if i % 2 == 0 else GATE for i in range(count))
    frame.rect(DIFF, x0, y_dev, x0 + length, y_dev + width)
    cuts = int((width - 0.12 - 0.17) / CUT_PITCH + 1e-6) + 1
    y_cut0 = y_dev + width / 2 - (cuts - 1) * CUT_PITCH / 2
    y_bar = y_dev - 0.6
    x = x0
    gates = {}
    for i, net in enumerate(terminals):
        if i % 2 == 0:
            xc = x + SD / 2
            frame.rect(LI, xc - 0.085, y_dev, xc + 0.085, y_dev + width)
            for k in range(cuts):
                frame.square(LICON, xc, y_cut0 + k * CUT_PITCH, 0.17)
                frame.square(MCON, xc, y_cut0 + k * CUT_PITCH, 0.17)
            up = net.split(".")[-1] in LOCAL_NETS
            y_edge = y_cut0 + (cuts - 1) * CUT_PITCH + 0.145 if up else y_cut0 - 0.145
            frame.rect(M1, xc - 0.115, y_cut0 - 0.145, xc + 0.115, y_cut0 + (cuts - 1) * CUT_PITCH + 0.145)
            pins.append((net, frame.x(xc), y_edge, up))
            x += SD
        else:
            frame.rect(POLY, x, y_bar - 0.1, x + GATE, y_dev + width + 0.13)
            gates.setdefault(net, []).append(x + GATE / 2)
            x += GATE
    for index, (net, xs) in enumerate(gates.items()):
        side = head_side if len(gates) == 1 else ("left" if index == 0 else "right")
        xh = x0 - HEAD_OFFSET if side == "left" else x0 + length + HEAD_OFFSET
        frame.rect(POLY, min(xs + [xh]) - 0.075, y_bar - 0.1, max(xs + [xh]) + 0.075, y_bar + 0.1)
        frame.square(POLY, xh, y_bar, HEAD)
        frame.square(NPC, xh, y_bar, HEAD)
        frame.square(LICON, xh, y_bar, 0.17)
        frame.square(LI, xh, y_bar, 0.33)
        frame.square(MCON, xh, y_bar, 0.17)
        frame.rect(M1, xh - 0.115, y_bar - 0.145, xh + 0.115, y_bar + 0.145)
        pins.append((net, frame.x(xh), y_bar - 0.145, False))
    return length


def slice_devices():
    """Device list of a slice in drawing order: I path, shared z group, Q path mirrored. The sample and
    clear switches of the one- and two-unit groups flank their share switch, so that the tracks of the
    groups that weigh most a unit stay short."""
    outer = [d for d in PATH_DEVICES if d[0][-1] not in CENTRE_GROUPS]
    flip = {"left": "right", "right": "left"}
    devices = [(name, "i", width, terms, side) for name, width, terms, side in outer]
    for group, width in SHARE_WIDTHS:
        near = [d for d in PATH_DEVICES if d[0][-1] == group and group in CENTRE_GROUPS]
        devices += [(name, "i", width_n, terms, side) for name, width_n, terms, side in near]
        devices.append(("mh" + group, "iq", width, ["i.t" + group, "i.h" + group, "z", "q.h" + group, "q.t" + group], ""))
        devices += [(name, "q", width_n, list(reversed(terms)), flip[side]) for name, width_n, terms, side in reversed(near)]
    for name, width, terms, side in reversed(outer):
        devices.append((name, "q", width, list(reversed(terms)), flip[side]))
    return devices


def device_length(terms):
    return sum(SD if i % 2 == 0 else GATE for i in range(len(terms)))


# TRACKS
def pack(spans):
    """Left-edge assignment of horizontal spans to rows, from the lowest row."""
    rows, ends = {}, []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for row, end in enumerate(ends):
            if end + 1.0 < x0:
                rows[net], ends[row] = row, x1
                break
        else:
            rows[net] = len(ends)
            ends.append(x1)
    return rows, len(ends)


def draw_tracks(canvas, y0, spans, pitch=TRACK2_PITCH, frame=None, block=None):
    """Packs and draws met2 tracks from y0 upwards, block by block when a block of each net is given."""
    # A mirrored slice packs its tracks in its own frame, so that every slice gets the same channel.
    packed = spans if frame is None else {net: tuple(sorted(frame.x(x) for x in span)) for net, span in spans.items()}
    rows, count = {}, 0
    for index in sorted({(block or {}).get(net, 0) for net in packed}):
        part = {net: span for net, span in packed.items() if (block or {}).get(net, 0) == index}
        part_rows, part_count = pack(part)
        rows.update({net: count + row for net, row in part_rows.items()})
        count += part_count
    track_y = {net: y0 + pitch / 2 + row * pitch for net, row in rows.items()}
    for net, (x0, x1) in spans.items():
        y = track_y[net]
        canvas.rect(M2, x0 - 0.3, y - TRACK2 / 2, x1 + 0.3, y + TRACK2 / 2)
    return track_y, y0 + count * pitch


def spans_of(points):
    spans = {}
    for net, x in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def check_columns(pins, what):
    xs = sorted(x for _, x, _, _ in pins)
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.42:
            raise SystemExit(f"{what} straps at {left:.3f} and {right:.3f} um collide")


# BALLAST BAND
def draw_ballast(canvas, spans, track_y, straps, y_band, ties, sign):
    """Ballast plates of both paths along the band, each fed by a met1 riser from its group's track at
    a point clear of the straps. The I plates start at the far end of the slice, the Q plates at the near
    end, each with the fixed group outermost, where its track reaches."""
    y_via = y_band + 0.25
    ends = []
    for path, start, direction in (("i", ties[1] - sign, -sign), ("q", ties[0] + sign, sign)):
        cursor = start
        for group in ("tf", "t3", "t2", "t1", "t0"):
            net = path + "." + group
            low, high = spans[net]
            area = BALLAST[path][group]
            if not area:
                continue
            width = max(area / BAND, 0.6)
            height = max(area / width, 1.0)
            # The plate keeps its width and moves on until a riser position inside it is found.
            for _ in range(2000):
                edge, far = cursor, cursor + direction * width
                inside = [cursor + direction * (0.3 + 0.05 * k) for k in range(int((width - 0.6) / 0.05) + 1)]
                free = [x for x in inside if low + 0.1 <= x <= high - 0.1
                        and all(abs(x - strap) >= 0.45 for strap in straps)]
                if free:
                    x = free[0]
                    break
                cursor += direction * 0.05
            else:
                raise SystemExit(f"no riser position for the ballast of {net}")
            canvas.rect(M2, edge, y_band, far, y_band + height)
            canvas.rect(M1, x - 0.115, track_y[net], x + 0.115, y_via)
            via1(canvas, x, track_y[net])
            via1(canvas, x, y_via)
            cursor = far + direction * PLATE_GAP
        ends.append(cursor)
    if sign * (ends[0] - ends[1]) < 0:
        raise SystemExit("ballast plates of a slice overlap")


# CORE
def build(path):
    check_pattern()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("vm_core")
    canvas = Canvas(cell)

    device_span = sum(device_length(d[3]) for d in slice_devices()) + DEVICE_GAP * (len(slice_devices()) + 1)
    slice_width = max(array_width(), device_span)
    pitch = slice_width + SLICE_GAP

    # vertical plan, the global channel at the bottom
    global_rows = 37
    y_tap = global_rows * TRACK2_PITCH + 0.8
    y_dev = y_tap + 1.8
    # diffusions hang from one line under the local channel, so that the straps to it stay short
    y_top = y_dev + max([w for _, w, _, _ in PATH_DEVICES] + [w for _, w in SHARE_WIDTHS])
    y_local = y_top + 1.0
    local_rows = 2 * len(LOCAL_ORDER) - 1
    y_band = y_local + local_rows * LOCAL_PITCH + 0.8
    y_array = y_band + BAND + 0.6

    global_pins, extents, ties = [], [], []
    top = 0
    for index, (name, i_nets, q_nets) in enumerate(SLICES):
        sign = -1 if index % 2 else 1
        origin = index * pitch + (slice_width if sign < 0 else 0)
        frame = Frame(canvas, origin, sign)
        margin = (slice_width - array_width()) / 2

        # capacitor array
        trunks, shields = [], []
        top, edges = draw_array(Frame(canvas, frame.x(margin), sign), y_array, trunks, shields, y_local)
        extents.append(sorted([frame.x(margin), frame.x(margin + array_width())]))
        ties += edges

        # switch row
        pins = []
        x = DEVICE_GAP + (slice_width - device_span) / 2
        for _, side, width, terms, head in slice_devices():
            named = terms if side == "iq" else [t if t == "vcm" else side + "." + t for t in terms]
            x += draw_device(frame, x, y_top, width, named, head, pins) + DEVICE_GAP
        diffusion = sorted([frame.x(0.5), frame.x(slice_width - 0.5)])
        canvas.rect(NSDM, diffusion[0], y_dev - 0.125, diffusion[1], y_top + 0.125)

        # local channel
        up = [p for p in pins if p[3]]
        check_columns(up, "local")
        spans = spans_of([(n, x) for n, x, _, _ in up] + [(n, x) for n, x, _ in trunks])
        for net, length in TRACK_BALLAST.items():
            low, high = spans[net]
            spans[net] = (low - length, high) if sign > 0 else (low, high + length)
        # Every track has a row of its own with a grounded track on either side, so that its capacitance
        # goes to vss and not to another plate, z or a bus.
        block = {}
        for index, net in enumerate(LOCAL_ORDER):
            block[net] = 2 * index
            if index:
                spans[f"vss.{index}"] = tuple(sorted(edges))
                block[f"vss.{index}"] = 2 * index - 1
        track_y, y_end = draw_tracks(canvas, y_local, spans, LOCAL_PITCH, frame=frame, block=block)
        for net in spans:
            if net.startswith("vss"):
                for xe in edges:
                    canvas.square(VIA2, xe, track_y[net], 0.2)
        if y_end > y_local + local_rows * LOCAL_PITCH:
            raise SystemExit(f"local channel of slice {name} needs more than {local_rows} rows")
        for net, x, y, _ in up:
            canvas.rect(M1, x - 0.115, y, x + 0.115, track_y[net])
            via1(canvas, x, track_y[net])
        for net, x, y in trunks:
            canvas.rect(M4, x - TRUNK / 2, track_y[net], x + TRUNK / 2, y)
            landing(canvas, x, track_y[net])
        for inner, outer, x, y in shields:
            bottom = max(track_y[inner], track_y[outer]) + 0.2 + SPACE
            canvas.rect(M4, x - SHIELD / 2, bottom, x + SHIELD / 2, y)
            canvas.square(VIA3, x, y_array - 0.8, 0.2)
        canvas.label(M2, spans["z"][0], track_y["z"], "z_" + name)

        # ballast band
        # The met3 plate joins the bottom plates above, and the trunks cross it alike, one for each unit.
        draw_ballast(canvas, spans, track_y, [x for _, x, _, _ in up], y_band, edges, sign)
        left, right = sorted(edges)
        canvas.rect(M3, extents[-1][0], y_band - 0.3, extents[-1][1], y_array + 0.1)
        canvas.rect(M1, left - 0.3, y_band + 0.75, right + 0.3, y_band + BAND)
        for xe in edges:
            canvas.rect(M2, xe - 0.2, y_band + 0.75, xe + 0.2, y_band + BAND)
            for k in range(int(BAND - 1.5)):
                canvas.square(VIA1, xe, y_band + 1.0 + k, 0.15)
                canvas.square(VIA2, xe, y_band + 1.0 + k, 0.2)

        # substrate ties under the dummy columns
        canvas.rect(TAP, diffusion[0], y_tap - 0.21, diffusion[1], y_tap + 0.21)
        canvas.rect(PSDM, diffusion[0] - 0.125, y_tap - 0.335, diffusion[1] + 0.125, y_tap + 0.335)
        canvas.rect(LI, diffusion[0], y_tap - 0.15, diffusion[1], y_tap + 0.15)
        steps = int((diffusion[1] - diffusion[0] - 0.4) / 1.0)
        for k in range(steps + 1):
            xc = diffusion[0] + 0.2 + k * 1.0
            if min(abs(xc - xe) for xe in edges) > 0.6:
                canvas.square(LICON, xc, y_tap, 0.17)
        for xe in edges:
            canvas.rect(M3, xe - 0.6, 0.0, xe + 0.6, y_array)
            canvas.square(MCON, xe, y_tap, 0.17)
            canvas.rect(M1, xe - 0.2, y_tap - 0.2, xe + 0.2, y_tap + 0.2)
            canvas.square(VIA1, xe, y_tap, 0.15)
            canvas.rect(M2, xe - 0.2, y_tap - 0.2, xe + 0.2, y_tap + 0.2)
            canvas.square(VIA2, xe, y_tap, 0.2)

        # global names
        for net, x, y, is_up in pins:
            if is_up:
                continue
            side, _, local = net.partition(".")
            node_a, node_b, sel, selb, prefix = i_nets if side == "i" else q_nets
            if net == "vcm":
                global_net = "vcm"
            else:
                global_net = {"node_a": node_a, "node_b": node_b, "sel": sel, "selb": selb}.get(local)
                if global_net is None:
                    kind, bit = local[0], local[1:]
                    global_net = prefix + {"s": "s", "h": "h", "r": "r"}[kind] + bit
            global_pins.append((global_net, x, y))

    # vss plate across every array
    # The gaps between slices are filled, so that every bottom plate is one met3 polygon (capm.2b, capm.11).
    width = len(SLICES) * pitch - SLICE_GAP
    canvas.rect(M3, 0, top - 1.4, width, top)
    extents.sort()
    for (_, left), (right, _) in zip(extents, extents[1:]):
        canvas.rect(M3, left, y_array, right, top)
    canvas.label(M3, 1.0, top - 0.7, "vss")

    # global channel
    check_columns([(n, x, y, False) for n, x, y in global_pins], "global")
    spans = spans_of([(n, x) for n, x, _ in global_pins])
    # The baseband nets take the lowest rows, each between two grounded tracks, so that no sign or gate
    # line runs beside them and their own straps cross the same tracks. Packed freely, a sign line lay
    # beside one node of its pair and not the other (28 fF against 1 fF, extracted), and every quadrant
    # change kicked the pair apart by about 10 mV (band, tt, 0.8 GHz, extracted).
    full = (min([low for low, _ in spans.values()] + ties), max([high for _, high in spans.values()] + ties))
    block = {net: 2 * len(BASEBAND) + 1 for net in spans}
    for index, net in enumerate(BASEBAND):
        block[net] = 2 * index + 1
    shields = [f"vss.g{index}" for index in range(len(BASEBAND) + 1)]
    for index, net in enumerate(shields):
        spans[net], block[net] = full, 2 * index
    track_y, y_top = draw_tracks(canvas, 0.0, spans, block=block)
    if y_top > y_tap - 0.5:
        raise SystemExit(f"global channel needs {y_top:.1f} um, {y_tap - 0.5:.1f} um drawn")
    for net in shields:
        for xe in ties:
            canvas.square(VIA2, xe, track_y[net], 0.2)
    for net, x, y in global_pins:
        canvas.rect(M1, x - 0.115, track_y[net], x + 0.115, y)
        via1(canvas, x, track_y[net])
    for net, (x0, _) in spans.items():
        if net not in shields:
            canvas.label(M2, x0, track_y[net], net)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"vm_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/vm_core.gds")
    build(Path(parser.parse_args().gds))
