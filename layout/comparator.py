#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator.py  comparator core layout, placed and wired by hand
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import (CUT, DIFF_CUT, ENDCAP, GATE_CUT, GATE_SPACE, HEAD_GAP, IMPLANT, LI_CUT_END, LI_LENGTH,
                   LICON_DIFF, LICON_SPACE, LVTN_GATE, M1_CUT, M1_CUT_END, MCON_SPACE, NPC_CUT, POLY_CUT, TAP_CUT,
                   VIA, VIA2_M3, VIA_PAD, VIA_SPACE, WELL_DIFF, WELL_NDIFF, WELL_PTAP, WELL_WIDTH,
                   Canvas,
                   LayoutError, cut_centres, snap)

ROOT = Path(__file__).resolve().parent.parent
TOP = "pecsar_comparator"
SCHEMATIC = ["cells/pecsar_comparator.spice", "cells/pecsar_preamp.spice", "cells/pecsar_trim.spice",
             "cells/pecsar_latch.spice", "cells/pecsar_rs.spice"]
PORTS = ["INP", "INN", "CLK", "SPD", "SHORT", "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "OUT", "OUTB", "VDD", "VSS"]

# ---------------------------------------------------------------------------
# Drawing sizes (um)
# ---------------------------------------------------------------------------
STUB        = CUT + 2 * M1_CUT
PAD         = (CUT + 2 * POLY_CUT[0], CUT + 2 * POLY_CUT[1])
OPEN        = 0.45    # node between series gates, wide enough for two heads shifted the same way
SHIFT       = 0.17    # head beside its gate, so that its stub clears the next column's stub
TRACK       = 0.26
PITCH       = 0.46
TRACK_END   = 0.20
TRUNK       = 0.34
CHANNEL_GAP = 0.90    # diffusion edge to the nearest track, past the heads
RAIL_GAP    = 0.35    # poly end or head to a tap bar
RAIL_TRACK  = 0.60    # tap bar edge to the nearest gate track of the pair
TAP_HEIGHT  = CUT + 2 * TAP_CUT
HEAD_REACH  = HEAD_GAP + CUT + POLY_CUT[1]
SWAP_X      = 0.50    # bridge ends of the nets that swap halves at the axis
IN_X        = 7.20    # input trunks beside the pair
VDD_X       = 8.30    # supply straps from the bottom rail to the well of the pair
EDGE        = 8.60
DIFF_SPACE  = 0.27    # difftap.3
TAIL_HEAD   = 1.00    # slow tail's head from the left end of its gate, at most
SHORT_GAP   = 0.23    # input short's contacts stand off for a centred head, as XMNP's do

# Devices drawn alike: mirror twins, and devices that share a diffusion
ALIKE = [("XMA", "XMB"), ("XMIN", "XMIP"), ("XMRB", "XMRA"), ("XMNP", "XMNN"), ("XMRN", "XMSN"),
         ("XMQN1", "XMQN2", "XMBN1", "XMBN2"), ("XMXP", "XMCP", "XMXN", "XMCN"), ("XMPP", "XMPN"),
         ("XMRP", "XMSP"), ("XMQP1", "XMQP2", "XMBP1", "XMBP2"), ("XMTN1", "XMTN2"), ("XMTP1", "XMTP2"),
         ("XMTD",), ("XMKN",), ("XMKP",), ("XMT1",), ("XMT2",), ("XMWN",), ("XMWP",), ("XMHN",), ("XMHP",)]

# Trim array: the fingers of both arrays, the source resets, and each switch with its twin
GROUPS = {"6": 16, "5": 8, "4": 4, "3": 2, "2": 1}
FINGERS = tuple([f"XF{side}{bit}_{k}" for side in "PN" for bit, count in GROUPS.items() for k in range(count)]
                + [f"XF{side}{bit}" for side in "PN" for bit in ("1A", "1B", "0A", "0B")])
RESETS = tuple(f"XR{side}{bit}" for side in "PN" for bit in list(GROUPS) + ["1A", "1B", "0A", "0B"])
ALIKE += [FINGERS, RESETS] + [(f"XSP{bit}", f"XSN{bit}") for bit in list(GROUPS) + ["1A", "1B", "0A", "0B"]]


def read_sizes(paths=SCHEMATIC):
    """W and L of every transistor in the cell's SPICE, checked against the devices drawn."""
    sizes = {}
    for name in paths:
        for line in (ROOT / name).read_text().splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sky130_fd_pr__"):
                values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
                try:
                    sizes[words[0]] = (float(values["w"]), float(values["l"]))
                except (KeyError, ValueError):
                    raise LayoutError(f"{name}: cannot read the size of {words[0]}")
    drawn = {name for group in ALIKE for name in group}
    if set(sizes) != drawn:
        raise LayoutError(f"the layout draws {', '.join(sorted(drawn - set(sizes))) or 'no'} device missing from "
                          f"the schematic and no {', '.join(sorted(set(sizes) - drawn)) or 'other'} device of it")
    for group in ALIKE:
        if len({sizes[name] for name in group}) > 1:
            raise LayoutError(f"{' '.join(group)} are drawn alike but differ in size")
    return sizes


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
def strip(canvas, x, y, w, l, nets, gates, gap=GATE_CUT, join=False):
    """One diffusion from (x, y), w high, its columns and gates left to right.

    nets has a net for each contacted column, or None for an open node between
    series gates. gates has (net, side, shift) for each gate: the head lies
    above the diffusion for side 1, below it for -1, shifted from the gate's
    centre. With join, neighbouring gates of one net share a poly bar and a
    head at their middle. Returns the column pins and the heads as (net, x, y),
    and the box.
    """
    pins, heads, lefts, at = [], [], [], x
    for index, net in enumerate(nets):
        if net is None:
            at += OPEN
        else:
            cx = snap(at + (DIFF_CUT if index == 0 else gap) + CUT / 2)
            canvas.contact_column(cx, y, y + w, STUB)
            pins.append((net, cx, snap(y + w / 2)))
            at = cx + CUT / 2 + (DIFF_CUT if index == len(nets) - 1 else gap)
        if index < len(gates):
            lefts.append(snap(at))
            at += l
    canvas.rect("diff", x, y, at, y + w)

    runs = []
    for gate, left in zip(gates, lefts):
        if join and runs and runs[-1][0] == gate:
            runs[-1][2] = left
        else:
            runs.append([gate, left, left])
    for (net, side, shift), first, last in runs:
        hx = snap((first + last + l) / 2 + shift)
        cy = snap(y + w + HEAD_GAP + CUT / 2 if side > 0 else y - HEAD_GAP - CUT / 2)
        for left in lefts:
            if first <= left <= last:
                canvas.rect("poly", left, y - ENDCAP if side > 0 else y + w + ENDCAP, left + l, cy)
        canvas.rect("poly", min(first, hx - PAD[0] / 2), cy - PAD[1] / 2,
                    max(last + l, hx + PAD[0] / 2), cy + PAD[1] / 2)
        head(canvas, hx, cy)
        heads.append((net, hx, cy))
    return pins, heads, (x, y, snap(at), y + w)


def head(canvas, x, y):
    """licon, li, mcon and met1 on a poly pad."""
    canvas.box("licon", x, y, CUT, CUT)
    canvas.box("li", x, y, CUT, LI_LENGTH)
    canvas.box("mcon", x, y, CUT, CUT)
    canvas.box("met1", x, y, STUB, CUT + 2 * M1_CUT_END)


def npc_bands(canvas, heads):
    """npc over every row of poly contacts, merged where npc.2 would part them."""
    rows = {}
    for _, x, y in heads:
        rows.setdefault(y, []).append(x)
    half = CUT / 2 + NPC_CUT
    for y, xs in rows.items():
        xs = sorted(set(xs))
        start = xs[0]
        for left, right in zip(xs, xs[1:] + [None]):
            if right is None or right - left > 2 * half + 0.30:
                canvas.rect("npc", start - half, y - half, left + half, y + half)
                start = right


def tap_bar(canvas, kind, x0, x1, y, metal=True):
    """A tap bar from x0 to x1 at y, in li alone where met1 stubs cross it."""
    y0, y1 = y - TAP_HEIGHT / 2, y + TAP_HEIGHT / 2
    canvas.rect("tap", x0, y0, x1, y1)
    canvas.rect("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    canvas.rect("li", x0, y0, x1, y1)
    for cx in cut_centres(x0 + TAP_CUT, x1 - TAP_CUT, CUT, LICON_SPACE):
        canvas.box("licon", cx, y, CUT, CUT)
    if metal:
        canvas.rect("met1", x0, y0, x1, y1)
        for cx in cut_centres(x0 + TAP_CUT, x1 - TAP_CUT, CUT, MCON_SPACE):
            canvas.box("mcon", cx, y, CUT, CUT)


# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------
def stub(canvas, x, y0, y1):
    canvas.rect("met1", x - STUB / 2, y0, x + STUB / 2, y1)


def tracks(canvas, pins, level, ends=None):
    """A met2 track for each net in level, fed by a met1 stub and a via from each of its pins."""
    ends = ends or {}
    for net, y in level.items():
        xs = [x for name, x, _ in pins if name == net]
        if xs:
            xs += ends.get(net, [])
            canvas.rect("met2", min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)
    vias = {}
    for net, x, y in pins:
        if net in level:
            stub(canvas, x, y, level[net])
            # pins of one net that face each other across a channel share a via
            if all(abs(x - other) >= VIA + VIA_SPACE for other in vias.get(net, [])):
                canvas.via1(x, level[net])
                vias.setdefault(net, []).append(x)


def to_rail(canvas, pins, net, y):
    for name, x, y0 in pins:
        if name == net:
            stub(canvas, x, y0, y)


def trunk(canvas, x, levels, top=None):
    """A met3 trunk at x with a via2 at each level, reaching up to top if that is higher."""
    for y in levels:
        canvas.via2(x, y)
    high = max(list(levels) + ([top] if top is not None else []))
    canvas.rect("met3", x - TRUNK / 2, min(levels) - VIA2_M3 / 2, x + TRUNK / 2, high + VIA2_M3 / 2)


def crossover(canvas, upper, lower):
    """Swaps two nets between two rows at the axis.

    The net on the upper row at the right goes to the lower row at the left
    by a met3 bridge, and the other net jogs in met2 under it.
    """
    canvas.via2(SWAP_X, upper)
    canvas.via2(-SWAP_X, lower)
    canvas.rect("met3", -SWAP_X - TRUNK / 2, lower - VIA2_M3 / 2, SWAP_X + TRUNK / 2, upper + VIA2_M3 / 2)
    canvas.rect("met2", -SWAP_X, upper - TRACK / 2, TRACK / 2, upper + TRACK / 2)
    canvas.rect("met2", -TRACK / 2, lower - TRACK / 2, TRACK / 2, upper + TRACK / 2)
    canvas.rect("met2", -TRACK / 2, lower - TRACK / 2, SWAP_X, lower + TRACK / 2)


def channel(top, order):
    """Track heights from top down, one row of tracks for each group of nets."""
    return {net: snap(top - row * PITCH) for row, nets in enumerate(order) for net in nets}


def symmetric(pins, nets, *more):
    """Track ends that take each of nets as far left as right, and past every x in more."""
    ends = {}
    for net in nets:
        reach = max([abs(x) for name, x, _ in pins if name == net] + [abs(x) for x in more])
        ends[net] = [-reach, reach]
    return ends


# ---------------------------------------------------------------------------
# Trim array
# ---------------------------------------------------------------------------
# The OUTN array is drawn in the right half under its own net names and
# mirrored into the left half, where mirror() gives the OUTP array's nets.
# Switch gates are drawn as G6 to G0: the OUTP array takes the code on them,
# and tie() holds the OUTN array at 1000000.
X_TRIM      = 0.20    # inner edge of every trim row
COLUMN_GAP  = 0.45    # diffusion edge to the nearest track, on a side without heads
ROW_GAP     = 0.30    # between finger rows on shared gate lines
SINGLE_GAP  = 0.40
VSS_X       = 4.60    # VSS trunks from the VSS rail up to the tied switch gates and the resets
S4_X        = 5.25
S3_X        = 5.90
DRAIN_X     = 1.30    # the fingers' drains climb to the crossover, where the array meets the lanes
RESET_X     = 3.95    # CLKB trunks from the service channel up to the resets, beside VSS rather than a lane
TRIM_END    = -7.60   # TRIM tracks reach out to their labels

# Source resets, each a diffusion of nfets on a source's existing met1 stub.
# Bits 6 to 3 sit in a pocket of the low channel on their switches' outer
# source columns, the other bits in the single channel on their single
# fingers' source columns. Each diffusion is listed by its columns, placed
# from the first source in it.
RESET_LOW    = [["VSS", "SN6"], ["SN5", "VSS", "SN4"], ["SN3", "VSS"]]
RESET_SINGLE = [["SN2", "VSS"], ["VSS", "SN1A"], ["SN0A", "VSS"], ["VSS", "SN1B"], ["VSS", "SN0B"]]


def mirror(net):
    if net.startswith("SN"):
        return "SP" + net[2:]
    if net.startswith("G"):
        return "TRIM" + net[1]
    return {"PREN": "PREP", "PREP": "PREN", "INP": "INN", "INN": "INP"}.get(net, net)


def tie(net):
    if net.startswith("G"):
        return "VDD" if net == "G6" else "VSS"
    return net


def resets(canvas, size, sources, strips, y, y_tap, y_bar, x_head):
    """Source resets on one row of diffusions from y, each strip placed from
    the x in sources of its first source. A source column contacts the met1
    stub already there, a VSS column reaches the p-tap bar edge at y_tap in
    li, and the gates rise to a poly bar at y_bar with one head at x_head.
    Returns the diffusion boxes."""
    w, l = size["XRN6"]
    pitch = CUT + 2 * GATE_CUT + l
    boxes, lefts = [], []
    for nets in strips:
        first = next(index for index, net in enumerate(nets) if net != "VSS")
        xs = [snap(sources[nets[first]] + (index - first) * pitch) for index in range(len(nets))]
        for net, x in zip(nets, xs):
            if net != "VSS":
                canvas.contact_column(x, y, y + w, STUB)
                continue
            licons = cut_centres(y + DIFF_CUT, y + w - DIFF_CUT, CUT, LICON_SPACE)
            for cy in licons:
                canvas.box("licon", x, cy, CUT, CUT)
            ends = [licons[0] - CUT / 2 - LI_CUT_END, licons[-1] + CUT / 2 + LI_CUT_END, y_tap]
            canvas.rect("li", x - CUT / 2, min(ends), x + CUT / 2, max(ends))
        lefts += [snap(x + CUT / 2 + GATE_CUT) for x in xs[:-1]]
        boxes.append((snap(xs[0] - CUT / 2 - DIFF_CUT), y, snap(xs[-1] + CUT / 2 + DIFF_CUT), y + w))
        canvas.rect("diff", *boxes[-1])
    for left in lefts:
        canvas.rect("poly", left, y - ENDCAP, left + l, y_bar)
    canvas.rect("poly", min(lefts + [x_head - PAD[0] / 2]), y_bar - PAD[1] / 2,
                max([left + l for left in lefts] + [x_head + PAD[0] / 2]), y_bar + PAD[1] / 2)
    head(canvas, x_head, y_bar)
    npc_bands(canvas, [("CLKB", x_head, y_bar)])
    return boxes


def clkb_drop(canvas, x_head, y_head, y_via):
    """CLKB from the met3 trunk at RESET_X down to a reset head at x_head, by
    a met1 strap from y_head to the vias at y_via."""
    stub(canvas, x_head, y_head, y_via)
    canvas.via1(x_head, y_via)
    canvas.via2(RESET_X, y_via)
    canvas.rect("met2", min(x_head, RESET_X), y_via - VIA_PAD[0] / 2, max(x_head, RESET_X), y_via + VIA_PAD[0] / 2)


def vss_drop(canvas, y_via, y_tap):
    """VSS from the met3 trunk at VSS_X down to a p-tap bar at y_tap, in li below the vias at y_via."""
    pad = CUT + 2 * LI_CUT_END
    canvas.via2(VSS_X, y_via)
    canvas.via1(VSS_X, y_via)
    canvas.box("mcon", VSS_X, y_via, CUT, CUT)
    canvas.box("li", VSS_X, y_via, pad, pad)
    # as wide as the pad, which would otherwise leave a notch under li.3 when it nears the bar
    canvas.rect("li", VSS_X - pad / 2, min(y_via, y_tap), VSS_X + pad / 2, max(y_via, y_tap))


def trim_half(size, y_vdd):
    """The OUTN array above a VDD bar at y_vdd, with its source resets: its
    canvas, its pins and track levels for each channel, the height of the VDD
    bar on top, and the resets' two p-type pockets: the low one as (x0, y0,
    y1), reaching from x0 out past the cell's edge, and the single one as
    (x0, x1, y0, y1), across the cell but for a bridge of well from x0 to x1
    in each half."""
    half = Canvas()
    pins = {name: [] for name in ("gate", "low", "high", "single", "top")}
    # drain of the OUTN array's fingers, and of its two far fingers
    out, far = "PREN", "PREP"

    # switches of bits 6 to 3 in one row, W 1.1 fingers
    unit, l_switch = size["XSN3"]
    for bit, count in (("6", 8), ("5", 4), ("4", 2)):
        if abs(size[f"XSN{bit}"][0] - count * unit) > 1e-6 or size[f"XSN{bit}"][1] != l_switch:
            raise LayoutError(f"XSN{bit} is not {count} fingers of XSN3")
    gate_top = snap(y_vdd + TAP_HEIGHT / 2 + COLUMN_GAP + 3 * PITCH)
    gate_levels = channel(gate_top, [["G6", "VSS"], ["G5"], ["G4"], ["G3"]])
    y_switch = snap(gate_top + CHANNEL_GAP)
    nets = ["TAIL", "SN6"] * 4 + ["TAIL", "SN5"] * 2 + ["TAIL", "SN4", "TAIL", "SN3"]
    gates = [("G6", -1, 0)] * 8 + [("G5", -1, 0)] * 4 + [("G4", -1, 0)] * 2 + [("G3", -1, 0)]
    columns, heads, box = strip(half, X_TRIM, y_switch, unit, l_switch, nets, gates, join=True)
    switch_columns = columns
    pins["gate"] += heads
    pins["low"] += columns
    half.implant("psdm", [box], left=0.0)
    npc_bands(half, heads)

    # Fingers of bits 6 to 3: five rows crossed by six gate lines. Each
    # source column joins its rows by a met1 strap, down to the channel below
    # for bits 6 and 5 and up from the top row for bits 4 and 3.
    w, l = size["XFN6_0"]
    low_top = snap(y_switch + unit + COLUMN_GAP + 5 * PITCH)
    low_levels = channel(low_top, [["PREN", "PREP"], ["SN6"], ["SN5"], ["SN3"], ["SN4"], ["TAIL"]])
    y_rows = [snap(low_top + COLUMN_GAP + row * (w + ROW_GAP)) for row in range(5)]
    rows = [[out, "SN6", out, "SN6", out, "SN5", out]] * 4 + [[out, "SN4", out, "SN4", out, "SN3", out]]
    pitch = CUT + 2 * GATE_CUT + l
    xs = [snap(X_TRIM + DIFF_CUT + CUT / 2 + column * pitch) for column in range(7)]
    end = snap(xs[-1] + CUT / 2 + DIFF_CUT)
    for y in y_rows:
        half.rect("diff", X_TRIM, y, end, y + w)
        for x in xs:
            half.contact_column(x, y, y + w, STUB)
    for index, x in enumerate(xs):
        column = [row[index] for row in rows]
        lowest = column.index(column[-1])
        if lowest > 0:
            pins["high"].append((column[-1], x, snap(y_rows[-1] + w / 2)))
        pins["low"].append((column[0], x, snap(y_rows[0] + w / 2)))
        for first, last in ((0, lowest - 1), (lowest, 4)):
            if last > first:
                stub(half, x, y_rows[first] + w / 2, y_rows[last] + w / 2)
    finger_top = y_rows[-1] + w
    cy = snap(finger_top + HEAD_GAP + CUT / 2)
    lefts = [snap(x + CUT / 2 + GATE_CUT) for x in xs[:-1]]
    for left in lefts:
        half.rect("poly", left, y_rows[0] - ENDCAP, left + l, cy)
    hx = snap(lefts[-1] + l / 2)
    half.rect("poly", lefts[0], finger_top + ENDCAP, lefts[-1] + l, cy)
    half.rect("poly", hx - PAD[0] / 2, cy - PAD[1] / 2, hx + PAD[0] / 2, cy + PAD[1] / 2)
    head(half, hx, cy)
    pins["high"].append(("INP", hx, cy))
    npc_bands(half, [("INP", hx, cy)])
    block = (X_TRIM, y_rows[0], end, finger_top)
    half.implant("psdm", [block], left=0.0)
    half.rect("lvtn", 0.0, block[1] - LVTN_GATE, block[2] + LVTN_GATE, block[3] + LVTN_GATE)

    # Single fingers of bits 2 to 0 with their switches below them. Each
    # switch's source column stands under its finger's, so the two meet on
    # one short track.
    high_top = snap(finger_top + CHANNEL_GAP + 5 * PITCH)
    high_levels = channel(high_top, [["G0"], ["G1"], ["G2", "VSS"], ["INP"], ["SN3"], ["SN4"]])
    y_small = snap(high_top + CHANNEL_GAP)
    if size["XSN0A"] != size["XSN1A"]:
        raise LayoutError("XSN1A and XSN0A share a diffusion but differ in size")
    w_small = max(size[name][0] for name in ("XSN2", "XSN1A", "XSN0A", "XSN1B", "XSN0B"))
    single_bottom = snap(y_small + w_small + COLUMN_GAP + 3 * PITCH + COLUMN_GAP)
    singles, x = [], X_TRIM
    for nets, gate in ((["SN2", out, "SN1A"], "INP"), (["SN0A", out], "INP"), (["SN1B", far, "SN0B"], "INN")):
        singles.append(strip(half, x, single_bottom, w, l, nets, [(gate, 1, 0)] * (len(nets) - 1)))
        x = singles[-1][2][2] + SINGLE_GAP
    source = {net: x for part in singles for net, x, _ in part[0]}
    small = []
    for name, nets, gates, at in (("XSN2", ["SN2", "TAIL"], [("G2", -1, 0)], 0),
                                  ("XSN1A", ["SN1A", "TAIL", "SN0A"], [("G1", -1, -SHIFT), ("G0", -1, SHIFT)], 0),
                                  ("XSN1B", ["SN1B", "TAIL"], [("G1", -1, 0)], 0),
                                  ("XSN0B", ["TAIL", "SN0B"], [("G0", -1, 0)], 1)):
        w_switch, l_switch = size[name]
        x = snap(source[nets[at]] - DIFF_CUT - CUT / 2 - at * (CUT + 2 * GATE_CUT + l_switch))
        small.append(strip(half, x, y_small, w_switch, l_switch, nets, gates))
    for part in singles:
        pins["single"] += part[0]
        pins["top"] += part[1]
    for part in small:
        pins["single"] += part[0]
        pins["high"] += part[1]
    npc_bands(half, [pin for part in singles + small for pin in part[1]])
    half.implant("psdm", [part[2] for part in small], left=0.0)
    half.implant("psdm", [part[2] for part in singles], left=0.0)
    boxes = [part[2] for part in singles]
    half.rect("lvtn", 0.0, single_bottom - LVTN_GATE, max(b[2] for b in boxes) + LVTN_GATE,
              single_bottom + w + LVTN_GATE)
    single_levels = channel(snap(single_bottom - COLUMN_GAP),
                            [["PREN"], ["PREP"], ["SN2", "SN1A", "SN0A", "SN1B", "SN0B"], ["TAIL"]])
    gate_levels_top = channel(snap(single_bottom + w + CHANNEL_GAP + PITCH), [["INP"], ["INN"]])
    y_top_vdd = snap(gate_levels_top["INP"] + RAIL_GAP + TAP_HEIGHT / 2)

    # Resets of bits 6 to 3 in a pocket of the low channel, out of the well
    # between the switches and the fingers. Each drain lands on the outer
    # switch column of its source, under the tracks. The gates rise to a poly
    # bar with a tap bar above it. CLKB and VSS come down between SN6 and SN5,
    # where met2 is free below SN5's track.
    w_reset = size["XRN6"][0]
    low_y0, low_y1 = snap(y_switch + unit + WELL_DIFF), snap(y_rows[0] - WELL_DIFF)
    y_reset = snap(low_y0 + WELL_NDIFF)
    y_bar = snap(y_reset + w_reset + HEAD_GAP + CUT / 2)
    y_tap = snap(y_bar + PAD[1] / 2 + RAIL_GAP + TAP_HEIGHT / 2)
    if y_tap + TAP_HEIGHT / 2 + WELL_PTAP > low_y1:
        raise LayoutError("the low channel has no room for the resets of bits 6 to 3")
    outer = {}
    for net, x, _ in switch_columns:
        outer[net] = max(x, outer.get(net, x))
    x_head = snap((outer["SN6"] + min(x for net, x, _ in switch_columns if net == "SN5")) / 2)
    boxes = resets(half, size, outer, RESET_LOW, y_reset, y_tap - TAP_HEIGHT / 2, y_bar, x_head)
    half.implant("nsdm", boxes)
    tap_bar(half, "p", boxes[0][0], boxes[-1][2], y_tap, metal=False)
    clkb_drop(half, x_head, y_bar, y_bar)
    vss_drop(half, y_bar, y_tap - TAP_HEIGHT / 2)
    low_pocket = (snap(boxes[0][0] - WELL_NDIFF), low_y0, low_y1)

    # Resets of bits 2 to 0 in the single channel, out of the well, over a tap
    # bar at its foot. Each drain lands on its single finger's source column.
    # The gates rise to a poly bar a poly space below the fingers' gates, which
    # takes CLKB from above, between SN0A's finger and its drain. A bridge of
    # well in the widest gap between the resets joins the fingers' well to the
    # top VDD bar, which keeps the small switches in reach of an n-tap (LU.3).
    single_sources = {net: x for part in singles for net, x, _ in part[0]}
    switch_top = max(part[2][3] for part in small)
    single_y0, single_y1 = snap(switch_top + WELL_DIFF), snap(single_bottom - WELL_DIFF)
    y_tap = snap(single_y0 + WELL_PTAP + TAP_HEIGHT / 2)
    y_reset = snap(y_tap + TAP_HEIGHT / 2 + DIFF_SPACE)
    y_bar = snap(single_bottom - ENDCAP - GATE_SPACE - PAD[1] / 2)
    if y_bar - CUT / 2 - LICON_DIFF < y_reset + w_reset:
        raise LayoutError("the single channel has no room for the resets of bits 2 to 0")
    x_head = snap((single_sources["SN0A"] + max(x for _, x, _ in singles[1][0])) / 2)
    boxes = resets(half, size, single_sources, RESET_SINGLE, y_reset, y_tap - TAP_HEIGHT / 2, y_bar, x_head)
    half.implant("nsdm", boxes, left=0.0)
    gap = max(zip(boxes, boxes[1:]), key=lambda pair: pair[1][0] - pair[0][2])
    bridge = (snap(gap[0][2] + WELL_NDIFF), snap(gap[1][0] - WELL_NDIFF))
    if bridge[1] - bridge[0] < WELL_WIDTH:
        raise LayoutError("the single channel has no room for a bridge of well between the resets")
    tap_bar(half, "p", 0.0, bridge[0] - WELL_PTAP, y_tap, metal=False)
    tap_bar(half, "p", bridge[1] + WELL_PTAP, boxes[-1][2], y_tap, metal=False)
    half.rect("li", bridge[0] - WELL_PTAP, y_tap - TAP_HEIGHT / 2, bridge[1] + WELL_PTAP, y_tap + TAP_HEIGHT / 2)
    # the tap's psdm reaches down into the switches', which would otherwise stand closer than psd.1 allows
    half.rect("psdm", 0.0, switch_top + IMPLANT, boxes[-1][2] + IMPLANT, y_tap)
    clkb_drop(half, x_head, y_bar, snap(single_levels["PREN"] + PITCH))
    vss_drop(half, single_levels["SN2"], y_tap + TAP_HEIGHT / 2)
    single_pocket = (bridge[0], bridge[1], single_y0, single_y1)

    levels = {"gate": gate_levels, "low": low_levels, "high": high_levels, "single": single_levels,
              "top": gate_levels_top}
    return half, pins, levels, y_top_vdd, (low_pocket, single_pocket)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# From the bottom: VDD rail, main P row, main channel, main N row, VSS rail,
# service N row, service channel, service P row, the pair's VDD rail, the
# input pair, the trim array and its source resets. The input short and its
# inverter stand at the left end of the service rows. The main rows and their
# wiring are drawn for the right half and mirrored, the left half carrying
# PREP where the right half carries PREN. LATP, LATN, OUT and OUTB run on a
# track of their own in one half and of their partner in the other, and swap
# at the axis. PREP and PREN run in met3 at x = -2.56 and 2.56, over a lane
# that is kept the same on both sides, up to the trim array's crossover.
LANE        = 2.56
CLKB_X      = 1.85
CLK_X       = 3.30
SHORT_X     = -6.50
INVERTER_X  = -7.80


def build(size):
    canvas = Canvas()

    # ---------------------------------------------------------------------------
    # Main rows, right half
    # ---------------------------------------------------------------------------
    half = Canvas()
    y_vdd = 0.0
    p_wide = max(size[name][0] for name in ("XMXP", "XMPP", "XMRP", "XMQP1"))
    p_top = snap(y_vdd + TAP_HEIGHT / 2 + RAIL_GAP + ENDCAP + p_wide)
    main_order = [["PREN", "PREP"], ["CLKB"], ["XP"], ["LATP"], ["LATN"], ["R"], ["OUT"], ["OUTB"], ["CLK"]]
    main_top = snap(p_top + CHANNEL_GAP + (len(main_order) - 1) * PITCH)
    main = channel(main_top, main_order)
    n_bottom = snap(main_top + CHANNEL_GAP)

    def p_row(x, name, nets, gates, gap=GATE_CUT):
        w, l = size[name]
        return strip(half, x, p_top - w, w, l, nets, gates, gap)

    def n_row(x, name, nets, gates, gap=GATE_CUT):
        w, l = size[name]
        return strip(half, x, n_bottom, w, l, nets, gates, gap)

    # injection pair on the axis, XMIN in two fingers beside a dummy
    w, l = size["XMIN"]
    injection = strip(half, -DIFF_CUT - CUT / 2, n_bottom, w / 2, l, ["VSS", "XP", "VSS", "VSS"],
                      [("PREN", -1, 0), ("PREN", -1, 0), ("VSS", 1, 0)])

    # The two CLK heads of XMXP and XMCP meet over their VDD column. XMNP has
    # pins on both sides of its gate, so its contacts stand off for a centred head.
    p_parts = [p_row(0.20, "XMXP", ["XP", "VDD", "LATP"], [("CLK", 1, 0.215), ("CLK", 1, -0.215)]),
               p_row(1.75, "XMPP", ["LATP", "VDD"], [("LATN", 1, SHIFT)]),
               p_row(3.02, "XMRP", ["VDD", "R"], [("LATP", 1, -SHIFT)]),
               p_row(4.14, "XMQP1", ["VDD", None, "OUT"], [("R", 1, -SHIFT), ("OUTB", 1, -SHIFT)])]
    n_parts = [injection,
               n_row(2.885, "XMRB", ["VSS", "PREN"], [("CLKB", -1, -SHIFT)]),
               n_row(4.005, "XMNP", ["XP", "LATP"], [("LATN", -1, 0)], gap=0.15),
               n_row(5.465, "XMRN", ["VSS", "R"], [("LATP", -1, -SHIFT)]),
               n_row(6.585, "XMQN1", ["VSS", "OUT", "VSS"], [("R", -1, -SHIFT), ("OUTB", -1, SHIFT)])]
    pins = [pin for part in p_parts + n_parts for pin in part[0] + part[1]]
    n_high = max(part[2][3] for part in n_parts)
    y_vss = snap(n_high + HEAD_REACH + RAIL_GAP + TAP_HEIGHT / 2)

    tracks(half, [pin for pin in pins if pin[0] not in ("VDD", "VSS")], main,
           {"PREN": [LANE], "CLKB": [CLKB_X], "CLK": [CLK_X],
            "LATP": [SWAP_X], "LATN": [SWAP_X], "OUT": [SWAP_X], "OUTB": [SWAP_X]})
    half.via2(LANE, main["PREN"])
    half.via2(CLKB_X, main["CLKB"])
    half.via2(CLK_X, main["CLK"])
    to_rail(half, pins, "VDD", y_vdd)
    to_rail(half, pins, "VSS", y_vss)
    npc_bands(half, [pin for part in p_parts + n_parts for pin in part[1]])
    # implants run to the axis, so that the two halves join (nsd.2, psd.2)
    half.implant("psdm", [part[2] for part in p_parts], left=0.0)
    half.implant("nsdm", [part[2] for part in n_parts], left=0.0)
    canvas.place(half)
    canvas.place(half, mirror_x=True)
    crossover(canvas, main["LATP"], main["LATN"])
    crossover(canvas, main["OUT"], main["OUTB"])
    out_x = max(x for net, x, _ in pins if net == "OUT")

    # ---------------------------------------------------------------------------
    # Service rows: clock inverter, TAILB NAND, tail and tail reset
    # ---------------------------------------------------------------------------
    sn_wide = max(size[name][0] for name in ("XMTN2", "XMTD", "XMKN", "XMWN", "XMHN"))
    sn_top = snap(y_vss + TAP_HEIGHT / 2 + RAIL_GAP + ENDCAP + sn_wide)
    service_order = [["SPD"], ["TAILB"], ["TAIL"], ["CLKB"], ["CLK"], ["SHORTB"], ["INP"], ["INN"], ["SHORT"]]
    service_top = snap(sn_top + CHANNEL_GAP + (len(service_order) - 1) * PITCH)
    service = channel(service_top, service_order)
    sp_bottom = snap(service_top + CHANNEL_GAP)

    def sn_row(x, name, nets, gates, gap=GATE_CUT):
        w, l = size[name]
        return strip(canvas, x, sn_top - w, w, l, nets, gates, gap)

    def sp_row(x, name, nets, gates, gap=GATE_CUT):
        w, l = size[name]
        return strip(canvas, x, sp_bottom, w, l, nets, gates, gap)

    sn_parts = [sn_row(-4.95, "XMTN2", ["VSS", None, "TAILB"], [("SPD", 1, -SHIFT), ("CLK", 1, -SHIFT)]),
                sn_row(0.20, "XMTD", ["TAIL", "VSS"], [("CLKB", 1, SHIFT)]),
                sn_row(6.17, "XMKN", ["CLKB", "VSS"], [("CLK", 1, SHIFT)]),
                sn_row(SHORT_X, "XMWN", ["INN", "INP"], [("SHORT", 1, 0)], gap=SHORT_GAP),
                sn_row(INVERTER_X, "XMHN", ["SHORTB", "VSS"], [("SHORT", 1, SHIFT)])]
    # The slow tail XMT1 stands last in its row, with its head near the left
    # end of its gate, so that a longer gate only runs on to the right past the
    # edge, where the well, the implant and the upper VDD bar follow it.
    sp_parts = [sp_row(-4.35, "XMTP1", ["VDD", "TAILB", "VDD"], [("CLK", -1, -SHIFT), ("SPD", -1, SHIFT)]),
                sp_row(-1.285, "XMT2", ["VDD", "TAIL"], [("TAILB", -1, 0)]),
                sp_row(3.20, "XMKP", ["CLKB", "VDD"], [("CLK", -1, SHIFT)])]
    l_tail = size["XMT1"][1]
    sp_parts.append(sp_row(snap(sp_parts[-1][2][2] + DIFF_SPACE), "XMT1", ["TAIL", "VDD"],
                           [("CLKB", -1, snap(min(0.0, TAIL_HEAD - l_tail / 2)))]))
    sp_parts += [sp_row(SHORT_X, "XMWP", ["INN", "INP"], [("SHORTB", -1, 0)], gap=SHORT_GAP - 0.08),
                 sp_row(INVERTER_X, "XMHP", ["SHORTB", "VDD"], [("SHORT", -1, SHIFT)])]
    right = max(EDGE, sp_parts[-3][2][2] + WELL_DIFF)
    service_pins = [pin for part in sn_parts + sp_parts for pin in part[0] + part[1]]
    npc_bands(canvas, [pin for part in sn_parts + sp_parts for pin in part[1]])
    canvas.implant("nsdm", [part[2] for part in sn_parts])
    canvas.implant("psdm", [part[2] for part in sp_parts])
    sp_wide = max(size[name][0] for name in ("XMTP1", "XMT2", "XMKP", "XMT1", "XMWP", "XMHP"))
    y_upper_vdd = snap(sp_bottom + sp_wide + ENDCAP + RAIL_GAP + TAP_HEIGHT / 2)

    # every track that crosses one PREP or PREN lane crosses the other too
    ends = symmetric(service_pins, ("TAILB", "TAIL", "CLKB", "CLK"), CLK_X, LANE)
    ends |= symmetric(service_pins, ("INP", "INN"), IN_X)
    tracks(canvas, [pin for pin in service_pins if pin[0] not in ("VDD", "VSS")], service, ends)
    to_rail(canvas, service_pins, "VSS", y_vss)
    to_rail(canvas, service_pins, "VDD", y_upper_vdd)

    # ---------------------------------------------------------------------------
    # Input pair: ABBA over BAAB in two-finger units, a dummy at each end
    # ---------------------------------------------------------------------------
    w, l = size["XMA"]
    w /= 8
    gate_base = snap(y_upper_vdd + TAP_HEIGHT / 2 + RAIL_TRACK)
    low_gates = {"INP": snap(gate_base + PITCH), "INN": gate_base}
    y_r2 = snap(low_gates["INP"] + CHANNEL_GAP)
    pair_top = snap(y_r2 + w + CHANNEL_GAP + 4 * PITCH)
    pair_levels = [channel(pair_top, [["PREP"], ["PREN"], ["TAIL"]]),
                   channel(pair_top, [[], [], ["TAIL"], ["PREP"], ["PREN"]])]
    y_r1 = snap(pair_top + CHANNEL_GAP)
    high_gates = {"INN": snap(y_r1 + w + CHANNEL_GAP), "INP": snap(y_r1 + w + CHANNEL_GAP + PITCH)}

    row_nets = [["TAIL", "TAIL", "PREP", "TAIL", "PREN", "TAIL", "PREN", "TAIL", "PREP", "TAIL", "TAIL"],
                ["TAIL", "TAIL", "PREN", "TAIL", "PREP", "TAIL", "PREP", "TAIL", "PREN", "TAIL", "TAIL"]]
    row_gates = [["TAIL", "INN", "INN", "INP", "INP", "INP", "INP", "INN", "INN", "TAIL"],
                 ["TAIL", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "TAIL"]]
    length = 2 * (DIFF_CUT + CUT + GATE_CUT) + 10 * l + 9 * (CUT + 2 * GATE_CUT)
    x0 = snap(-length / 2)
    boxes, heads = [], []
    for y, nets, gates, outer in ((y_r1, row_nets[0], row_gates[0], 1), (y_r2, row_nets[1], row_gates[1], -1)):
        columns, row_heads, box = strip(canvas, x0, y, w, l, nets,
                                        [(net, -outer if net == "TAIL" else outer, 0) for net in gates])
        boxes.append(box)
        heads += row_heads
        inner = columns + [head for head in row_heads if head[0] == "TAIL"]
        tracks(canvas, inner, pair_levels[0 if outer > 0 else 1], {"PREN": [-LANE, LANE], "PREP": [-LANE, LANE]})
        gate_x = max(x for net, x, _ in row_heads if net != "TAIL")
        tracks(canvas, [head for head in row_heads if head[0] != "TAIL"], high_gates if outer > 0 else low_gates,
               {"INN": [-IN_X, gate_x], "INP": [-gate_x, IN_X]})
    npc_bands(canvas, heads)
    canvas.implant("psdm", boxes)
    canvas.rect("lvtn", boxes[1][0] - LVTN_GATE, boxes[1][1] - LVTN_GATE,
                boxes[0][2] + LVTN_GATE, boxes[0][3] + LVTN_GATE)

    # ---------------------------------------------------------------------------
    # Trim array above the pair
    # ---------------------------------------------------------------------------
    y_trim_vdd = snap(high_gates["INP"] + RAIL_GAP + TAP_HEIGHT / 2)
    trim, trim_pins, trim_levels, y_top_vdd, (low_pocket, single_pocket) = trim_half(size, y_trim_vdd)
    canvas.place(trim)
    canvas.place(trim, mirror_x=True)
    # Each half is wired under its own names. The output and input tracks
    # that cross the axis swap rows there, so that each sees both rows.
    reach = {"gate": {"VSS": [VSS_X]}, "high": {"VSS": [VSS_X], "INP": [IN_X], "SN4": [S4_X], "SN3": [S3_X]},
             "low": {"PREN": [DRAIN_X], "TAIL": [0.0], "SN4": [S4_X], "SN3": [S3_X]},
             "single": {"PREN": [SWAP_X, LANE], "PREP": [SWAP_X], "TAIL": [0.0]},
             "top": {"INP": [SWAP_X, IN_X], "INN": [SWAP_X]}}
    for bit in range(7):
        reach["gate" if bit > 2 else "high"][f"G{bit}"] = [-TRIM_END]
    for name, level in trim_levels.items():
        for sign, rename, skip in ((1, tie, "G"), (-1, mirror, "VSS")):
            pins = [(rename(net), sign * x, y) for net, x, y in trim_pins[name]]
            levels = {rename(net): y for net, y in level.items() if not net.startswith(skip)}
            ends = {rename(net): [sign * x for x in xs] for net, xs in reach[name].items() if not net.startswith(skip)}
            tracks(canvas, pins, levels, ends)
            to_rail(canvas, pins, "VDD", y_trim_vdd)
    gate, low, high, single, top = (trim_levels[name] for name in ("gate", "low", "high", "single", "top"))
    crossover(canvas, single["PREN"], single["PREP"])
    crossover(canvas, top["INP"], top["INN"])
    for y in (gate["VSS"], high["VSS"]):
        canvas.via2(VSS_X, y)
    for sign in (-1, 1):
        canvas.via_stack(sign * VSS_X, y_vss, "met1", "met3")
        canvas.rect("met3", sign * VSS_X - TRUNK / 2, y_vss, sign * VSS_X + TRUNK / 2, single["SN2"] + VIA2_M3 / 2)
        trunk(canvas, sign * S4_X, [low["SN4"], high["SN4"]])
        trunk(canvas, sign * S3_X, [low["SN3"], high["SN3"]])
        trunk(canvas, sign * DRAIN_X, [low["PREN"], single["PREN"]])

    # ---------------------------------------------------------------------------
    # Trunks, rails, wells and ports
    # ---------------------------------------------------------------------------
    trunk(canvas, 0.0, [service["TAIL"], pair_levels[0]["TAIL"], low["TAIL"], single["TAIL"]])
    for sign in (-1, 1):
        trunk(canvas, sign * CLK_X, [main["CLK"], service["CLK"]])
        trunk(canvas, sign * CLKB_X, [main["CLKB"], service["CLKB"]])
        trunk(canvas, sign * RESET_X, [service["CLKB"], snap(single["PREN"] + PITCH)])
    # both lanes rise to the trim's crossover, where they meet the array on its upper row
    trunk(canvas, LANE, [main["PREN"], pair_levels[1]["PREN"], pair_levels[0]["PREN"], single["PREN"]])
    trunk(canvas, -LANE, [main["PREP"], pair_levels[1]["PREP"], pair_levels[0]["PREP"], single["PREN"]])
    trunk(canvas, -IN_X, [service["INN"], low_gates["INN"], high_gates["INN"], high["INP"], top["INP"]])
    trunk(canvas, IN_X, [service["INP"], low_gates["INP"], high_gates["INP"], high["INP"], top["INP"]])

    tap_bar(canvas, "n", -EDGE, EDGE, y_vdd)
    tap_bar(canvas, "p", -EDGE, EDGE, y_vss)
    tap_bar(canvas, "n", -EDGE, right, y_upper_vdd)
    tap_bar(canvas, "n", -EDGE, EDGE, y_trim_vdd)
    tap_bar(canvas, "n", -EDGE, EDGE, y_top_vdd)
    for x in (-VDD_X, VDD_X):
        canvas.via1(x, y_vdd)
        canvas.via1(x, y_upper_vdd)
        canvas.rect("met2", x - 0.25, y_vdd, x + 0.25, y_upper_vdd)
        for y in (y_upper_vdd, y_trim_vdd, y_top_vdd):
            canvas.via_stack(x, y, "met1", "met3")
        canvas.rect("met3", x - TRUNK / 2, y_upper_vdd, x + TRUNK / 2, y_top_vdd)
    well = EDGE + WELL_DIFF
    canvas.rect("nwell", -well, y_vdd - TAP_HEIGHT / 2 - WELL_DIFF, well, p_top + WELL_DIFF)
    # The resets' pockets part the well of the pair and the trim array. Its
    # pieces meet between the low pockets and across the bridges, and the top
    # piece keeps the VDD bar over the single fingers.
    (x_low, low_bottom, low_top), (x_bridge, x_end, single_bottom, single_top) = low_pocket, single_pocket
    canvas.rect("nwell", -well, sp_bottom - WELL_DIFF, max(well, right + WELL_DIFF), low_bottom)
    canvas.rect("nwell", -x_low, low_bottom, x_low, low_top)
    canvas.rect("nwell", -well, low_top, well, single_bottom)
    for sign in (-1, 1):
        canvas.rect("nwell", sign * x_bridge, single_bottom, sign * x_end, single_top)
    canvas.rect("nwell", -well, single_top, well, y_top_vdd + TAP_HEIGHT / 2 + WELL_DIFF)

    canvas.label("met1", "VDD", 0.0, y_vdd)
    canvas.label("met1", "VSS", 0.0, y_vss)
    canvas.label("met3", "INN", -IN_X, (low_gates["INN"] + high_gates["INN"]) / 2)
    canvas.label("met3", "INP", IN_X, (low_gates["INP"] + high_gates["INP"]) / 2)
    canvas.label("met2", "CLK", -2.0, service["CLK"])
    canvas.label("met2", "SPD", -4.0, service["SPD"])
    canvas.label("met2", "SHORT", SHORT_X, service["SHORT"])
    for bit in range(7):
        canvas.label("met2", f"TRIM{bit}", TRIM_END, (gate if bit > 2 else high)[f"G{bit}"])
    canvas.label("met2", "OUT", out_x, main["OUT"])
    canvas.label("met2", "OUTB", -out_x, main["OUT"])
    return canvas


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core layout.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds" / f"{TOP}.gds")
    args = parser.parse_args()
    try:
        canvas = build(read_sizes())
    except LayoutError as error:
        sys.exit(f"comparator.py: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(TOP, args.out)
    x0, y0, x1, y1 = canvas.extent()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
