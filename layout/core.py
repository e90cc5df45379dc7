import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent


# one finger of the tail master, width and length in um, as the netlists take it
def tail_unit():
    text = (ROOT / "spice" / "tail_unit.spice").read_text()
    values = dict(re.findall(r"\b(tail_unit_[wl])=([0-9.]+)", text))
    return float(values["tail_unit_w"]), float(values["tail_unit_l"])


UNIT_WIDTH, UNIT_LENGTH = tail_unit()


def unit_fingers(count):
    return (count * UNIT_WIDTH, UNIT_LENGTH, count)


# sizes of spice/transconductor, preamp and sampler: width and length in um, fingers
# (resistors: width, length, straight segments; capacitors: width, length)
SIZES = {
    "input": (50, 1, 4),            # xa, xb: xinp, xinn, half the fingers in each of two isolated p-wells
    "tail": unit_fingers(11),       # xa, xb: xtailp, xtailn
    "degeneration": (1, 537, 12),   # xa, xb: xre
    "quad": (6, 0.5, 2),            # xcasp/n, xstraightp/n, xcrossp/n, lvt
    "load": (1.5, 205.5, 4),        # xrlp, xrln
    "bleed": (20, 6, 4),            # xbleedap/an/bp/bn, trimmed part
    "bleed_fixed": (12, 15, 4),     # xbleedfixedap/an/bp/bn
    "bleed_fixed_diode": (2.14, 15, 1),  # xbleedfixeddiode
    "bleed_fixed_off": (1, 0.18, 1),     # xbleedfixedoff
    "tail_unit": unit_fingers(1),   # xbleedref, xcmsink
    "sense": (0.35, 900, 22),       # xsensep, xsensen
    "sense_down": (0.35, 675, 16),  # xsensedown
    "sense_off": (1, 0.5, 1),       # xsenseoff
    "sense_cap": (50, 20, 2),       # xsensecap, one finger in each corner
    "cm_pair": (4, 1, 1),           # xcmsense, xcmref
    "cm_tail": unit_fingers(2),     # xcmtail
    "cm_mirror": (5.6, 6, 2),       # xcmload, xcmmirror, xbleeddiode
    "bleed_off": (1, 0.15, 1),      # xbleedoff
    "switch_n": (5, 0.15, 2),       # xswnp, xswnn
    "switch_p": (30, 0.18, 4),      # xswpp, xswpn
    "dummy_n": (2.5, 0.15, 1),      # xdumnp, xdumnn
    "dummy_p": (15, 0.18, 2),       # xdumpp, xdumpn
    "clamp_n": (2, 0.15, 1),        # xclampn
    "clamp_p": (4, 0.18, 1),        # xclampp
    "inverter_n": (0.5, 0.15, 1),   # xclampinvn
    "inverter_p": (1, 0.18, 1),     # xclampinvp
    "well_track": (1, 0.18, 1),     # xwelltrackp, xwelltrackn
    "well_hold": (1, 0.18, 1),      # xwellholdp, xwellholdn
    "hold": (27, 27),               # xholdp, xholdn
}

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
PINS = {"met1": (68, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005
COLUMN = 0.29
TRACK = 0.64
WIDTH = 150.0

library = gdstk.Library("risetrack", unit=1e-6, precision=1e-9)
cell = library.new_cell("core")
shapes = []


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
    shapes.append((layer, (x0, y0, x1, y1), net))


def cuts(layer, x0, y0, x1, y1, size, space):
    count_x = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    count_y = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    left = snap((x0 + x1 - count_x * size - (count_x - 1) * space) / 2)
    bottom = snap((y0 + y1 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
            box(layer, x, y, x + size, y + size)


def via1(x, y, net=None):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)


def via2(x, y, net):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185, net)
    box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)


def via3(x, y, net):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.19, y - 0.17, x + 0.19, y + 0.17, net)
    box("met4", x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)


def stack(x, y, net, top="met4"):
    via1(x, y, net)
    via2(x, y, net)
    box("met3", x - 0.26, y - 0.26, x + 0.26, y + 0.26, net)
    if top == "met4":
        via3(x, y, net)


# routing: met2 stubs from the devices, met3 tracks in the channels, met4 spines between channels
stubs = []      # (net, x, lowest and highest place for its via, channel)
channels = {}   # channel -> (bottom, nets in track order)
spines = {}     # net -> x
reach = {}      # net -> further heights that a spine must reach


def stub(net, x, low, high, channel):
    stubs.append((net, snap(x), low, high, channel))


def track_y(channel, net):
    bottom, nets = channels[channel]
    return bottom + TRACK / 2 + nets.index(net) * TRACK


def channel_height(nets):
    return len(nets) * TRACK + 0.3


def route():
    spans = {}
    vias = {}
    for net, x, low, high, channel in stubs:
        ty = track_y(channel, net)
        y = low if low == high else (high - 0.16 if ty > high else low + 0.16)
        via1(x, y, net)
        box("met2", x - 0.13, y, x + 0.13, ty, net)
        placed = vias.setdefault((channel, net), [])
        if all(abs(x - other) > 0.3 for other in placed):
            via2(x, ty, net)
            placed.append(x)
        spans.setdefault((channel, net), []).append(x)
    levels = {net: list(ys) for net, ys in reach.items()}
    for (channel, net), xs in spans.items():
        ty = track_y(channel, net)
        if net in spines:
            xs = xs + [spines[net]]
            via3(spines[net], ty, net)
            levels.setdefault(net, []).append(ty)
        middle = (min(xs) + max(xs)) / 2
        x0, x1 = min(min(xs) - 0.17, middle - 0.4), max(max(xs) + 0.17, middle + 0.4)
        box("met3", x0, ty - 0.17, x1, ty + 0.17, net)
    for net, ys in levels.items():
        x = spines[net]
        box("met4", x - 0.17, min(ys) - 0.17, x + 0.17, max(ys) + 0.17, net)


