#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cdac.py  binary MIM array layout, drawn with gdstk
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from rules import (CAPM_M3, CAPM_M3_SPACE, CAPM_SPACE, CUT, DIFF_CUT, ENDCAP, GATE_CUT, IMPLANT, LI_CUT_END,
                   LI_LENGTH, LICON_SPACE, M1_CUT, MET3_AREA, TAP_CUT, VIA2, VIA2_M2, VIA2_M3, VIA3,
                   VIA3_M3_END, VIA_PAD, WELL_DIFF, Canvas, LayoutError, cut_centres, snap)

ROOT = Path(__file__).resolve().parent.parent
TOP = "pecsar_cdac"
SCHEMATIC = ROOT / "cells" / "pecsar_cdac.spice"
BITS = 10

# ---------------------------------------------------------------------------
# Array grid (um)
# ---------------------------------------------------------------------------
UNIT        = 1.5     # capm side, w = l of the unit
PITCH_X     = 5.2     # a bottom-plate channel left of every column
PITCH_Y     = 3.0     # capm.11 from a plate to the next row's capm
CORE        = 32      # core columns and rows, ringed by one dummy unit
PLATE_LEFT  = 0.45    # plate beyond capm on the channel side, for its via2 or via3
VIA_X       = -0.25   # plate via column, 0.15 from capm (capm.5, capm.8)
VIA2_Y      = 0.30    # bottom-plate via2, from the capm's lower edge
VIA3_Y      = 1.20    # dummy plate via3
TOP_GAP     = 0.50    # capm edge to the VSS shield in met4
TOP_STRIP   = 0.60    # top-plate met4, narrow to keep it off the shield
TRACK       = 0.26
TRACK_PITCH = 0.45
TRACK_FIRST = 0.80    # first track, left of the capm
JOG_LOW     = 1.95    # jog band, above the last core row's capm corner
JOG_HIGH    = 2.55
JOG_WIDTH   = 1.0
BUS_WIDTH   = 1.0     # top-plate bus beyond the north ring
STUB        = 0.28
SHIELD_MARGIN = 0.40  # shield beyond the outer track, which it keeps narrow and off the strips
STACK_M3    = snap(max(MET3_AREA ** 0.5 + 0.01, VIA3 + 2 * VIA3_M3_END))   # lone via3 pads

# ---------------------------------------------------------------------------
# Bottom-plate buses and drivers (um)
# ---------------------------------------------------------------------------
BUS_TOP     = -5.0    # first bus, capm.11 below the south ring
BUS_PITCH   = 0.7
BUS         = 0.30
RAIL_TOP    = -12.95  # VSS rail over the substrate tap
RAIL        = 0.55
TAP         = 0.45
N_TOP       = -13.85  # nfet diffusion top edge
GATE_Y      = -15.40  # gate contact row
P_TOP       = -15.90  # pfet diffusion top edge
NTAP_TOP    = -21.30
EDGE_Y      = -22.50  # south edge, where the inputs end
DRIVER_X    = 0.50    # gate of a driver, from its column's capm edge
DRIVER_COLUMN = {bit: 20 - bit for bit in range(BITS)}

def column_x(column):
    return column * PITCH_X


