#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sample_switch.py  bootstrapped sampling switch layout, drawn with gdstk
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import (CAPM_M3, CAPM_M3_SPACE, CUT, DIFF_CUT, ENDCAP, GATE_CUT, HEAD_GAP, IMPLANT, LICON_SPACE,
                   M1_CUT, M1_CUT_END, MCON_SPACE, MET1_AREA, MET1_SPACE, MET3_AREA, MET4_AREA, NPC_CUT,
                   POLY_CUT, TAP_CUT, VIA3, VIA3_M3_END, VIA_PAD, WELL_DIFF, WELL_SPACE, Canvas, LayoutError,
                   cut_centres, snap)

ROOT = Path(__file__).resolve().parent.parent
TOP = "pecsar_sample_switch"
SCHEMATIC = ROOT / "cells" / f"{TOP}.spice"
PORTS = ["IN", "OUT", "SE", "SEB", "VDD", "VSS"]

# ---------------------------------------------------------------------------
# Drawing pitches (um)
# ---------------------------------------------------------------------------
STUB        = CUT + 2 * M1_CUT
PIN_PITCH   = 0.42    # a column's stub to the next gate's head
HEAD_LI     = 0.09    # li.5, and li.6's area on a 0.17 pad
TAP_HEIGHT  = CUT + 2 * TAP_CUT
RAIL_GAP    = 0.35    # diffusion to a tap bar
HV_GAP      = 1.00    # thick-oxide diffusion to any other diffusion
HVI_MARGIN  = 0.33
TRACK       = 0.26
TRACK_PITCH = 0.50
TRACK_END   = 0.20
CHANNEL_GAP = 0.80    # head row to the nearest track
M1_LENGTH   = snap(MET1_AREA / STUB + 0.01)
PAD3        = snap(max(max(MET3_AREA, MET4_AREA) ** 0.5 + 0.01, VIA3 + 2 * VIA3_M3_END))
CAP_VIA     = 0.30    # capm edge to its via3 array
CAP_PITCH   = 0.80
CAP_CLEAR   = snap(CAPM_M3_SPACE + 0.35)    # capm to a met3 pad centre of another net
CAP_SPACE   = 1.20
PLATE_GAP   = 0.60    # VSS bar to the small capacitors, so that its via2s keep capm.8
BOOT_CAP_X  = -1.00   # boot capacitor's left edge from the BOOT well's diffusion


@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    w: float
    l: float