# transistors: one diffusion strip, poly fingers between contacted columns
def fingers(size):
    width, length, nf = SIZES[size]
    return snap(width / nf), length, nf


def strip_width(length, count):
    return (count + 1) * COLUMN + count * length


# columns and gates are net names, pins maps a column's net to its channel
def strip(x, y, kind, height, length, columns, gates, gate_side, pins=None, rail=None):
    nf = len(gates)
    assert len(columns) == nf + 1
    pitch = COLUMN + length
    right = x + strip_width(length, nf)
    top = y + height
    box("diff", x, y, right, top)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if kind == "lvt":
        box("lvtn", x + COLUMN - 0.18, y - 0.18, right - COLUMN + 0.18, top + 0.18)
    sign = 1 if gate_side == "top" else -1
    edge, far = (top, y) if gate_side == "top" else (y, top)
    bar0, bar1 = edge + sign * 0.2, edge + sign * 0.55
    bar_low, bar_high = min(bar0, bar1), max(bar0, bar1)
    column_x = [x + i * pitch + COLUMN / 2 for i in range(nf + 1)]
    finger_x = [x + i * pitch + COLUMN + length / 2 for i in range(nf)]

    # contacted columns
    count = max(1, int((height - 0.12 - 0.17) // 0.34) + 1)
    span = count * 0.34 - 0.17
    bottom = y + (height - span) / 2
    mcount = max(1, int((span + 0.16 - 0.17) // 0.36) + 1)
    mspan = mcount * 0.36 - 0.19
    mbottom = y + (height - mspan) / 2
    for cx, net in zip(column_x, columns):
        cuts("licon", cx - 0.085, bottom, cx + 0.085, bottom + span, 0.17, 0.17)
        box("li", cx - 0.085, bottom - 0.08, cx + 0.085, bottom + span + 0.08, net)
        cuts("mcon", cx - 0.085, mbottom, cx + 0.085, mbottom + mspan, 0.17, 0.19)
        box("met1", cx - 0.115, mbottom - 0.06, cx + 0.115, mbottom + mspan + 0.06, net)
        if rail is not None and net == rail[0]:
            box("met1", cx - 0.115, y + height / 2, cx + 0.115, rail[1], net)
        elif pins is not None and net in pins:
            stub(net, cx, y, top, pins[net])

    # fingers, and a poly bar for each run of one gate net
    for fx in finger_x:
        box("poly", fx - length / 2, min(far - sign * 0.13, bar0), fx + length / 2, max(far - sign * 0.13, bar0))
    start = 0
    while start < nf:
        end = start
        while end + 1 < nf and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        b0, b1 = finger_x[start] - length / 2, finger_x[end] + length / 2
        if b1 - b0 < 0.33:
            if end == nf - 1:
                b1 = b0 + 0.33
            else:
                assert start == 0, "narrow gate run inside a strip"
                b0 = b1 - 0.33
        box("poly", b0, bar_low, b1, bar_high)
        ly0, ly1 = bar_low + 0.09, bar_high - 0.09
        count = max(1, int((b1 - b0 - 0.16 - 0.17) // 0.34) + 1)
        cspan = count * 0.34 - 0.17
        c0 = (b0 + b1 - cspan) / 2
        cuts("licon", c0, ly0, c0 + cspan, ly1, 0.17, 0.17)
        box("npc", c0 - 0.1, ly0 - 0.1, c0 + cspan + 0.1, ly1 + 0.1)
        box("li", c0 - 0.08, ly0, c0 + cspan + 0.08, ly1, net)
        count = max(1, int((cspan + 0.16 - 0.17) // 0.36) + 1)
        gspan = count * 0.36 - 0.19
        m0 = (b0 + b1 - gspan) / 2
        cuts("mcon", m0, ly0, m0 + gspan, ly1, 0.17, 0.19)
        box("met1", m0 - 0.06, ly0 - 0.03, m0 + gspan + 0.06, ly1 + 0.03, net)

        # a dummy at a strip end takes its gate from the outer column
        for index, outer in ((0, start == 0), (nf, end == nf - 1)):
            if outer and columns[index] == net:
                cx = column_x[index]
                box("met1", cx - 0.115, y if gate_side == "top" else ly0 - 0.03,
                    cx + 0.115, top if gate_side == "bottom" else ly1 + 0.03, net)
                box("met1", min(cx, m0) - 0.115, ly0 - 0.03, max(cx, m0 + gspan) + 0.06, ly1 + 0.03, net)
        start = end + 1
    return {"right": right, "columns": column_x, "fingers": finger_x, "bar": (bar0 + bar1) / 2, "top": top,
            "bottom": y, "outer": bar_high if gate_side == "top" else bar_low}


def gate_stub(device, index, net, channel):
    x, y = device["fingers"][index], device["bar"]
    stub(net, x, y, y, channel)


# a tap 0.34 high, with a met1 rail that may reach further, to the guard ring
def tap_strip(x0, x1, y, kind, net, rail=True, reach=None):
    box("tap", x0, y, x1, y + 0.34)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.465)
    cuts("licon", x0 + 0.13, y + 0.085, x1 - 0.13, y + 0.255, 0.17, 0.17)
    box("li", x0, y, x1, y + 0.34, net)
    if rail:
        cuts("mcon", x0 + 0.15, y + 0.085, x1 - 0.15, y + 0.255, 0.17, 0.19)
        x0, x1 = reach if reach is not None else (x0, x1)
        box("met1", x0, y - 0.05, x1, y + 0.39, net)


def tap_column(x, y0, y1, kind, net, metal=True):
    box("tap", x, y0, x + 0.34, y1)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, y0 - 0.125, x + 0.465, y1 + 0.125)
    cuts("licon", x + 0.085, y0 + 0.45, x + 0.255, y1 - 0.45, 0.17, 0.17)
    box("li", x, y0, x + 0.34, y1, net)
    if metal:
        cuts("mcon", x + 0.085, y0 + 0.45, x + 0.255, y1 - 0.45, 0.17, 0.19)
        box("met1", x - 0.05, y0 - 0.05, x + 0.39, y1 + 0.05, net)


def tap_ring(x0, y0, x1, y1, kind, net, metal=True):
    tap_strip(x0, x1, y0, kind, net, metal)
    tap_strip(x0, x1, y1 - 0.34, kind, net, metal)
    for x in (x0, x1 - 0.34):
        tap_column(x, y0, y1, kind, net, metal)


# poly resistors: straight segments, joined at the heads by met1 (first resistor) or met2 (second),
# with both ends of each resistor on the side given
def resistors(x, y, size, order, ends="bottom"):
    width, length, segments = SIZES[size]
    body = snap(length / segments)
    head = 2.08
    pitch = width + 0.48
    slots = max(1, int(0.5 + (width - 0.33) / 0.36))
    total = body + 2 * head
    count = len(order)
    right = x + (count - 1) * pitch + width
    box("rpm", x - 0.46, y - 0.2, right + 0.46, y + total + 0.2)
    box("psdm", x - 0.11, y - 0.11, right + 0.11, y + total + 0.11)
    heads = {}
    for position, which in enumerate(order):
        sx = x + position * pitch
        box("poly", sx, y, sx + width, y + total)
        box("npc", sx - 0.095, y - 0.095, sx + width + 0.095, y + total + 0.095)
        box("polyres", sx, y + head, sx + width, y + head + body)
        span = slots * 0.19 + (slots - 1) * 0.17
        s0 = sx + (width - span) / 2
        for hy in (y, y + head + body):
            bottom = hy + (0.08 if hy == y else 0)
            for k in range(slots):
                box("licon", s0 + k * 0.36, bottom, s0 + k * 0.36 + 0.19, bottom + 2.0)
            box("li", sx, bottom - 0.08, sx + width, bottom + 2.08)
            cuts("mcon", sx + 0.09, bottom + 0.015, sx + width - 0.09, bottom + 1.985, 0.17, 0.19)
            box("met1", sx + 0.05, bottom - 0.05, sx + width - 0.05, bottom + 2.05)
        heads.setdefault(which, []).append(sx + width / 2)
    terminals = {}
    top_y, bottom_y = y + total, y
    for which, xs in heads.items():
        assert len(xs) % 2 == 0, "an even segment count keeps both ends on one side"
        assert which < 2, "two resistors at most in one array"
        for k in range(len(xs) - 1):
            at_top = (k % 2 == 0) == (ends == "bottom")
            level = (top_y + 0.45 + 0.8 * which) if at_top else (bottom_y - 0.45 - 0.8 * which)
            hy = top_y - 1.0 if at_top else bottom_y + 1.0
            for hx in (xs[k], xs[k + 1]):
                if which == 0:
                    box("met1", hx - 0.13, hy, hx + 0.13, level)
                else:
                    via1(hx, hy, None)
                    box("met2", hx - 0.13, hy, hx + 0.13, level)
            layer = "met1" if which == 0 else "met2"
            box(layer, xs[k] - 0.13, level - 0.15, xs[k + 1] + 0.13, level + 0.15)
        terminals[which] = (xs[0], xs[-1])
    return {"ends": terminals, "right": right, "top": top_y, "bottom": bottom_y,
            "heads_y": bottom_y + 1.0 if ends == "bottom" else top_y - 1.0}


def resistor_ends(array, which, first, last, channel):
    for hx, net in zip(array["ends"][which], (first, last)):
        stub(net, hx, array["heads_y"], array["heads_y"], channel)


def capacitor(x, y, size, net):
    width, length = SIZES[size]
    box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2, "vss")
    box("capm", x, y, x + width, y + length)
    box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2, net)
    cuts("via3", x + 0.4, y + 0.4, x + width - 0.4, y + length - 0.4, 0.2, 0.8)


# an input device in its own p-well, ringed by a tap on its source
def island(x, y, columns, gates, net, gate_side, pins, gate_channel):
    height, length, _ = fingers("input")
    width = strip_width(length, len(gates))
    lift = 0.34 + 0.34 if gate_side == "top" else 0.85 + 0.34
    device = strip(x + 0.68, y + lift, "lvt", height, length, columns, gates, gate_side, pins)
    top = device["top"] + (0.85 + 0.34 if gate_side == "top" else 0.68)
    right = x + 0.68 + width + 0.68
    tap_ring(x, y, right, top, "p", net, metal=False)
    for index, cx in enumerate(device["columns"]):
        if columns[index] != net:
            continue
        if index == 0 or index == len(columns) - 1:
            x0, x1 = (x + 0.34, cx) if index == 0 else (cx, right - 0.34)
        elif net in (columns[index - 1], columns[index + 1]):
            neighbour = device["columns"][index - 1 if columns[index - 1] == net else index + 1]
            x0, x1 = sorted((cx, neighbour))
        else:
            continue
        for k in range(int(height // 1.5)):
            by = device["bottom"] + 0.5 + k * 1.5
            box("li", x0, by, x1, by + 0.17, net)
    for index, gate in enumerate(gates):
        if gate != net:
            gate_stub(device, index, gate, gate_channel)
    return {"right": right, "top": top}


def label(net, x, y, layer):
    number, datatype = PINS[layer]
    cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), number, datatype))
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))


def channel(name, bottom, nets):
    channels[name] = (bottom, nets)
    return bottom + channel_height(nets)


# a tail, with shorted dummies where a source column ends the row
def tail_row(nf):
    columns = ["vss" if k % 2 == 0 else "drain" for k in range(nf + 1)]
    gates = ["vbt"] * nf
    if columns[0] == "vss":
        columns, gates = ["vss"] + columns, ["vss"] + gates
    if columns[-1] == "vss":
        columns, gates = columns + ["vss"], gates + ["vss"]
    return columns, gates


def array_width(size, count):
    return (count - 1) * (SIZES[size][0] + 0.48) + SIZES[size][0]


# one side of a transmission gate, its dummies toward the axis on the hold node
def switch(kind, dummy_size, side, gate, x, y, gate_side, channel_name):
    height, length, nf = fingers(kind)
    dummy = fingers(dummy_size)
    assert dummy[0] == height, "a gate and its dummies share one diffusion"
    hold, source = ("holdp", "preamp_p") if side == "p" else ("holdn", "preamp_n")
    other = "track" if gate == "track_b" else "track_b"
    columns = [hold] + [source if k % 2 == 0 else hold for k in range(nf)] + [hold] * dummy[2]
    gates = [gate] * nf + [other] * dummy[2]
    if side == "n":
        columns, gates = columns[::-1], gates[::-1]
    device = strip(x, y, "lvt" if kind == "switch_n" else "p", height, length, columns, gates, gate_side,
                   pins={hold: channel_name, source: channel_name})
    gate_stub(device, 0 if side == "p" else len(gates) - 1, gate, "c5")
    gate_stub(device, len(gates) - 1 if side == "p" else 0, other, "c5")
    return device


def switch_width(kind, dummy_size):
    _, length, nf = fingers(kind)
    return strip_width(length, nf + fingers(dummy_size)[2])


AXIS = WIDTH / 2
RING = 0.5
FULL = (RING, WIDTH - RING)

# foot: fixed and trimmed bleeds in one n-well on vdd, each in a common centroid of two units a device
# the rows of a pair face one channel, the lower row wired to its lower half and the upper row to its upper
# half, so that the stubs of the two rows never meet
BLEEDS = {"ap": "drain_ap", "an": "drain_an", "bp": "drain_bp", "bn": "drain_bn"}
_, length, nf = fingers("bleed_fixed")
fixed_width = strip_width(length, 2 + nf)
diode_x = AXIS + fixed_width / 2 + 1.5
clamp_x = diode_x + strip_width(SIZES["bleed_fixed_diode"][1], 1) + 0.7
clamp_right = clamp_x + strip_width(SIZES["bleed_fixed_off"][1], 1)
BLEED_WELL = (WIDTH - clamp_right - 1.0, clamp_right + 1.0)
bleed_rails = []


def bleed_row(size, names, gate, x, y, gate_side, channel_name, rail_y):
    height, length, nf = fingers(size)
    assert nf % 4 == 0, "each unit is two fingers about its drain"
    columns = ["vdd", "vdd"]
    for name in names:
        columns += [BLEEDS[name] if k % 2 == 0 else "vdd" for k in range(nf // 2)]
    columns += ["vdd"]
    gates = ["vdd"] + [gate] * (len(columns) - 3) + ["vdd"]
    device = strip(x, y, "p", height, length, columns, gates, gate_side,
                   pins={BLEEDS[name]: channel_name for name in names}, rail=("vdd", rail_y))
    gate_stub(device, 1, gate, channel_name)
    return device


def bleed_pair(bottom, size, rows, gate, names, slots, beside=None, extra=()):
    tap_strip(*BLEED_WELL, bottom, "n", "vdd")
    bleed_rails.append(bottom)
    height, length, nf = fingers(size)
    x = AXIS - strip_width(length, 2 + len(rows[0]) * nf // 2) / 2
    low = bleed_row(size, rows[0], gate, x, bottom + 0.34 + 0.4, "top", names[0], bottom)
    outer = low["outer"] if beside is None else max(low["outer"], beside(low["bottom"], bottom))
    nets = [[BLEEDS[name] for name in row] + [gate] for row in rows]
    nets[0] += list(extra)
    nets[0] += [None] * (slots - len(nets[0]))
    nets[1] += [None] * (slots - len(nets[1]))
    y = channel(names[1], channel(names[0], outer + 0.4, nets[0]), nets[1]) + 0.4 + 0.55
    top = y + height + 0.4
    bleed_row(size, rows[1], gate, x, y, "bottom", names[1], top)
    return top


# the fixed part's diode and its power-down clamp sit beside the lowest fixed row
# the clamp's drain is strapped on met1 to the diode, because its gate stub leaves no room for a second one
def fixed_diode(y, rail_y):
    height, length, _ = fingers("bleed_fixed_diode")
    diode = strip(diode_x, y, "p", height, length, ["vdd", "bleed_fixed"], ["bleed_fixed"], "top",
                  rail=("vdd", rail_y))
    gate_stub(diode, 0, "bleed_fixed", "b0")
    height, length, _ = fingers("bleed_fixed_off")
    clamp = strip(clamp_x, y, "p", height, length, ["bleed_fixed", "vdd"], ["bias_en"], "top",
                  rail=("vdd", rail_y))
    gate_stub(clamp, 0, "bias_en", "b0")
    box("met1", diode["columns"][1], y + 0.3, clamp["columns"][0], y + 0.6, "bleed_fixed")
    return max(diode["outer"], clamp["outer"])


# the fixed rows form a common centroid over both pairs, the trimmed rows over their own pair
y = RING + 0.34 + 1.2
y = bleed_pair(y, "bleed_fixed", (("ap", "an"), ("bp", "bn")), "bleed_fixed", ("b0", "b1"), 4,
               beside=fixed_diode, extra=["bias_en"])
y = bleed_pair(y, "bleed_fixed", (("bn", "bp"), ("an", "ap")), "bleed_fixed", ("b2", "b3"), 4)
y = bleed_pair(y, "bleed", (("ap", "an", "bp", "bn"), ("bn", "bp", "an", "ap")), "vbleed", ("b4", "b5"), 5)
tap_strip(*BLEED_WELL, y, "n", "vdd")
bleed_rails.append(y)
box("nwell", BLEED_WELL[0] - 0.3, bleed_rails[0] - 0.3, BLEED_WELL[1] + 0.3, y + 0.34 + 0.3)

# tails: one a row, each transconductor's pair about the middle, and the cm loop's nfets
c0 = channel("c0", y + 0.34 + 0.7, ["source_ap", "cm_tail", "cm_mirror", "vbleed", "sense_foot"])
rail = c0 + 0.3
tap_strip(RING + 0.34, WIDTH - RING - 0.34, rail, "p", "vss", reach=FULL)
row_y = rail + 0.34 + 0.4

height, length, nf = fingers("tail")
columns, gates = tail_row(nf)
tail_width = strip_width(length, len(gates))
tail_x = AXIS - tail_width / 2
tails = []


def tail(net, y, gate_side, channel_name, rail_y):
    named = [net if column == "drain" else column for column in columns]
    tails.append(strip(tail_x, y, "n", height, length, named, gates, gate_side, pins={net: channel_name},
                       rail=("vss", rail_y)))


# a tap between the facing gate bars as well, because a 16 um finger reaches past the 15 um of rule LU.2
# from its own rail; the bars are strapped over it on met2
def facing_tap(low):
    tap_y = low["outer"] + 0.5
    tap_strip(RING + 0.34, WIDTH - RING - 0.34, tap_y, "p", "vss", reach=FULL)
    return tap_y + 0.34 + 0.5 + 0.55


tail("source_ap", row_y, "top", "c0", rail)
y = facing_tap(tails[0])
middle_rail = y + height + 0.4
tail("source_bn", y, "bottom", "ct0", middle_rail)
tap_strip(RING + 0.34, WIDTH - RING - 0.34, middle_rail, "p", "vss", reach=FULL)
y = channel("ct1", channel("ct0", middle_rail + 0.34 + 0.4, ["source_bn"]), ["source_bp"]) + 0.3
tail("source_bp", y, "top", "ct1", middle_rail)
y = facing_tap(tails[2])
rail = y + height + 0.4
tail("source_an", y, "bottom", "c1a", rail)
tap_strip(RING + 0.34, WIDTH - RING - 0.34, rail, "p", "vss", reach=FULL)
for low, high in ((tails[0], tails[1]), (tails[2], tails[3])):
    for index in range(0, len(gates), 4):
        if gates[index] == "vbt":
            fx = low["fingers"][index]
            via1(fx, low["bar"], "vbt")
            via1(fx, high["bar"], "vbt")
            box("met2", fx - 0.13, low["bar"], fx + 0.13, high["bar"], "vbt")
gate_stub(tails[1], len(gates) // 2 - 1, "vbt", "c1a")
gate_stub(tails[3], len(gates) // 2 + 1, "vbt", "c1a")

height, length, _ = fingers("sense_off")
x = tail_x - 2.0 - strip_width(length, 1)
sense_off = strip(x, row_y, "n", height, length, ["sense_foot", "vss"], ["bias_en"], "top",
                  pins={"sense_foot": "c0"}, rail=("vss", row_y - 0.4))
gate_stub(sense_off, 0, "bias_en", "c1a")
height, length, _ = fingers("cm_pair")
x -= 1.0 + strip_width(length, 2)
assert x > RING + 1.0, "the tails leave no room for the cm pair"
pair = strip(x, row_y, "lvt", height, length, ["cm_mirror", "cm_tail", "vbleed"], ["trim", "vref"], "top",
             pins={"cm_mirror": "c0", "cm_tail": "c0", "vbleed": "c0"})
gate_stub(pair, 0, "trim", "c1a")
gate_stub(pair, 1, "vref", "c1a")
height, length, nf = fingers("cm_tail")
x = tail_x + tail_width + 2.0
assert x + strip_width(length, nf) < WIDTH - RING - 1.0, "the tails leave no room for the cm tail"
cm_tail = strip(x, row_y, "n", height, length, ["vss" if k % 2 == 0 else "cm_tail" for k in range(nf + 1)],
                ["vbt"] * nf, "top", pins={"cm_tail": "c0"}, rail=("vss", row_y - 0.4))
gate_stub(cm_tail, 0, "vbt", "c1a")

# the fixed bleed's reference and the trim mirror's sink: one tail finger each, at the two ends of a middle
# tail row, with a dummy on the outer side as the tails have at their source ends
height, length, _ = fingers("tail_unit")
unit_width = strip_width(length, 2)
for x, columns, gates, net in ((RING + 1.0, ["vss", "vss", "bleed_fixed"], ["vss", "vbt"], "bleed_fixed"),
                               (WIDTH - RING - 1.0 - unit_width, ["vbleed", "vss", "vss"], ["vbt", "vss"], "vbleed")):
    unit = strip(x, tails[2]["bottom"], "n", height, length, columns, gates, "top", pins={net: "c1a"},
                 rail=("vss", middle_rail))
    gate_stub(unit, gates.index("vbt"), "vbt", "c1a")

# middle row: load and degeneration resistors, input pairs in deep n-well, sense divider
# the tracks of the stubs from below lie under those of the stubs from above, which share their x
c1 = channel("c1a", rail + 0.34 + 0.4, ["vbt", "vref", "bias_en", "trim", "source_an", "bleed_fixed", "vbleed"])
c1 = channel("c1", c1, ["inp", "inn", "source_ap", "source_an", "source_bp", "source_bn"])
band = c1 + 2.0

DEVICES = {"ap": ("source_ap", "drain_ap", "inp"), "an": ("source_an", "drain_an", "inn"),
           "bp": ("source_bp", "drain_bp", "inp"), "bn": ("source_bn", "drain_bn", "inn")}
ROWS = (("ap", "an", "bp", "bn"), ("bn", "bp", "an", "ap"))
height, length, nf = fingers("input")
per_island = nf // 2
unit = [k % 2 for k in range(per_island + 1)]
island_width = {False: 2 * 0.68 + strip_width(length, per_island)}
island_width[True] = island_width[False] + COLUMN + length
block_width = sum(island_width[i in (0, 3)] for i in range(4)) + 3 * (1.5 + 0.6)
margin = 2.2
holes = []
y = band + margin
for row, names in enumerate(ROWS):
    gate_side = "bottom" if row == 0 else "top"
    if row == 1:
        nets = [DEVICES[name][k] for k in (0, 1) for name in ROWS[0]]
        y = channel("cm1", channel("cm0", y + 0.5, nets), nets) + 0.8
    x = AXIS - block_width / 2
    row_top = y
    for position, name in enumerate(names):
        source, drain, gate = DEVICES[name]
        columns = [(source, drain)[k] for k in unit]
        gates = [gate] * per_island
        if position >= 2:
            columns = columns[::-1]
        if position == 0:
            columns, gates = [source] + columns, [source] + gates
        if position == 3:
            columns, gates = columns + [source], gates + [source]
        result = island(x, y, columns, gates, source, gate_side, {source: "cm%d" % row, drain: "cm%d" % row},
                        "c1" if row == 0 else "c2")
        holes.append((x - 0.3, y - 0.3, result["right"] + 0.3, result["top"] + 0.3))
        x = result["right"] + 0.3 + 1.5 + 0.3
        row_top = max(row_top, result["top"])
    y = row_top + 0.3
dnw = (AXIS - block_width / 2 - margin, band, AXIS + block_width / 2 + margin, y + margin - 0.3)
box("dnwell", *dnw)
edges = sorted({dnw[1] - 0.5, dnw[3] + 0.5} | {hole[k] for hole in holes for k in (1, 3)})
for bottom, top in zip(edges, edges[1:]):
    cut = sorted((hole[0], hole[2]) for hole in holes if hole[1] <= bottom and hole[3] >= top)
    left = dnw[0] - 0.5
    for x0, x1 in cut + [(dnw[2] + 0.5, None)]:
        box("nwell", left, bottom, x0, top)
        left = x1
tap_ring(dnw[0] + 0.3, dnw[1] + 0.3, dnw[2] - 0.3, dnw[3] - 0.3, "n", "vdd")
stub("vdd", AXIS, dnw[3] - 0.3 - 0.17, dnw[3] - 0.3 - 0.17, "c2")

order = [0, 1] * SIZES["load"][2]
load_x = dnw[0] - 4.0 - array_width("load", len(order))
load = resistors(load_x, band, "load", order, ends="top")
resistor_ends(load, 0, "vdd", "preamp_p", "c2")
resistor_ends(load, 1, "vdd", "preamp_n", "c2")

order = [0, 1] * SIZES["degeneration"][2]
degeneration = resistors(load_x - 3.0 - array_width("degeneration", len(order)), band, "degeneration", order)
resistor_ends(degeneration, 0, "source_ap", "source_an", "c1")
resistor_ends(degeneration, 1, "source_bp", "source_bn", "c1")

order = [0, 1] * SIZES["sense"][2]
sense = resistors(dnw[2] + 4.0, band, "sense", order, ends="top")
resistor_ends(sense, 0, "preamp_p", "sense", "c2")
resistor_ends(sense, 1, "preamp_n", "sense", "c2")
sense_down = resistors(sense["right"] + 3.0, band, "sense_down", [0] * SIZES["sense_down"][2], ends="top")
resistor_ends(sense_down, 0, "sense", "sense_foot", "c2")
band_top = max(dnw[3] + 0.5, degeneration["top"], load["top"], sense["top"], sense_down["top"]) + 2.0

# quad row: cascodes and quad on the axis, the bleed clamp and the cm loop's pfets beside them,
# the sense capacitor in the corners
# the preamp outputs are kept short and apart, because their capacitance costs hold-mode sfdr
c2 = channel("c2", band_top, ["inp", "inn", "drain_ap", "drain_an", "drain_bp", "drain_bn", "sense_foot", "vdd",
                               "preamp_p", "vbleed", "preamp_n", "cm_mirror", "bias_en", "sense"])
rail = c2 + 0.3
tap_strip(RING + 0.34, WIDTH - RING - 0.34, rail, "p", "vss", reach=FULL)
row_y = rail + 0.34 + 0.4

# each device two fingers about its drain in its own diffusion
# one nsdm covers each half, because the gaps between the diffusions are narrower than the nsdm spacing
height, length, nf = fingers("quad")
quad_gap = 0.3
quad_width = 3 * strip_width(length, nf) + 2 * quad_gap
halves = (
    (AXIS - 0.4 - quad_width, (("drain_ap", "preamp_n", "vdd"), ("drain_bp", "preamp_n", "mute_b"),
                               ("drain_bp", "preamp_p", "mute"))),
    (AXIS + 0.4, (("drain_bn", "preamp_n", "mute"), ("drain_bn", "preamp_p", "mute_b"),
                  ("drain_an", "preamp_p", "vdd"))),
)
quads = []
for left, devices in halves:
    x = left
    for source, drain, gate in devices:
        columns = [source if k % 2 == 0 else drain for k in range(nf + 1)]
        quads.append(strip(x, row_y, "lvt", height, length, columns, [gate] * nf, "top",
                           pins={source: "c2", drain: "c2"}))
        gate_stub(quads[-1], 1 if x < AXIS else nf - 2, gate, "c3")
        x = quads[-1]["right"] + quad_gap
    box("nsdm", left - 0.125, row_y - 0.125, quads[-1]["right"] + 0.125, quads[-1]["top"] + 0.125)
side_offset = quads[-1]["right"] - AXIS + 1.2

# the cm loop's pfets in one n-well right of the quad, the bleed clamp in its own left of it
# their gate bars face the vss rail, so that the n-wells start clear of its tap
# the vbleed gate stub comes down next to the quad, so that its track in c2 runs between the preamp outputs
well_bottom = rail + 0.34 + 0.6
p_y = well_bottom + 0.3 + 0.55
height, length, nf = fingers("cm_mirror")
assert nf == 2, "each device is two fingers about its drain"
well_rail = p_y + height + 0.4
trio = strip(AXIS + side_offset, p_y, "p", height, length,
             ["vdd", "vbleed", "vdd", "cm_mirror", "vdd", "vbleed", "vdd"], ["vbleed"] * 2 + ["cm_mirror"] * 4,
             "bottom", pins={"cm_mirror": "c3", "vbleed": "c3"}, rail=("vdd", well_rail))
gate_stub(trio, 0, "vbleed", "c2")
gate_stub(trio, 2, "cm_mirror", "c3")
height, length, _ = fingers("bleed_off")
bleed_off = strip(AXIS - side_offset - strip_width(length, 1), p_y, "p", height, length, ["vbleed", "vdd"], ["bias_en"],
                  "bottom", pins={"vbleed": "c3"}, rail=("vdd", well_rail))
gate_stub(bleed_off, 0, "bias_en", "c2")
for x0, x1, tap_x in ((bleed_off["columns"][0] - 1.0, bleed_off["right"] + 0.5, bleed_off["columns"][0] - 0.7),
                      (trio["columns"][0] - 0.5, trio["right"] + 1.0, trio["columns"][0])):
    tap_strip(x0, x1, well_rail, "n", "vdd")
    box("nwell", x0 - 0.3, well_bottom, x1 + 0.3, well_rail + 0.34 + 0.3)
    stub("vdd", tap_x, well_rail + 0.17, well_rail + 0.17, "c3")

height, length, nf = fingers("sense_cap")
cap_width = strip_width(length, 1)
cap_y = rail + 0.34 + 0.4 + 0.55
assert nf == 2, "one finger in each corner"
for x in (RING + 1.5, WIDTH - RING - 1.5 - cap_width):
    top_rail = cap_y + height + 0.4
    half = strip(x, cap_y, "n", height, length, ["vss", "vss"], ["sense"], "bottom", rail=("vss", top_rail))
    tap_strip(x, x + cap_width, top_rail, "p", "vss", reach=(RING, x + cap_width) if x < AXIS else (x, FULL[1]))
    gate_stub(half, 0, "sense", "c2")
assert WIDTH - RING - 1.5 - cap_width - (trio["right"] + 1.3) >= 0.34, "the cm loop's n-well meets the sense capacitor"

c3 = channel("c3", max(quads[0]["outer"], well_rail + 0.34 + 0.3) + 0.5,
             ["vdd", "mute", "mute_b", "vbleed", "cm_mirror"])

# top row: transmission gates beside their dummies, clamp, hold capacitors over the corners
WELL = (34.0, WIDTH - 34.0)
c4 = channel("c4", c3, ["holdp", "holdn", "clamp_b", "preamp_p", "preamp_n"])
rail = c4 + 0.3
tap_strip(*WELL, rail, "p", "vss", reach=FULL)
row_y = rail + 0.34 + 0.4


width = switch_width("switch_n", "dummy_n")
switches_n = [switch("switch_n", "dummy_n", "p", "track", AXIS - 8.0 - width, row_y, "top", "c4"),
              switch("switch_n", "dummy_n", "n", "track", AXIS + 8.0, row_y, "top", "c4")]
height, length, _ = fingers("clamp_n")
clamp_n = strip(AXIS - strip_width(length, 1) / 2, row_y, "lvt", height, length, ["holdp", "holdn"], ["clamp"],
                "top", pins={"holdp": "c4", "holdn": "c4"})
gate_stub(clamp_n, 0, "clamp", "c5")
height, length, _ = fingers("inverter_n")
inverter_n = strip(AXIS + 4.0, row_y, "n", height, length, ["clamp_b", "vss"], ["clamp"], "top",
                   pins={"clamp_b": "c4"}, rail=("vss", rail))
gate_stub(inverter_n, 0, "clamp", "c5")
n_top = max(device["outer"] for device in switches_n + [clamp_n, inverter_n])

c5 = channel("c5", n_top + 0.4, ["track", "track_b", "clamp", "clamp_b", "wellp", "welln"])
row_y = c5 + 0.4 + 0.55
width = switch_width("switch_p", "dummy_p")
switches_p = [switch("switch_p", "dummy_p", "p", "track_b", AXIS - 9.0 - width, row_y, "bottom", "c6"),
              switch("switch_p", "dummy_p", "n", "track_b", AXIS + 9.0, row_y, "bottom", "c6")]
p_top = max(device["top"] for device in switches_p)
rail = p_top + 0.4
height, length, _ = fingers("clamp_p")
clamp_p = strip(AXIS - strip_width(length, 1) / 2, row_y, "p", height, length, ["holdp", "holdn"], ["clamp_b"],
                "bottom", pins={"holdp": "c6", "holdn": "c6"})
gate_stub(clamp_p, 0, "clamp_b", "c5")
height, length, _ = fingers("inverter_p")
inverter_p = strip(AXIS + 4.0, row_y, "p", height, length, ["clamp_b", "vdd"], ["clamp"], "bottom",
                   pins={"clamp_b": "c6"}, rail=("vdd", rail))
gate_stub(inverter_p, 0, "clamp", "c5")

# switch wells: an island each on wellp or welln, tapped on the outer side of the switch, beside the pfet
# that ties the well to the preamp output in track
# the tap stands 1.2 um off the switch to keep the well's wiring away from the hold node's columns
height, length, _ = fingers("well_track")
islands = []
for device, well, source in zip(switches_p, ("wellp", "welln"), ("preamp_p", "preamp_n")):
    left = device["right"] < AXIS
    switch_x = device["columns"][0] - COLUMN / 2
    tap_x = switch_x - 1.2 - 0.34 if left else device["right"] + 1.2
    x = tap_x - 0.6 - strip_width(length, 1) if left else tap_x + 0.34 + 0.6
    well_track = strip(x, row_y, "p", height, length, [source, well] if left else [well, source], ["track_b"],
                       "bottom", pins={source: "c6"})
    gate_stub(well_track, 0, "track_b", "c5")
    tap_column(tap_x, row_y, p_top, "n", well)
    drain_x = well_track["columns"][1 if left else 0]
    box("met1", min(drain_x, tap_x), row_y + 0.4, max(drain_x, tap_x + 0.34), row_y + 0.7, well)
    stub(well, tap_x + 0.17, row_y + 0.17, row_y + 0.17, "c5")
    well_x0, well_x1 = min(x, switch_x) - 0.3, max(well_track["right"], device["right"]) + 0.3
    box("nwell", well_x0, c5 + 0.1, well_x1, p_top + 0.3)
    islands.append((well_x0, well_x1))

# vdd well: clamp pfet, inverter pfet and the pfets that hold the switch wells at vdd
# the drain stub steps out beside the diffusion, because the gate stub takes the line under the finger
height, length, _ = fingers("well_hold")
hold_width = strip_width(length, 1)
for x, well in ((AXIS - 6.0 - hold_width, "wellp"), (AXIS + 6.0, "welln")):
    left = x < AXIS
    well_hold = strip(x, row_y, "p", height, length, [well, "vdd"] if left else ["vdd", well], ["track"], "bottom",
                      rail=("vdd", rail))
    gate_stub(well_hold, 0, "track", "c5")
    drain_x = well_hold["columns"][0 if left else 1]
    step_x = drain_x - 0.6 if left else drain_x + 0.6
    box("met1", min(drain_x, step_x), row_y + 0.34, max(drain_x, step_x), row_y + 0.66, well)
    stub(well, step_x, row_y + 0.5, row_y + 0.5, "c5")
vdd_well = (AXIS - 6.0 - hold_width, AXIS + 6.0 + hold_width)
assert vdd_well[0] - 0.3 - islands[0][1] >= 1.27 and islands[1][0] - vdd_well[1] - 0.3 >= 1.27, "nwell.2a"
tap_strip(*vdd_well, rail, "n", "vdd", reach=WELL)
box("nwell", vdd_well[0] - 0.3, c5 + 0.1, vdd_well[1] + 0.3, rail + 0.34 + 0.3)
c6 = channel("c6", rail + 0.34 + 0.4, ["preamp_p", "preamp_n", "clamp_b", "holdp", "holdn"])
height_total = c6 + 1.0

# hold capacitors: bottom plates to the guard ring, top plates to their spines
width, length = SIZES["hold"]
cap_y = height_total - RING - 1.5 - length
for x, net, spine in ((RING + 1.5, "holdp", 31.5), (WIDTH - RING - 1.5 - width, "holdn", WIDTH - 31.5)):
    left = x < AXIS
    capacitor(x, cap_y, "hold", net)
    middle = cap_y + length / 2
    box("met4", x + width - 0.4 if left else x + 0.4, middle - 0.5, spine, middle + 0.5, net)
    reach[net] = [middle]
    ring_x = RING + 0.17 if left else WIDTH - RING - 0.17
    plate_x = x - 0.2 if left else x + width + 0.2
    box("met3", min(ring_x - 0.26, plate_x), cap_y - 0.2, max(ring_x + 0.26, plate_x), cap_y + length + 0.2, "vss")
    for k in range(8):
        stack(ring_x, cap_y + 1.0 + k * 3.5, "vss", top="met3")

# supplies, spines and ports
VDD_SPINE = 34.5
for rail_y in [rail] + bleed_rails:
    stack(VDD_SPINE, rail_y + 0.17, "vdd")
    reach.setdefault("vdd", []).append(rail_y + 0.17)
spines.update({
    "source_ap": 52.0, "source_an": 52.7, "source_bp": 53.4, "source_bn": 54.1, "sense_foot": 55.5,
    "inp": 57.5, "inn": WIDTH - 57.5, "drain_ap": 96.0, "drain_an": 96.7, "drain_bp": 97.4, "drain_bn": 98.1,
    "preamp_p": 59.0, "preamp_n": WIDTH - 59.0, "bias_en": 50.0, "vbleed": 37.0, "cm_mirror": 36.0,
    "bleed_fixed": 38.0,
    "clamp_b": 80.5, "holdp": 31.5, "holdn": WIDTH - 31.5, "vdd": VDD_SPINE,
})
route()
tap_ring(RING, RING, WIDTH - RING, height_total - RING, "p", "vss")

label("vss", RING + 0.17, height_total / 2, "met1")
for net in ("vdd", "inp", "inn", "holdp", "holdn", "bias_en"):
    x = spines[net]
    ys = [y for layer, (x0, y0, x1, y1), owner in shapes if owner == net and layer == "met4" and x0 < x < x1
          for y in (y0, y1)]
    label(net, x, (min(ys) + max(ys)) / 2, "met4")
for net in ("track", "track_b", "clamp", "mute", "mute_b", "vbt", "vref", "trim", "sense"):
    x = min(stub_x for owner, stub_x, _, _, _ in stubs if owner == net)
    channel_name = next(name for owner, _, _, _, name in stubs if owner == net)
    label(net, x, track_y(channel_name, net), "met3")

out = ROOT / "build" / "gds"
out.mkdir(parents=True, exist_ok=True)
library.write_gds(out / "core.gds")