def row_y(row):
    return row * PITCH_Y


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_drivers(path=SCHEMATIC):
    """{bit: (nmos w, pmos w)} of the bottom-plate inverters, and the unit count of each net."""
    drivers, units = {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        match = re.fullmatch(r"XM([NP])(\d)", words[0])
        if match:
            width = float(dict(word.split("=") for word in words[6:])["w"])
            bit = int(match[2])
            pair = drivers.setdefault(bit, [None, None])
            pair[match[1] == "P"] = width
        elif words[0].startswith("XC") and "cap_mim_m3_1" in line:
            if words[1] != "TOP" or "w=1.5" not in words or "l=1.5" not in words:
                raise LayoutError(f"{words[0]} is not a 1.5 x 1.5 unit on TOP")
            units[words[2]] = units.get(words[2], 0) + 1
    expected = {f"BOT{bit}": 1 << bit for bit in range(BITS)} | {"DUM": 1}
    if units != expected:
        raise LayoutError(f"the schematic holds units {units}, not {expected}")
    if sorted(drivers) != list(range(BITS)) or any(None in pair for pair in drivers.values()):
        raise LayoutError("the schematic lacks a driver")
    return {bit: tuple(pair) for bit, pair in drivers.items()}


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
def ruler(levels):
    """Binary ruler: the first net on every other slot, the next on every fourth, and so on."""
    count = (1 << len(levels)) - 1
    return [levels[(index & -index).bit_length() - 1] for index in range(1, count + 1)]


def placement():
    """{(column, row): net} of the core, mirrored about the centre in both axes."""
    grid = {}
    # column pairs from the centre outward: 16 of group 9, 8 of 8, 4 of 7, 2 of 6
    pairs = ruler(["BOT9", "BOT8", "BOT7", "BOT6"])
    for step, net in enumerate(pairs, start=1):
        for column in (CORE // 2 - 1 - step, CORE // 2 + step):
            for row in range(CORE):
                grid[column, row] = net

    # the two centre columns share groups 5 to 0 and the dummy by row pairs
    left, right = CORE // 2 - 1, CORE // 2
    rows = ruler(["BOT5", "BOT4", "BOT3", "BOT2"])
    for step, net in enumerate(rows, start=1):
        for row in (CORE // 2 - 1 - step, CORE // 2 + step):
            grid[left, row] = grid[right, row] = net
    # Group 0 and the dummy sit diagonally about the centre, each half a pitch off it.
    low, high = CORE // 2 - 1, CORE // 2
    grid[left, low] = grid[right, high] = "BOT1"
    grid[left, high] = "BOT0"
    grid[right, low] = "DUM"
    return grid


def centroids(grid):
    sums = {}
    for (column, row), net in grid.items():
        total = sums.setdefault(net, [0, 0.0, 0.0])
        total[0] += 1
        total[1] += column - (CORE - 1) / 2
        total[2] += row - (CORE - 1) / 2
    return {net: (count, x / count, y / count) for net, (count, x, y) in sums.items()}


def tracks(grid):
    """{column: [net, ...]} of the channel tracks left of each column, nearest first."""
    order = ["BOT9", "BOT8", "BOT7", "BOT6", "BOT5", "BOT4", "BOT3", "BOT2", "BOT1", "BOT0", "DUM"]
    found = {}
    for (column, _), net in grid.items():
        found.setdefault(column, set()).add(net)
    return {column: [net for net in order if net in nets] for column, nets in found.items()}


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
def unit(canvas, x, y, kind):
    """One unit with its capm corner at (x, y): core units take a via2, dummies via3s to VSS.

    A ring dummy has both plates on VSS, so LVS drops it as a shorted device.
    """
    canvas.rect("capm", x, y, x + UNIT, y + UNIT)
    canvas.rect("met3", x - PLATE_LEFT, y - CAPM_M3, x + UNIT + CAPM_M3, y + UNIT + CAPM_M3)
    canvas.box("via3", x + UNIT / 2, y + UNIT / 2, VIA3, VIA3)
    if kind in ("core", "north"):
        canvas.box("via2", x + VIA_X, y + VIA2_Y, VIA2, VIA2)
        canvas.box("met2", x + VIA_X, y + VIA2_Y, *VIA2_M2)
    if kind in ("ring", "north"):
        canvas.box("via3", x + VIA_X, y + VIA3_Y, VIA3, VIA3)
    if kind == "north":
        canvas.rect("met4", x - TOP_GAP, y, x + UNIT, y + UNIT)


def via_stack(canvas, x, y):
    canvas.via1(x, y)
    canvas.via2(x, y)
    canvas.box("via3", x, y, VIA3, VIA3)
    canvas.box("met3", x, y, STACK_M3, STACK_M3)
    canvas.box("met4", x, y, STACK_M3, STACK_M3)


# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------
def driver(canvas, gate_x, n_width, p_width):
    """One inverter: nfet below the VSS rail, pfet above the VDD rail, gate contact between them."""
    source_x = gate_x - GATE_CUT - CUT / 2
    drain_x = gate_x + 0.15 + GATE_CUT + CUT / 2
    left, right = source_x - CUT / 2 - DIFF_CUT, drain_x + CUT / 2 + DIFF_CUT
    for top, width in ((N_TOP, n_width), (P_TOP, p_width)):
        canvas.rect("diff", left, top - width, right, top)
        canvas.contact_column(source_x, top - width, top, CUT + 2 * M1_CUT)
        canvas.contact_column(drain_x, top - width, top, CUT + 2 * M1_CUT)
    canvas.rect("poly", gate_x, P_TOP - p_width - ENDCAP, gate_x + 0.15, N_TOP + ENDCAP)

    # sources to the rails, drains joined
    canvas.rect("met1", source_x - 0.115, N_TOP - 0.3, source_x + 0.115, RAIL_TOP - RAIL / 2)
    canvas.rect("met1", source_x - 0.115, NTAP_TOP - TAP / 2, source_x + 0.115, P_TOP - p_width + 0.3)
    canvas.rect("met1", drain_x - 0.115, P_TOP - 0.3, drain_x + 0.115, N_TOP - n_width + 0.3)

    # gate contact, left of the gate, away from the drains
    pad_x = gate_x - 0.2
    canvas.rect("poly", pad_x - CUT / 2 - 0.08, GATE_Y - CUT / 2 - 0.08, gate_x + 0.15, GATE_Y + CUT / 2 + 0.08)
    canvas.box("licon", pad_x, GATE_Y, CUT, CUT)
    canvas.box("npc", pad_x, GATE_Y, CUT + 0.2, CUT + 0.2)
    canvas.box("li", pad_x, GATE_Y, CUT, LI_LENGTH)
    canvas.box("mcon", pad_x, GATE_Y, CUT, CUT)
    canvas.via1(pad_x, GATE_Y)
    canvas.rect("met2", pad_x - 0.13, EDGE_Y, pad_x + 0.13, GATE_Y + 0.13)

    # output: via1 and via2 on the nfet drain, met3 riser to the bus
    out_y = N_TOP - 0.2
    canvas.via1(drain_x, out_y)
    canvas.via2(drain_x, out_y)
    return pad_x, drain_x, out_y


def tap_strip(canvas, kind, x0, x1, top):
    canvas.rect("tap", x0, top - TAP, x1, top)
    canvas.rect("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, top - TAP - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    y = top - TAP / 2
    for x in cut_centres(x0 + TAP_CUT, x1 - TAP_CUT, CUT, LICON_SPACE + 0.1):
        canvas.box("licon", x, y, CUT, CUT)
        canvas.box("mcon", x, y, CUT, CUT)
    canvas.rect("li", x0 + TAP_CUT - LI_CUT_END, y - CUT / 2, x1 - TAP_CUT + LI_CUT_END, y + CUT / 2)
    canvas.rect("met1", x0, y - RAIL / 2, x1, y + RAIL / 2)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def build(drivers):
    if PITCH_Y - UNIT - CAPM_M3 < CAPM_M3_SPACE or PITCH_X - UNIT - PLATE_LEFT < CAPM_M3_SPACE \
            or PITCH_Y - UNIT < CAPM_SPACE:
        raise LayoutError("the unit pitch breaks capm.11 or capm.2a")
    canvas = Canvas()
    grid = placement()
    channel = tracks(grid)
    last = CORE - 1
    left_edge = column_x(-1) - 1.5
    right_edge = column_x(CORE) + UNIT + 1.5

    # units, ring included
    for column in range(-1, CORE + 1):
        for row in range(-1, CORE + 1):
            x, y = column_x(column), row_y(row)
            if (column, row) in grid:
                kind = "core"
            elif row == CORE and 0 <= column < CORE:
                kind = "north"
            else:
                kind = "ring"
            unit(canvas, x, y, kind)

    # Bottom-plate tracks and stubs. Every track runs under the VSS shield of
    # its channel, because 1 fF from a bottom plate to TOP moves that group's
    # weight by about 0.18 LSB.
    bus_y = {net: BUS_TOP - index * BUS_PITCH for index, net in
             enumerate(["BOT9", "BOT8", "BOT7", "BOT6", "BOT5", "BOT4", "BOT3", "BOT2", "BOT1", "BOT0", "DUM"])}
    bus_x = {net: [] for net in bus_y}
    for column, nets in channel.items():
        for index, net in enumerate(nets):
            x = column_x(column) - TRACK_FIRST - index * TRACK_PITCH
            rows = [row for (c, row), n in grid.items() if c == column and n == net]
            for row in rows:
                y = row_y(row) + VIA2_Y
                canvas.rect("met2", x - VIA_PAD[1] / 2, y - STUB / 2, column_x(column) + VIA_X, y + STUB / 2)
                canvas.via1(x, y)
            top = row_y(max(rows)) + VIA2_Y + VIA_PAD[1] / 2
            canvas.rect("met1", x - TRACK / 2, bus_y[net] - VIA_PAD[1] / 2, x + TRACK / 2, top)
            canvas.via1(x, bus_y[net])
            bus_x[net].append(x)

    # north ring plates joined in met2, reaching VSS through the corner dummies
    y = row_y(CORE) + VIA2_Y
    canvas.rect("met2", column_x(-1) + VIA_X, y - STUB / 2, column_x(CORE) + VIA_X, y + STUB / 2)
    for column in (-1, CORE):
        canvas.box("via2", column_x(column) + VIA_X, y, VIA2, VIA2)
        canvas.box("met2", column_x(column) + VIA_X, y, *VIA2_M2)

    # Top plate: a strip over each core column, and the bus beyond the north
    # ring, which faces the comparator. The strips cross the ring in the
    # channels, clear of the dummies' own VSS met4.
    jogs = []
    for column in range(CORE):
        x = column_x(column)
        jog = x + UNIT + (PITCH_X - UNIT - PLATE_LEFT) / 2
        strip = x + (UNIT - TOP_STRIP) / 2
        canvas.rect("met4", strip, row_y(0), strip + TOP_STRIP, row_y(last) + JOG_HIGH)
        canvas.rect("met4", strip, row_y(last) + JOG_LOW, jog + JOG_WIDTH / 2, row_y(last) + JOG_HIGH)
        jogs.append(jog)
    bus_low = row_y(CORE) + UNIT + 0.6
    for jog in jogs:
        canvas.rect("met4", jog - JOG_WIDTH / 2, row_y(last) + JOG_LOW, jog + JOG_WIDTH / 2, bus_low)
    canvas.rect("met4", jogs[0] - JOG_WIDTH / 2, bus_low, jogs[-1] + JOG_WIDTH / 2, bus_low + BUS_WIDTH)
    canvas.label("met4", "TOP", (jogs[0] + jogs[-1]) / 2, bus_low + BUS_WIDTH / 2)

    # VSS shield in met4: south block, channel shields, west and east blocks
    south_top = row_y(0) - TOP_GAP
    canvas.rect("met4", left_edge, RAIL_TOP - RAIL, right_edge, south_top)
    for column in range(1, CORE + 1):
        if column not in channel:
            continue
        outer = column_x(column) - TRACK_FIRST - (len(channel[column]) - 1) * TRACK_PITCH - TRACK / 2
        left = max(column_x(column - 1) + UNIT + TOP_GAP, outer - SHIELD_MARGIN)
        canvas.rect("met4", left, south_top, column_x(column) - TOP_GAP, row_y(last) + UNIT)
    ring_top = row_y(CORE) + UNIT
    canvas.rect("met4", left_edge, south_top, column_x(0) - TOP_GAP, ring_top)
    canvas.rect("met4", column_x(CORE) - TOP_GAP, south_top, right_edge, ring_top)

    # drivers along the south edge, each rising in met3 to its bus
    columns = [DRIVER_COLUMN[bit] for bit in range(BITS)]
    x0, x1 = column_x(min(columns)) - 1.0, column_x(max(columns)) + 3.0
    tap_strip(canvas, "p", x0, x1, RAIL_TOP)
    tap_strip(canvas, "n", x0, x1, NTAP_TOP)
    canvas.rect("nwell", x0 - WELL_DIFF, NTAP_TOP - TAP - WELL_DIFF, x1 + WELL_DIFF, P_TOP + WELL_DIFF)
    n_max = max(n for n, _ in drivers.values())
    p_max = max(p for _, p in drivers.values())
    canvas.rect("nsdm", x0, N_TOP - n_max - IMPLANT, x1, N_TOP + IMPLANT)
    canvas.rect("psdm", x0, P_TOP - p_max - IMPLANT, x1, P_TOP + IMPLANT)
    for bit, (n_width, p_width) in drivers.items():
        x = column_x(DRIVER_COLUMN[bit])
        pad_x, drain_x, out_y = driver(canvas, x + DRIVER_X, n_width, p_width)
        net = f"BOT{bit}"
        canvas.rect("met3", drain_x - VIA2_M3 / 2, out_y, drain_x + VIA2_M3 / 2, bus_y[net])
        canvas.via2(drain_x, bus_y[net])
        bus_x[net].append(drain_x)
        canvas.label("met2", f"B{bit}", pad_x, EDGE_Y + 0.2)
        via_stack(canvas, x + 3.0, RAIL_TOP - RAIL / 2)
    via_stack(canvas, x0 + 0.4, RAIL_TOP - RAIL / 2)
    canvas.label("met1", "VSS", x0 + 0.4, RAIL_TOP - RAIL / 2)
    canvas.label("met1", "VDD", x0 + 0.4, NTAP_TOP - TAP / 2)

    for net, xs in bus_x.items():
        canvas.rect("met2", min(xs) - 0.2, bus_y[net] - BUS / 2, max(xs) + 0.2, bus_y[net] + BUS / 2)
    canvas.label("met2", "DUM", bus_x["DUM"][0], bus_y["DUM"])
    return canvas, grid


def main():
    parser = argparse.ArgumentParser(description="Draw the binary MIM array.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds" / f"{TOP}.gds")
    args = parser.parse_args()
    try:
        canvas, grid = build(read_drivers())
    except LayoutError as error:
        sys.exit(f"cdac.py: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(TOP, args.out)
    x0, y0, x1, y1 = canvas.extent()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    for net, (count, x, y) in sorted(centroids(grid).items()):
        print(f"  {net:<5} {count:4d} units, centroid {x:+.2f} {y:+.2f} pitches")


if __name__ == "__main__":
    main()