def read_schematic(path=SCHEMATIC):
    """Transistors and MIM capacitors of the cell."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == TOP
            if inside and words[2:] != PORTS:
                raise LayoutError(f"{TOP} has ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("CW"):
            continue
        elif inside and words[0][0].upper() == "X":
            count = 4 if "fet" in line else 2
            values = dict(word.lower().split("=", 1) for word in words[count + 2:])
            devices[words[0]] = Device(words[0], words[1:count + 1], words[count + 1].removeprefix("sky130_fd_pr__"),
                                       float(values["w"]), float(values["l"]))
        elif inside:
            raise LayoutError(f"cannot draw '{line[:60]}'")
    return devices


# ---------------------------------------------------------------------------
# Vias and taps
# ---------------------------------------------------------------------------
def via3(canvas, x, y):
    canvas.box("via3", x, y, VIA3, VIA3)
    canvas.box("met3", x, y, PAD3, PAD3)
    canvas.box("met4", x, y, PAD3, PAD3)


def tap_bar(canvas, implant, x0, y0, x1):
    y1 = y0 + TAP_HEIGHT
    canvas.rect("tap", x0, y0, x1, y1)
    canvas.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    canvas.rect("li", x0, y0, x1, y1)
    canvas.rect("met1", x0, y0, x1, y1)
    for x in cut_centres(x0 + TAP_CUT, x1 - TAP_CUT, CUT, LICON_SPACE):
        canvas.box("licon", x, y0 + TAP_HEIGHT / 2, CUT, CUT)
    for x in cut_centres(x0 + TAP_CUT, x1 - TAP_CUT, CUT, MCON_SPACE):
        canvas.box("mcon", x, y0 + TAP_HEIGHT / 2, CUT, CUT)


# ---------------------------------------------------------------------------
# Transistor strips
# ---------------------------------------------------------------------------
# A strip is one diffusion with vertical gates, read left to right as
# net, device, net, device, net. Its edge at y_edge faces the channel, which
# lies on the side of face (+1 above, -1 below); the gate heads sit there.
@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float      # end of the pin's metal on the channel side
    far: float    # end of the pin's metal on the other side


def strip(canvas, devices, spec, x, y_edge, face):
    nets, names = spec[0::2], spec[1::2]
    widths = {devices[name].w for name in names}
    if len(widths) != 1:
        raise LayoutError(f"strip {' '.join(names)} mixes widths")
    w = widths.pop()
    for left, name, right in zip(nets, names, nets[1:]):
        device = devices[name]
        if sorted((left, right)) != sorted((device.nets[0], device.nets[2])):
            raise LayoutError(f"{name} joins {device.nets[0]} and {device.nets[2]}, not {left} and {right}")

    columns, gates, cx = [snap(x + DIFF_CUT + CUT / 2)], [], x + DIFF_CUT + CUT / 2
    for name in names:
        l = devices[name].l
        gap = max(GATE_CUT, WIDE.get(name, PIN_PITCH) - l / 2 - CUT / 2)
        start = snap(cx + CUT / 2 + gap)
        gates.append((start, snap(start + l)))
        cx = snap(start + l + gap + CUT / 2)
        columns.append(cx)
    right = cx + CUT / 2 + DIFF_CUT
    low, high = sorted((y_edge, y_edge - face * w))
    canvas.rect("diff", x, low, right, high)

    # contacted columns
    pins = []
    for net, cx in zip(nets, columns):
        m1_low, m1_high = canvas.contact_column(cx, low, high, STUB, M1_LENGTH)
        near, far = (m1_high, m1_low) if face > 0 else (m1_low, m1_high)
        pins.append(Pin(net, cx, snap(near), snap(far)))

    # gates and their heads on the channel side
    hy = snap(y_edge + face * (HEAD_GAP + CUT / 2))
    for name, (g0, g1) in zip(names, gates):
        hx = snap((g0 + g1) / 2)
        canvas.rect("poly", g0, y_edge - face * (w + ENDCAP), g1, hy)
        canvas.box("poly", hx, hy, max(CUT + 2 * POLY_CUT[0], g1 - g0), CUT + 2 * POLY_CUT[1])
        canvas.box("licon", hx, hy, CUT, CUT)
        canvas.box("li", hx, hy, CUT, CUT + 2 * HEAD_LI)
        canvas.box("mcon", hx, hy, CUT, CUT)
        canvas.box("met1", hx, hy, STUB, CUT + 2 * M1_CUT_END)
        canvas.box("npc", hx, hy, CUT + 2 * NPC_CUT, CUT + 2 * NPC_CUT)
        pins.append(Pin(devices[name].nets[1], hx, snap(hy + face * (CUT / 2 + M1_CUT_END)), hy))
    return pins, (x, low, right, high), hy


# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------
def mim(canvas, device, x0, y0, plate=True):
    """capm with its lower left corner at (x0, y0), via3 array and met4 top plate; met3 plate around it."""
    x1, y1 = x0 + device.w, y0 + device.l
    canvas.rect("capm", x0, y0, x1, y1)
    canvas.rect("met4", x0, y0, x1, y1)
    if plate:
        canvas.rect("met3", x0 - CAPM_M3, y0 - CAPM_M3, x1 + CAPM_M3, y1 + CAPM_M3)
    for x in cut_centres(x0 + CAP_VIA, x1 - CAP_VIA, VIA3, CAP_PITCH - VIA3):
        for y in cut_centres(y0 + CAP_VIA, y1 - CAP_VIA, VIA3, CAP_PITCH - VIA3):
            canvas.box("via3", x, y, VIA3, VIA3)
    return x0, y0, x1, y1


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The NMOS row hangs from the channel of met2 tracks, its tops in line, over
# the VSS tap bar. The PMOS row hangs under its tap bars above the channel, the
# BOOT well over the main switch and the VDD well to its right. The boot
# capacitor sits over the BOOT well, and the five small capacitors share
# one VSS plate under the VSS bar.
N_ROW = [(0.00, ["OUT", "XMS", "IN"]),
         (0.60, ["IN", "XM3", "BOTTOM"]),
         (0.60, ["BOTTOM", "XM6", "DRIVE"]),
         (HV_GAP, ["GATE", "XM8", "CLAMP"]),
         (HV_GAP, ["VSS", "XM11", "BOTTOM"]),
         (0.60, ["BOTTOM", "XM1", "VSS", "XM9", "CLAMP"]),
         (0.60, ["LATE", "XM14", "VSS", "XM16", "RELEASE"]),
         (0.60, ["DRIVE", "XM5", "KICK", "XM12", "VSS"])]
BOOT_ROW = (1.83, ["VDD", "XM2", "BOOT", "XM4", "GATE"])
VDD_ROW = [(1.70, ["RELEASE", "XM15", "VDD", "XM7", "DRIVE"]),
           (0.90, ["CLAMP", "XM10", "VDD", "XM13", "LATE"])]
THICK = {"XM8"}

# Gate heads set wider from their columns. Edges coupled along these stubs
# into CLAMP and RELEASE took XM7 and XM15 towards 1.95 V at turn-off.
WIDE = {"XM7": 0.70, "XM9": 0.70, "XM10": 0.70, "XM11": 0.70, "XM16": 0.70}

# Channel tracks from the NMOS row upwards. RELEASE, DRIVE, CLAMP and LATE
# run between VSS shields, away from SE and SEB, because their coupled edges
# took XM15, XM7 and XM13 past 1.95 V at ss, 1.89 V and -40 C. The KICK track,
# which runs to XCK, has shields of its own on both sides. A shield
# spans the channel and is fed by every VSS column under it.
TRACKS = ["RELEASE", "VSS", "KICK", "VSS", "IN", "BOTTOM", "GATE", "VDD", "DRIVE", "VSS", "CLAMP", "VSS", "SE", "SEB",
          "VSS", "LATE"]
SHIELDS = {"VSS"}

# small capacitors left to right from SMALL_CAPS_X, each strapped up near its right end
SMALL_CAPS = ["XCC", "XCL", "XCSE", "XCSEB", "XCK"]
SMALL_CAPS_X = 4.0


def build(devices):
    canvas = Canvas()
    used = set()

    # NMOS row, tops in line under the channel so that only VSS runs far down
    n_pins, n_boxes, x = [], [], 0.0
    y_n = max(devices[spec[1]].w for _, spec in N_ROW)
    y_vss = -RAIL_GAP - TAP_HEIGHT
    for gap, spec in N_ROW:
        x += gap
        names = spec[1::2]
        used.update(names)
        pins, box, y_heads = strip(canvas, devices, spec, x, y_n, 1)
        if THICK & set(names):
            if any(devices[name].model != "nfet_g5v0d10v5" for name in names):
                raise LayoutError(f"{' '.join(names)} is drawn as thick oxide")
            if box[1] - HVI_MARGIN < y_vss + TAP_HEIGHT + RAIL_GAP:
                raise LayoutError(f"the hvi of {' '.join(names)} reaches the VSS bar")
            canvas.rect("hvi", box[0] - HVI_MARGIN, box[1] - HVI_MARGIN, box[2] + HVI_MARGIN, y_heads + HVI_MARGIN)
        n_pins += pins
        n_boxes.append(box)
        x = box[2]
    n_right = x
    canvas.implant("nsdm", n_boxes)

    tap_bar(canvas, "psdm", -0.3, y_vss, n_right + 0.3)
    for pin in n_pins:
        if pin.net == "VSS":
            canvas.rect("met1", pin.x - STUB / 2, y_vss + TAP_HEIGHT / 2, pin.x + STUB / 2, pin.far)

    # channel
    tracks = [(net, snap(y_heads + CHANNEL_GAP + n * TRACK_PITCH)) for n, net in enumerate(TRACKS)]
    y_p = snap(tracks[-1][1] + CHANNEL_GAP + HEAD_GAP + CUT / 2)

    # PMOS rows
    p_pins, x = [], BOOT_ROW[0]
    pins, boot_box, _ = strip(canvas, devices, BOOT_ROW[1], x, y_p, -1)
    used.update(BOOT_ROW[1][1::2])
    p_pins += [pin for pin in pins if pin.net != "BOOT"]
    boot_pins = [pin for pin in pins if pin.net == "BOOT"]
    vdd_boxes, x = [], boot_box[2]
    for gap, spec in VDD_ROW:
        pins, box, _ = strip(canvas, devices, spec, x + gap, y_p, -1)
        used.update(spec[1::2])
        p_pins += pins
        vdd_boxes.append(box)
        x = box[2]
    y_taps = snap(max(box[3] for box in vdd_boxes + [boot_box]) + RAIL_GAP)

    # wells, each with its own tap bar
    canvas.implant("psdm", [boot_box])
    canvas.implant("psdm", vdd_boxes)
    boot_x0, boot_x1 = boot_box[0], boot_box[2]
    tap_bar(canvas, "nsdm", boot_x0, y_taps, boot_x1)
    canvas.rect("nwell", boot_x0 - WELL_DIFF, y_p - WELL_DIFF, boot_x1 + WELL_DIFF, y_taps + TAP_HEIGHT + WELL_DIFF)
    vdd_x0, vdd_x1 = vdd_boxes[0][0], vdd_boxes[-1][2]
    tap_bar(canvas, "nsdm", vdd_x0, y_taps, vdd_x1)
    canvas.rect("nwell", vdd_x0 - WELL_DIFF, y_p - WELL_DIFF, vdd_x1 + WELL_DIFF, y_taps + TAP_HEIGHT + WELL_DIFF)
    if vdd_x0 - boot_x1 - 2 * WELL_DIFF < WELL_SPACE:
        raise LayoutError("the BOOT and VDD wells are too close")
    for pin in p_pins + boot_pins:
        if pin.net == "BOOT" or pin.net == "VDD" and pin.x > vdd_x0:
            canvas.rect("met1", pin.x - STUB / 2, pin.far, pin.x + STUB / 2, y_taps + TAP_HEIGHT / 2)

    # stubs to the tracks; one that crosses more tracks of its net takes a via on each
    stubs, vias = [], {}
    for pins, face in ((n_pins, 1), (p_pins, -1)):
        for pin in pins:
            levels = sorted((y for net, y in tracks if net == pin.net), key=lambda y: face * y)
            if not levels:
                continue
            end = levels[-1] + face * VIA_PAD[1] / 2
            canvas.rect("met1", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, end)
            for y in levels:
                near = [x for x in vias.setdefault(y, []) if abs(x - pin.x) < 2 * VIA_PAD[0]]
                if near:
                    # two stubs of one net this close share a via, for via.2
                    canvas.rect("met1", min(near[0], pin.x) - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2,
                                max(near[0], pin.x) + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
                else:
                    canvas.via1(pin.x, y)
                    vias[y].append(pin.x)
            stubs.append((pin.net, pin.x, min(pin.y, end), max(pin.y, end)))
    for a, (net, x0, low, high) in enumerate(stubs):
        for other, x1, low1, high1 in stubs[a + 1:]:
            if net != other and abs(x0 - x1) < VIA_PAD[0] + MET1_SPACE - 1e-6 \
                    and low < high1 + MET1_SPACE and low1 < high + MET1_SPACE:
                raise LayoutError(f"the stubs of {net} and {other} at x {x0:g} and {x1:g} touch")
    reach = {y: list(vias.get(y, [])) for _, y in tracks}
    y_track = {net: y for net, y in tracks if net not in SHIELDS}

    # boot capacitor over the BOOT well: BOOT by met4 to the well's tap bar,
    # BOTTOM by a met3 tongue down between the wells to its track
    boot = devices["XCB"]
    used.add("XCB")
    if boot.nets != ["BOOT", "BOTTOM"]:
        raise LayoutError("XCB is drawn with BOOT on its top plate and BOTTOM below")
    cb_x0 = snap(boot_x0 + BOOT_CAP_X)
    cb_y0 = snap(y_taps + TAP_HEIGHT / 2 + CAP_CLEAR + PAD3 / 2)
    mim(canvas, boot, cb_x0, cb_y0)
    for pin in boot_pins:
        by = snap(y_taps + TAP_HEIGHT / 2)
        canvas.via1(pin.x, by)
        canvas.via2(pin.x, by, PAD3)
        via3(canvas, pin.x, by)
        canvas.rect("met4", pin.x - PAD3 / 2, by, pin.x + PAD3 / 2, cb_y0 + PAD3)
    tongue = snap((boot_x1 + vdd_x0) / 2)
    canvas.rect("met3", tongue - PAD3 / 2, y_track["BOTTOM"] - PAD3 / 2, tongue + PAD3 / 2, cb_y0)
    canvas.via2(tongue, y_track["BOTTOM"], PAD3)
    reach[y_track["BOTTOM"]].append(tongue)

    # small capacitors on one VSS plate under the VSS bar
    caps = [devices[name] for name in SMALL_CAPS]
    used.update(SMALL_CAPS)
    top = snap(y_vss - PLATE_GAP)
    x = SMALL_CAPS_X
    plate_x0 = x - CAPM_M3
    straps = []
    for cap in caps:
        if cap.nets[1] != "VSS":
            raise LayoutError(f"{cap.name} is drawn on the VSS plate")
        x0, y0, x1, y1 = mim(canvas, cap, x, top - cap.l, plate=False)
        straps.append((cap.nets[0], snap(x1 - PAD3), y1))
        x = x1 + CAP_SPACE
    plate_x1 = x - CAP_SPACE + CAPM_M3
    bottom = min(top - cap.l for cap in caps) - CAPM_M3
    canvas.rect("met3", plate_x0, bottom, plate_x1, y_vss + TAP_HEIGHT)
    for vx in cut_centres(plate_x0 + 0.3, min(plate_x1, n_right) - 0.3, PAD3, 1.5):
        canvas.via1(vx, y_vss + TAP_HEIGHT / 2)
        canvas.via2(vx, y_vss + TAP_HEIGHT / 2, PAD3)
    for net, sx, sy in straps:
        ty = y_track[net]
        canvas.rect("met4", sx - PAD3 / 2, sy, sx + PAD3 / 2, ty + PAD3 / 2)
        via3(canvas, sx, ty)
        canvas.via2(sx, ty, PAD3)
        reach[ty].append(sx)

    missing = sorted(set(devices) - used)
    if missing:
        raise LayoutError(f"the floorplan has no place for {', '.join(missing)}")

    # tracks
    every = [x for xs in reach.values() for x in xs]
    for net, y in tracks:
        xs = every if net in SHIELDS else reach[y]
        canvas.rect("met2", min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)

    # ports
    out = next(pin for pin in n_pins if pin.net == "OUT")
    canvas.label("met1", "OUT", out.x, (out.y + out.far) / 2)
    canvas.label("met1", "VSS", n_right / 2, y_vss + TAP_HEIGHT / 2)
    canvas.label("met1", "VDD", (vdd_x0 + vdd_x1) / 2, y_taps + TAP_HEIGHT / 2)
    for net in ("IN", "SE", "SEB"):
        canvas.label("met2", net, min(reach[y_track[net]]), y_track[net])
    return canvas


def main():
    parser = argparse.ArgumentParser(description="Draw the sampling switch layout.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds" / f"{TOP}.gds")
    args = parser.parse_args()
    try:
        devices = read_schematic()
        canvas = build(devices)
    except LayoutError as error:
        sys.exit(f"sample_switch.py: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(TOP, args.out)
    x0, y0, x1, y1 = canvas.extent()
    print(f"{args.out}: {len(devices)} devices, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
