#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator.py  comparator core layout, drawn with gdstk
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "pecsar_comparator"
SCHEMATIC = ["cells/pecsar_comparator.spice", "cells/pecsar_preamp.spice",
             "cells/pecsar_latch.spice", "cells/pecsar_rs.spice"]

# ---------------------------------------------------------------------------
# Kit layers and rules (um)
# ---------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":  (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20), "npc":  (95, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID        = 0.005
CUT         = 0.17    # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE  = 0.19
DIFF_CUT    = 0.06    # licon.5c, taken on every side
TAP_CUT     = 0.12    # licon.7
GATE_CUT    = 0.055   # licon.11
ENDCAP      = 0.13    # poly.8
GATE_SPACE  = 0.21    # poly.2
MIN_WIDTH   = 0.42    # difftap.2
M1_CUT      = 0.03
M1_CUT_END  = 0.06
STUB        = CUT + 2 * M1_CUT
VIA         = 0.15
VIA_PAD     = (0.26, 0.32)   # via.4a and via.5a
VIA2        = 0.20
VIA2_M2     = (0.37, 0.28)   # via2.4 and via2.4a
VIA2_M3     = 0.33           # m3.4
TRUNK       = 0.34
IMPLANT     = 0.125   # nsd.5a, psd.5a
WELL_DIFF   = 0.18    # difftap.8, difftap.10
WELL_PTAP   = 0.13    # difftap.11
WELL_SPACE  = 1.27    # nwell.2a
LVTN_GATE   = 0.25    # lvtn.4b is 0.18
LI_CUT_END  = 0.08    # li.5
LI_LENGTH   = 0.35    # li.6 on a 0.17 wide column

# A poly head sits this far from the diffusion, beyond licon.14's 0.19, so
# that its li pad keeps li.3 from the column li that overhangs the diffusion.
HEAD_GAP    = 0.30
HEAD_POLY   = (0.05, 0.08)   # licon.8 and licon.8a
HEAD_LI     = 0.09           # li.5, and li.6's area on a 0.17 pad
NPC_CUT     = 0.10

# Pins on one side of a strip stand this far apart, so that a via pad fits
# beside a neighbouring stub (m1.2). Heads stand farther apart for poly.2.
PIN_PITCH   = 0.42
HEAD_PITCH  = 0.48
TRACK       = 0.26
TRACK_PITCH = 0.46
TRACK_END   = 0.20
CHANNEL_GAP = 0.90    # diffusion edge to the first track
STRIP_GAP   = 0.34
TRUNK_PITCH = 0.80
TAP_HEIGHT  = CUT + 2 * TAP_CUT
RAIL_GAP    = 0.35    # poly end or head to a tap bar
RING_GAP    = 0.47    # pair diffusion to the TAIL ring, difftap.3 and both implants
EXIT_GAP    = 1.00    # TAIL ring to the first trunk beside it
GATE_TRACKS = 0.50    # gate tracks of the pair to the TAIL ring
WELL_BELOW  = 0.30    # VDD well below the P row diffusion
DUMMY       = "dummy"


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def read_subcircuits(paths):
    lines = []
    for path in paths:
        for raw in (ROOT / path).read_text().splitlines():
            text = raw.rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+"):
                if not lines:
                    raise LayoutError(f"{path}: a continuation line with nothing before it")
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1], {"ports": words[2:], "elements": []})
        elif head == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return circuits


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u|n)?", text.lower())
    if not match:
        raise LayoutError(f"cannot read the size '{text}'")
    return float(match[1]) * {"u": 1.0, "n": 1e-3, None: 1.0}[match[2]]


def flatten(circuits, name, nets=None, found=None):
    """Every transistor of the cell, by its own name, on the top cell's nets."""
    circuit = circuits.get(name)
    if circuit is None:
        raise LayoutError(f"no subcircuit {name} in {', '.join(SCHEMATIC)}")
    nets = nets or {port: port for port in circuit["ports"]}
    found = {} if found is None else found
    for words in circuit["elements"]:
        kind = words[0][0].upper()
        if kind == "X" and words[-1] in circuits:
            child = circuits[words[-1]]
            mapped = [nets.get(net, net) for net in words[1:-1]]
            flatten(circuits, words[-1], dict(zip(child["ports"], mapped)), found)
        elif kind == "X" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            values = dict(word.lower().split("=", 1) for word in words[6:])
            if "m" in values or "nf" in values:
                raise LayoutError(f"{words[0]}: m and nf are not drawn")
            if words[0] in found:
                raise LayoutError(f"{words[0]} is named twice")
            terminals = [nets.get(net, net) for net in words[1:5]]
            found[words[0]] = Device(words[0], words[5].removeprefix("sky130_fd_pr__"),
                                     *terminals, number(values["w"]), number(values["l"]))
        elif kind == "C" and words[0].upper().startswith("CW"):
            continue  # estimated wire loads, which the extraction replaces
        else:
            raise LayoutError(f"{name}: cannot draw '{' '.join(words)[:60]}'")
    return found


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def place(self, other, dx=0.0, dy=0.0, flip=False):
        sign = -1 if flip else 1
        for layer, x0, y0, x1, y1 in other.shapes:
            self.rect(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)

    def extent(self, *layers):
        chosen = [shape for shape in self.shapes if not layers or shape[0] in layers]
        return (min(s[1] for s in chosen), min(s[2] for s in chosen),
                max(s[3] for s in chosen), max(s[4] for s in chosen))


def cut_positions(low, high, size, space):
    """Centres of as many cuts as fit in [low, high], centred."""
    count = max(1, int(math.floor((high - low - size) / (size + space) + 1e-9)) + 1)
    pitch = size + space
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [snap(first + k * pitch) for k in range(count)]


def via1(canvas, x, y):
    canvas.box("via", x, y, VIA, VIA)
    canvas.box("met1", x, y, *VIA_PAD)
    canvas.box("met2", x, y, VIA_PAD[1], VIA_PAD[0])


def via2(canvas, x, y):
    canvas.box("via2", x, y, VIA2, VIA2)
    canvas.box("met2", x, y, *VIA2_M2)
    canvas.box("met3", x, y, VIA2_M3, VIA2_M3)


# ---------------------------------------------------------------------------
# Transistor strips
# ---------------------------------------------------------------------------
# A strip is one diffusion with vertical gates, drawn with its channel side
# at y < 0. Columns on the rail net reach up to the rail, the other columns
# are pins that the channel collects, and each gate group has one head.
@dataclasses.dataclass
class Finger:
    name: str
    gate: str
    left: str
    right: str
    w: float
    l: float


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float      # where the pin's metal ends, on its side of the strip
    key: str = ""


class Strip:
    def __init__(self, fingers, rail, gate_side, contacted):
        self.fingers = fingers
        widths = {finger.w for finger in fingers}
        if len(widths) != 1:
            raise LayoutError(f"strip {self.names()} mixes widths {sorted(widths)}")
        self.w = widths.pop()
        nets = [fingers[0].left] + [finger.right for finger in fingers]
        self.columns = []
        for index, net in enumerate(nets):
            if net == rail:
                kind = "up"
            elif contacted(net) or index in (0, len(fingers)):
                kind = "down"
            else:
                kind = "none"
            self.columns.append({"net": net, "kind": kind, "x": 0.0})
        self.head_side = [gate_side if finger.name else self.columns[index]["kind"]
                          for index, finger in enumerate(fingers)]
        self.canvas = Canvas()
        self.pins, self.up_pins, self.heads = [], [], []
        self._place_columns()
        self._draw_columns()
        self._draw_gates()

    def names(self):
        return " ".join(finger.name or DUMMY for finger in self.fingers)

    def _gate_cut(self, column, finger):
        """Contact to gate: licon.11, or wider where the gate's head faces this column's pin."""
        space = GATE_CUT
        if self.columns[column]["kind"] == self.head_side[finger] \
                and self.fingers[finger].gate != self.columns[column]["net"]:
            space = max(space, PIN_PITCH - self.fingers[finger].l / 2 - CUT / 2)
        return space

    def _heads_face(self, left, right):
        a, b = self.fingers[left], self.fingers[right]
        return self.head_side[left] == self.head_side[right] and a.gate != b.gate

    def _place_columns(self):
        fingers, x, gates = self.fingers, 0.0, []
        for index, column in enumerate(self.columns):
            left = index - 1 if index > 0 else None
            right = index if index < len(fingers) else None
            if column["kind"] == "none":
                width = GATE_SPACE
                if self._heads_face(left, right):
                    width = max(width, HEAD_PITCH - (fingers[left].l + fingers[right].l) / 2)
                column["x"] = snap(x + width / 2)
                x += width
            else:
                before = self._gate_cut(index, left) if left is not None else DIFF_CUT
                after = self._gate_cut(index, right) if right is not None else DIFF_CUT
                if left is not None and right is not None and self._heads_face(left, right):
                    short = HEAD_PITCH - (fingers[left].l + fingers[right].l) / 2 - (before + CUT + after)
                    if short > 0:
                        before, after = before + short / 2, after + short / 2
                column["x"] = snap(x + before + CUT / 2)
                x = column["x"] + CUT / 2 + after
            if right is not None:
                x = snap(x)
                gates.append((x, snap(x + fingers[right].l)))
                x += fingers[right].l
        self.length = snap(x)
        self.gates = gates

    def _draw_columns(self):
        canvas, w = self.canvas, self.w
        canvas.rect("diff", 0, 0, self.length, w)
        for column in self.columns:
            if column["kind"] == "none":
                continue
            cx = column["x"]
            cuts = cut_positions(DIFF_CUT, w - DIFF_CUT, CUT, LICON_SPACE)
            for cy in cuts:
                canvas.box("licon", cx, cy, CUT, CUT)
            low, high = cuts[0] - CUT / 2 - LI_CUT_END, cuts[-1] + CUT / 2 + LI_CUT_END
            if high - low < LI_LENGTH:
                low, high = (low + high - LI_LENGTH) / 2, (low + high + LI_LENGTH) / 2
            canvas.rect("li", cx - CUT / 2, low, cx + CUT / 2, high)
            mcons = cut_positions(low, high, CUT, MCON_SPACE)
            for cy in mcons:
                canvas.box("mcon", cx, cy, CUT, CUT)
            bottom, top = mcons[0] - CUT / 2 - M1_CUT_END, mcons[-1] + CUT / 2 + M1_CUT_END
            canvas.rect("met1", cx - STUB / 2, bottom, cx + STUB / 2, top)
            column["met1"] = (snap(bottom), snap(top))
            if column["kind"] == "down":
                self.pins.append(Pin(column["net"], cx, snap(bottom)))
            else:
                self.up_pins.append(Pin(column["net"], cx, snap(top)))

    def _draw_gates(self):
        groups = []
        for index, finger in enumerate(self.fingers):
            side = self.head_side[index]
            last = groups[-1] if groups else None
            if last and finger.name and self.fingers[last["members"][-1]].name \
                    and last["gate"] == finger.gate and last["side"] == side:
                last["members"].append(index)
            else:
                groups.append({"gate": finger.gate, "side": side, "members": [index]})
        for group in groups:
            self._head(group)
        for index, (x0, x1) in enumerate(self.gates):
            if self.head_side[index] == "down":
                y0, y1 = -(HEAD_GAP - HEAD_POLY[1]), self.w + ENDCAP
            else:
                y0, y1 = -ENDCAP, self.w + HEAD_GAP - HEAD_POLY[1]
            self.canvas.rect("poly", x0, y0, x1, y1)

    def _head(self, group):
        """One poly contact for a group of gates on one net, clear of other nets' pins."""
        canvas, gate, side, members = self.canvas, group["gate"], group["side"], group["members"]
        sign, base = (-1, 0.0) if side == "down" else (1, self.w)
        others = [(column["x"], PIN_PITCH) for column in self.columns
                  if column["kind"] == side and column["net"] != gate]
        others += [(head[0], HEAD_PITCH) for head in self.heads if head[1] == side and head[2] != gate]
        centres = {snap(sum(self.gates[i]) / 2): self.fingers[i].l for i in members}
        candidates = list(centres) + [self.columns[i]["x"] for i in members[1:]]
        centre = (self.gates[members[0]][0] + self.gates[members[-1]][1]) / 2
        good = [x for x in candidates if all(abs(x - other) >= pitch - 1e-6 for other, pitch in others)]
        if not good:
            raise LayoutError(f"no room for the head of {gate} in strip {self.names()}")
        hx = min(good, key=lambda x: (round(abs(x - centre), 4), abs(x - self.length / 2)))
        cy = snap(base + sign * (HEAD_GAP + CUT / 2))
        width = max(CUT + 2 * HEAD_POLY[0], centres.get(hx, 0.0))
        height = CUT + 2 * HEAD_POLY[1]
        x0 = min(self.gates[members[0]][0], hx - width / 2)
        x1 = max(self.gates[members[-1]][1], hx + width / 2)
        canvas.rect("poly", x0, cy - height / 2, x1, cy + height / 2)
        canvas.box("licon", hx, cy, CUT, CUT)
        canvas.box("li", hx, cy, CUT, CUT + 2 * HEAD_LI)
        canvas.box("mcon", hx, cy, CUT, CUT)
        canvas.box("met1", hx, cy, STUB, CUT + 2 * M1_CUT_END)
        self.heads.append((hx, side, gate, cy))
        if not self.fingers[members[0]].name:
            # dummy: the gate joins the two columns beside it
            for column in (self.columns[members[0]], self.columns[members[0] + 1]):
                end = column["met1"][0] if side == "down" else column["met1"][1]
                canvas.rect("met1", column["x"] - STUB / 2, end, column["x"] + STUB / 2, cy)
            left, right = self.columns[members[0]]["x"], self.columns[members[0] + 1]["x"]
            canvas.box("met1", (left + right) / 2, cy, right - left + STUB, CUT + 2 * M1_CUT_END)
        else:
            pin = Pin(gate, hx, snap(cy + sign * (CUT / 2 + M1_CUT_END)))
            (self.pins if side == "down" else self.up_pins).append(pin)


def npc_bands(canvas, heads):
    """One npc band for each row of heads, since npc.2 forbids gaps under 0.27."""
    rows = {}
    for x, y in heads:
        rows.setdefault(snap(y), []).append(x)
    for y, xs in rows.items():
        half = CUT / 2 + NPC_CUT
        canvas.rect("npc", min(xs) - half, y - half, max(xs) + half, y + half)


# ---------------------------------------------------------------------------
# Channel router
# ---------------------------------------------------------------------------
# Horizontal met2 tracks, one key each, fed by met1 stubs from the strips
# above and below. A stub from above must end on a higher track than any
# other key's stub from below within PIN_PITCH of it.
def plan_tracks(above, below, trunks, order=None):
    keys = {}
    for pin in above + below:
        keys.setdefault(pin.key or pin.net, []).append(pin.x)
    for key, xs in trunks.items():
        keys.setdefault(key, []).extend(xs)
    spans = {key: (min(xs) - TRACK_END, max(xs) + TRACK_END) for key, xs in keys.items()}
    over = {key: set() for key in keys}
    for top in above:
        for low in below:
            if (low.key or low.net) != (top.key or top.net) and abs(low.x - top.x) < PIN_PITCH - 1e-6:
                over[low.key or low.net].add(top.key or top.net)
    if order:
        if sorted(order) != sorted(keys):
            raise LayoutError(f"track order {order} does not name the nets {sorted(keys)}")
        tracks = [[key] for key in order]
    else:
        tracks, left = [], set(keys)
        while left:
            done = {key for track in tracks for key in track}
            track = []
            for key in sorted(left, key=lambda key: (spans[key][0], key)):
                if over[key] - done:
                    continue
                if all(spans[key][0] > spans[other][1] + 0.14 or spans[other][0] > spans[key][1] + 0.14
                       for other in track):
                    track.append(key)
            if not track:
                raise LayoutError(f"the channel has a cycle among {sorted(left)}")
            tracks.append(track)
            left -= set(track)
    rank = {key: n for n, track in enumerate(tracks) for key in track}
    for key in keys:
        for higher in over[key]:
            if rank[higher] >= rank[key]:
                raise LayoutError(f"the track of {higher} must lie above that of {key}")
    return tracks, rank, spans


def route(canvas, above, below, trunks, y_top, order=None, drops=None):
    """Tracks from y_top down; returns {key: track y} and {key: span}."""
    tracks, rank, spans = plan_tracks(above, below, trunks, order)
    drops = drops or {}
    level = {key: snap(y_top - n * TRACK_PITCH) for key, n in rank.items()}
    for key, (x0, x1) in spans.items():
        x0 = min([x0] + [x - TRACK_END for x in drops.get(key, [])])
        x1 = max([x1] + [x + TRACK_END for x in drops.get(key, [])])
        canvas.rect("met2", x0, level[key] - TRACK / 2, x1, level[key] + TRACK / 2)
    stubs(canvas, above, below, level)
    for key, xs in drops.items():
        for x in xs:
            via1(canvas, x, level[key])
    for key, xs in trunks.items():
        for x in xs:
            if any((pin.key or pin.net) == key and abs(pin.x - x) < 0.45 for pin in above + below):
                raise LayoutError(f"the trunk of {key} at x {x:g} lands on a via")
            via2(canvas, x, level[key])
    return level, spans


def channel_depth(above, below, trunks, order=None):
    tracks, _, _ = plan_tracks(above, below, trunks, order)
    return (len(tracks) - 1) * TRACK_PITCH


def stubs(canvas, above, below, level):
    vias = {}
    for pins, sign in ((above, 1), (below, -1)):
        for pin in pins:
            key = pin.key or pin.net
            y = level[key]
            near = [x for x in vias.get(key, []) if abs(x - pin.x) < VIA + 0.17 + 1e-6]
            if near:
                # two stubs of one net this close share one via, for via.2
                low = min(near[0] - VIA_PAD[0] / 2, pin.x - STUB / 2)
                high = max(near[0] + VIA_PAD[0] / 2, pin.x + STUB / 2)
                canvas.rect("met1", low, y - VIA_PAD[1] / 2, high, y + VIA_PAD[1] / 2)
            else:
                via1(canvas, pin.x, y)
                vias.setdefault(key, []).append(pin.x)
            canvas.rect("met1", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, y + sign * VIA_PAD[1] / 2)


def free_x(low, high, avoid, keep_off, pitch=TRUNK_PITCH):
    """A grid point in [low, high], nearest its middle, clear of the vias at avoid and pitch clear of keep_off."""
    steps = int(round((high - low) / 0.05))
    candidates = sorted((snap(low + k * 0.05) for k in range(steps + 1)), key=lambda x: abs(x - (low + high) / 2))
    for x in candidates:
        if all(abs(x - other) >= 0.45 - 1e-6 for other in avoid) and all(abs(x - other) >= pitch - 1e-6 for other in keep_off):
            return x
    return None


class MirrorChannel:
    """The channel between the mirrored P and N rows.

    Each piece of a net on one half shares a track with its mirror piece on
    the other half, so both halves carry equal wiring. A net's pieces in the
    P and N groups of tracks are joined by a met3 jumper, and a cross-coupled
    pair crosses the axis on two crossover tracks between VSS shields, each
    fed by the mirrored jumpers.
    """

    def __init__(self, above, below, partner, trunks, axis_gap):
        self.partner, self.pins = partner, []
        for group, pins in (("p", above), ("n", below)):
            for pin in pins:
                pin.key = self.key(pin.net, group, pin.x)
                self.pins.append((group, pin))
        for group, pin in self.pins:
            twin = self.partner.get(pin.net, pin.net)
            if not any(other.net == twin and g == group and abs(other.x + pin.x) < 1e-6 for g, other in self.pins):
                raise LayoutError(f"the pin of {pin.net} at x {pin.x:g} has no mirror image of {twin}")
        right = {pin.net for group, pin in self.pins if pin.x > 0}
        left = {pin.net for group, pin in self.pins if pin.x < 0}
        self.crossing = sorted(net for net in right & left if self.partner.get(net, net) != net)
        self.pairs = []
        for net in self.crossing:
            if self.partner[net] not in [n for pair in self.pairs for n in pair]:
                self.pairs.append((net, self.partner[net]))
        self._verticals(trunks, axis_gap)
        self._levels()

    def key(self, net, group, x):
        if self.partner.get(net, net) == net:
            return f"{net}.{group}"
        return f"{net}.{group}.{'R' if x > 0 else 'L'}"

    def mirror(self, key):
        parts = key.split(".")
        net = self.partner.get(parts[0], parts[0])
        if len(parts) == 2:
            return key
        return f"{net}.{parts[1]}.{'L' if parts[2] == 'R' else 'R'}"

    def _verticals(self, trunks, axis_gap):
        """Right-half met3 verticals: jumpers between groups and trunks from above."""
        keys = {}
        for group, pin in self.pins:
            keys.setdefault(pin.key, []).append(pin.x)
        self.keys = keys
        wanted = []
        for net, (group, x) in trunks.items():
            key = f"{net}.{group}" if self.partner.get(net, net) == net else f"{net}.{group}.R"
            wanted.append({"name": net, "lands": [key], "from_above": True, "x": x})
        for net in sorted({pin.net for _, pin in self.pins}):
            if self.partner.get(net, net) == net:
                lands = [key for key in (f"{net}.p", f"{net}.n") if key in keys]
                if len(lands) > 1:
                    wanted.append({"name": net, "lands": lands, "from_above": False, "x": None})
                continue
            lands = [key for key in (f"{net}.p.R", f"{net}.n.R") if key in keys]
            if net in self.crossing:
                lands.append(f"{net}.x")
            if len(lands) > 1:
                wanted.append({"name": net, "lands": lands, "from_above": False, "x": None})
        taken = [vertical["x"] for vertical in wanted if vertical["x"] is not None]
        for vertical in wanted:
            avoid = [x for land in vertical["lands"] for x in keys.get(land, []) if x > 0]
            if vertical["x"] is not None:
                if any(abs(vertical["x"] - x) < 0.45 for x in avoid):
                    raise LayoutError(f"the trunk of {vertical['name']} lands on a via")
                continue
            low, high = max(axis_gap, min(avoid) - 1.0), max(avoid) + 1.0
            x = free_x(low, high, avoid, taken + [-t for t in taken], TRUNK_PITCH)
            if x is None or x < axis_gap:
                raise LayoutError(f"no room for the met3 vertical of {vertical['name']}")
            vertical["x"] = x
            taken.append(x)
        self.verticals = wanted

    def span(self, key):
        xs = list(self.keys.get(key, []))
        xs += [v["x"] for v in self.verticals if key in v["lands"]]
        return min(xs) - TRACK_END, max(xs) + TRACK_END

    def _levels(self):
        """Left-edge packing of right-half spans, P group first, then crossovers, then the N group."""
        self.rows = []
        for group in ("p", "n"):
            spans = {}
            for key in self.keys:
                if key.split(".")[1] != group:
                    continue
                low, high = self.span(key)
                if len(key.split(".")) == 2:
                    spans[key] = (0.0, high)
                elif key.endswith(".R"):
                    if low < 0.07:
                        raise LayoutError(f"{key} reaches the axis")
                    spans[key] = (low, high)
            rows, left = [], set(spans)
            while left:
                row = []
                for key in sorted(left, key=lambda key: (spans[key][0], key)):
                    if all(spans[key][0] > spans[other][1] + 0.14 or spans[other][0] > spans[key][1] + 0.14
                           for other in row):
                        row.append(key)
                rows.append(row)
                left -= set(row)
            if group == "n":
                self.rows.append(["shield"])
            self.rows += rows
            if group == "p":
                for a, b in self.pairs:
                    self.rows += [["shield"], [f"{a}.x"], [f"{b}.x"]]

    def depth(self):
        return (len(self.rows) - 1) * TRACK_PITCH

    def draw(self, canvas, y_top, shield_x, above, below):
        """Draw at y_top; above and below are the pins in place, at the x they had when planned."""
        for group, pins in (("p", above), ("n", below)):
            for pin in pins:
                pin.key = self.key(pin.net, group, pin.x)
        level = {}
        for n, row in enumerate(self.rows):
            y = snap(y_top - n * TRACK_PITCH)
            for key in row:
                if key == "shield":
                    canvas.rect("met2", -shield_x - TRACK_END, y - TRACK / 2, shield_x + TRACK_END, y + TRACK / 2)
                    via1(canvas, -shield_x, y)
                    via1(canvas, shield_x, y)
                    continue
                level[key] = y
                level[self.mirror(key)] = y
        for key, y in level.items():
            if key.endswith(".x"):
                continue
            low, high = self.span(key if not key.endswith(".L") else self.mirror(key))
            if key.endswith(".L"):
                low, high = -high, -low
            elif len(key.split(".")) == 2:
                low = -high
            canvas.rect("met2", low, y - TRACK / 2, high, y + TRACK / 2)
        for a, b in self.pairs:
            # crossovers, each from a net's right jumper to its left one (the partner's right one mirrored)
            xa = next(v["x"] for v in self.verticals if v["name"] == a and not v["from_above"])
            xb = next(v["x"] for v in self.verticals if v["name"] == b and not v["from_above"])
            for net, right, left in ((a, xa, xb), (b, xb, xa)):
                y = level[f"{net}.x"]
                canvas.rect("met2", -left - TRACK_END, y - TRACK / 2, right + TRACK_END, y + TRACK / 2)
        stubs(canvas, above, below, level)
        self.level = level
        self.trunk_x = {}
        for vertical in self.verticals:
            for sign in (1, -1):
                x = sign * vertical["x"]
                lands = [land if sign > 0 or land.endswith(".x") else self.mirror(land) for land in vertical["lands"]]
                if sign < 0 and vertical["lands"][-1].endswith(".x"):
                    lands[-1] = f"{self.partner[vertical['name']]}.x"
                ys = []
                for land in lands:
                    via2(canvas, x, level[land])
                    ys.append(level[land])
                if vertical["from_above"]:
                    self.trunk_x.setdefault(vertical["name"], []).append((x, ys[0]))
                else:
                    canvas.rect("met3", x - TRUNK / 2, min(ys) - VIA2_M3 / 2, x + TRUNK / 2, max(ys) + VIA2_M3 / 2)
        return level


# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------
def tap_bar(canvas, kind, x0, y0, x1, y1):
    """A contacted tap bar; kind is 'n' or 'p'."""
    canvas.rect("tap", x0, y0, x1, y1)
    canvas.rect("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    canvas.rect("li", x0, y0, x1, y1)
    canvas.rect("met1", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        cy = (y0 + y1) / 2
        for cx in cut_positions(x0 + TAP_CUT, x1 - TAP_CUT, CUT, LICON_SPACE):
            canvas.box("licon", cx, cy, CUT, CUT)
        for cx in cut_positions(x0 + TAP_CUT, x1 - TAP_CUT, CUT, MCON_SPACE):
            canvas.box("mcon", cx, cy, CUT, CUT)
    else:
        cx = (x0 + x1) / 2
        for cy in cut_positions(y0 + TAP_CUT, y1 - TAP_CUT, CUT, LICON_SPACE):
            canvas.box("licon", cx, cy, CUT, CUT)
        for cy in cut_positions(y0 + TAP_CUT, y1 - TAP_CUT, CUT, MCON_SPACE):
            canvas.box("mcon", cx, cy, CUT, CUT)


def tap_ring(canvas, kind, x0, y0, x1, y1, bars=()):
    """Tap bars around a box, outer edge on the box, with more horizontal bars centred at bars."""
    t = TAP_HEIGHT
    tap_bar(canvas, kind, x0, y0, x1, y0 + t)
    tap_bar(canvas, kind, x0, y1 - t, x1, y1)
    for y in bars:
        tap_bar(canvas, kind, x0, y - t / 2, x1, y + t / 2)
    levels = sorted([y0 + t, y1 - t] + [edge for y in bars for edge in (y - t / 2, y + t / 2)])
    for low, high in zip(levels[::2], levels[1::2]):
        tap_bar(canvas, kind, x0, low, x0 + t, high)
        tap_bar(canvas, kind, x1 - t, low, x1, high)



# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The main rows are mirrored about x = 0: each right-hand strip has a
# left-hand twin made of the PARTNER devices with its fingers reversed.
# The shared tail, clock inverter and NAND sit in a service row above the
# VDD rail, so that no one-sided wiring runs beside the differential nets.
PARTNER = {
    "XMRB": "XMRA", "XMNP": "XMNN", "XMPP": "XMPN", "XMCP": "XMCN", "XMXP": "XMXN",
    "XMRN": "XMSN", "XMRP": "XMSP", "XMQN1": "XMBN1", "XMQN2": "XMBN2",
    "XMQP1": "XMBP1", "XMQP2": "XMBP2", "XMIN": "XMIP", "XMB": "XMA",
}
NET_PARTNER = {"PREN": "PREP", "XP": "XN", "LATP": "LATN", "R": "S", "OUT": "OUTB", "QM": "BM", "INP": "INN"}
NET_PARTNER.update({b: a for a, b in list(NET_PARTNER.items())})

# input pair: ABBA over BAAB in two-finger units, a dummy at each end
PAIR_ROWS = [("TAIL", [DUMMY, "XMA", "XMA", "XMB", "XMB", "XMB", "XMB", "XMA", "XMA", DUMMY]),
             ("TAIL", [DUMMY, "XMB", "XMB", "XMA", "XMA", "XMA", "XMA", "XMB", "XMB", DUMMY])]

# latch injection pair on the axis: XMIP left, XMIN right, a dummy at each end.
# It is mirrored, not common centroid, because interleaving it would take
# PREP and PREN across the axis and load them unequally.
INJECTION = ("VSS", [DUMMY, "XMIP", "XMIP", "XMIN", "XMIN", DUMMY])

# right-hand half, (start net, fingers) from the axis outwards
P_SIDE = [("XP", ["XMXP", "XMCP"]), ("LATP", ["XMPP"]), ("R", ["XMRP"]), ("OUT", ["XMQP2", "XMQP1"])]
N_SIDE = [("PREN", ["XMRB"]), ("XP", ["XMNP"]), ("R", ["XMRN"]), ("OUT", ["XMQN1", "XMQN2"])]

# service row, (left of the axis, right of it), each strip read left to right
SERVICE_P = ([("VDD", ["XMKP"]), ("VDD", ["XMT1"])], [("TAIL", ["XMT2"]), ("VDD", ["XMTP1", "XMTP2"])])
SERVICE_N = ([("VSS", ["XMKN"]), ("VSS", ["XMTD"])], [("TAILB", ["XMTN1", "XMTN2"])])

# drawn when the schematic has them
OPTIONAL = {"XMTD"}

PORTS = ["INP", "INN", "CLK", "SPD", "OUT", "OUTB", "VDD", "VSS"]


class Plan:
    def __init__(self, devices):
        self.devices = devices
        self.counts, self.uses, self.gates = {}, {}, set()
        for device in devices.values():
            for net in (device.d, device.s):
                self.uses[net] = self.uses.get(net, 0) + 1
            self.gates.add(device.g)
        for _, names in PAIR_ROWS + [INJECTION]:
            self._count(names)
        for side in (P_SIDE, N_SIDE):
            for _, names in side:
                self._count(names)
                self._count([PARTNER[name] for name in names])
        for slots in (SERVICE_P, SERVICE_N):
            for slot in slots:
                for _, names in slot:
                    self._count(names)
        unknown = sorted(set(devices) - set(self.counts))
        if unknown:
            raise LayoutError(f"the layout does not know {', '.join(unknown)}")
        missing = sorted(set(self.counts) - set(devices) - OPTIONAL)
        if missing:
            raise LayoutError(f"the schematic has no {', '.join(missing)}")
        for right, left in PARTNER.items():
            a, b = devices[right], devices[left]
            if (a.model, a.w, a.l) != (b.model, b.w, b.l):
                raise LayoutError(f"{right} and {left} are mirrored but differ: "
                                  f"{a.model} {a.w:g}/{a.l:g} against {b.model} {b.w:g}/{b.l:g}")

    def present(self, entries):
        """The strips whose devices the schematic has; a strip of optional devices may be absent."""
        return [(start, names) for start, names in entries
                if not all(name in OPTIONAL and name not in self.devices for name in names if name != DUMMY)]

    def _count(self, names):
        for name in names:
            if name != DUMMY:
                self.counts[name] = self.counts.get(name, 0) + 1

    def contacted(self, net):
        """False for a node between two series devices that nothing else touches."""
        return self.uses.get(net, 0) != 2 or net in self.gates or net in PORTS

    def strip(self, start, names, rail, gate_side, well, model):
        fingers = self.chain(start, names)
        for finger in fingers:
            if finger.name:
                device = self.devices[finger.name]
                if device.model != model:
                    raise LayoutError(f"{finger.name} is {device.model}, but its place is drawn for {model}")
                if device.b != well:
                    raise LayoutError(f"{finger.name} has its body on {device.b}, but it sits in a well on {well}")
        return Strip(fingers, rail, gate_side, self.contacted)

    def chain(self, start, names):
        fingers, net = [], start
        for name in names:
            if name == DUMMY:
                fingers.append(Finger("", net, net, net, 0.0, 0.0))
                continue
            device = self.devices[name]
            if device.s == net:
                right = device.d
            elif device.d == net:
                right = device.s
            else:
                raise LayoutError(f"{name} ({device.d} {device.g} {device.s}) does not continue the strip at {net}")
            parts = self.counts[name]
            width = snap(device.w / parts)
            if abs(width * parts - device.w) > 0.002 * device.w:
                raise LayoutError(f"{name}: W {device.w:g} does not split into {parts} fingers on the grid")
            if width < MIN_WIDTH - 1e-9:
                raise LayoutError(f"{name}: W {device.w:g} in {parts} fingers gives {width:g}, under {MIN_WIDTH}")
            fingers.append(Finger(name, device.g, net, right, width, device.l))
            net = right
        real = [finger for finger in fingers if finger.name]
        for finger in fingers:
            if not finger.name:
                finger.w, finger.l = real[0].w, real[0].l
        return fingers

    def twin(self, start, names):
        """The left-hand twin of a right-hand strip: partner devices, fingers reversed."""
        end = self.chain(start, names)[-1].right
        return NET_PARTNER.get(end, end), [PARTNER.get(name, name) for name in reversed(names)]


def place_row(canvas, strips, xs, baseline, flip):
    """Place strips at their left edges; returns their pins and heads in place."""
    sign = -1 if flip else 1
    down, up, heads = [], [], []
    for strip, x in zip(strips, xs):
        canvas.place(strip.canvas, x, baseline, flip)
        down += [Pin(p.net, snap(p.x + x), snap(baseline + sign * p.y)) for p in strip.pins]
        up += [Pin(p.net, snap(p.x + x), snap(baseline + sign * p.y)) for p in strip.up_pins]
        heads += [(snap(h[0] + x), snap(baseline + sign * h[3])) for h in strip.heads]
    return down, up, heads


def mirrored_row(right, left, middle=None):
    """Left edges of a row's strips, the twins mirrored about x = 0."""
    strips, xs = [], []
    x = STRIP_GAP / 2
    if middle:
        strips.append(middle)
        xs.append(-middle.length / 2)
        x = middle.length / 2 + STRIP_GAP
    for r, l in zip(right, left):
        if abs(r.length - l.length) > 1e-6:
            raise LayoutError(f"the twins {r.names()} and {l.names()} differ in length")
        strips += [r, l]
        xs += [x, -x - l.length]
        x += r.length + STRIP_GAP
    return strips, [snap(x) for x in xs]


def split_row(left, right):
    """Left edges of strips packed outwards from the axis: left ones to its left, right ones to its right."""
    strips, xs = [], []
    x = -STRIP_GAP / 2
    for strip in reversed(left):
        x -= strip.length
        strips.append(strip)
        xs.append(x)
        x -= STRIP_GAP
    x = STRIP_GAP / 2
    for strip in right:
        strips.append(strip)
        xs.append(x)
        x += strip.length + STRIP_GAP
    return strips, [snap(x) for x in xs]


def rail_stubs(canvas, pins, y):
    for pin in pins:
        canvas.rect("met1", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, y)


def implant(canvas, layer, strips, xs, baseline, flip):
    """One implant over a row's diffusion; returns the row's widest W."""
    sign = -1 if flip else 1
    x0 = min(xs) - IMPLANT
    x1 = max(x + s.length for s, x in zip(strips, xs)) + IMPLANT
    w = max(s.w for s in strips)
    canvas.rect(layer, x0, baseline - sign * IMPLANT, x1, baseline + sign * (w + IMPLANT))
    return w


def rail_reach(heads, baseline, w, below):
    """How far a row's rail side reaches beyond its diffusion edge: endcaps or rail-side heads."""
    far = [abs(y - baseline) + CUT / 2 + NPC_CUT for _, y in heads if (y < baseline) == below and abs(y - baseline) > w]
    return max([w + ENDCAP] + far)


def pair_keys(pins, row):
    """The pair's drain pins of each row get their own track; TAIL is shared."""
    for pin in pins:
        pin.key = pin.net if pin.net == "TAIL" else f"{pin.net}.{row}"
    return pins


def build(devices):
    plan = Plan(devices)
    canvas = Canvas()

    def strips(entries, rail, well, model):
        return [plan.strip(start, names, rail, "down", well, model) for start, names in entries]

    p_right = strips(P_SIDE, "VDD", "VDD", "pfet_01v8")
    p_left = strips([plan.twin(*entry) for entry in P_SIDE], "VDD", "VDD", "pfet_01v8")
    n_right = strips(N_SIDE, "VSS", "VSS", "nfet_01v8")
    n_left = strips([plan.twin(*entry) for entry in N_SIDE], "VSS", "VSS", "nfet_01v8")
    injection = plan.strip(*INJECTION, "VSS", "down", "VSS", "nfet_01v8")
    sp_left, sp_right = (strips(plan.present(slot), "VDD", "VDD", "pfet_01v8") for slot in SERVICE_P)
    sn_left, sn_right = (strips(plan.present(slot), "VSS", "VSS", "nfet_01v8") for slot in SERVICE_N)
    well = devices["XMA"].b
    if well not in ("TAIL", "VDD"):
        raise LayoutError(f"the input pair has its body on {well}; its well is drawn on TAIL or VDD")
    pair = [plan.strip(start, names, None, "up", well, "pfet_01v8_lvt") for start, names in PAIR_ROWS]
    if abs(pair[0].length - pair[1].length) > 1e-6:
        raise LayoutError("the two rows of the input pair differ in length")

    p_strips, p_xs = mirrored_row(p_right, p_left)
    n_strips, n_xs = mirrored_row(n_right, n_left, injection)
    sp_strips, sp_xs = split_row(sp_left, sp_right)
    sn_strips, sn_xs = split_row(sn_left, sn_right)
    length = pair[0].length
    pair_x = [-length / 2]

    # trunks beside the pair: PREN and INP on the right, PREP and INN mirrored
    ring_x = snap(length / 2 + RING_GAP + TAP_HEIGHT)
    x_pren = snap(ring_x + EXIT_GAP)
    x_inp = snap(x_pren + TRUNK_PITCH)
    row_half = max(max(x + s.length for s, x in zip(row, xs)) for row, xs in
                   ((p_strips, p_xs), (n_strips, n_xs), (sp_strips, sp_xs), (sn_strips, sn_xs)))
    half = snap(max(row_half, x_inp + TRUNK) + 0.9)
    outer = half + WELL_PTAP + TAP_HEIGHT

    # ---------------------------------------------------------------------------
    # Main rows and their mirrored channel
    # ---------------------------------------------------------------------------
    p_down, _, _ = place_row(Canvas(), p_strips, p_xs, 0.0, False)
    n_down, _, _ = place_row(Canvas(), n_strips, n_xs, 0.0, True)
    main = MirrorChannel(p_down, n_down, NET_PARTNER, {"PREN": ("n", x_pren), "CLK": ("p", None), "CLKB": ("n", None)},
                         axis_gap=TRUNK_PITCH / 2)
    y_track = -CHANNEL_GAP
    y_n = snap(y_track - main.depth() - CHANNEL_GAP)
    p_down, p_up, p_heads = place_row(canvas, p_strips, p_xs, 0.0, False)
    n_down, n_up, n_heads = place_row(canvas, n_strips, n_xs, y_n, True)
    main.draw(canvas, y_track, outer - TAP_HEIGHT / 2, p_down, n_down)
    npc_bands(canvas, p_heads + n_heads)
    p_w = implant(canvas, "psdm", p_strips, p_xs, 0.0, False)
    n_w = implant(canvas, "nsdm", n_strips, n_xs, y_n, True)
    y_vdd = snap(rail_reach(p_heads, 0.0, p_w, False) + RAIL_GAP + TAP_HEIGHT / 2)
    y_vss = snap(y_n - rail_reach(n_heads, y_n, n_w, True) - RAIL_GAP - TAP_HEIGHT / 2)
    rail_stubs(canvas, p_up, y_vdd)
    rail_stubs(canvas, n_up, y_vss)

    # ---------------------------------------------------------------------------
    # Service rows: tail, clock inverter and NAND
    # ---------------------------------------------------------------------------
    clk_x = [x for x, _ in main.trunk_x["CLK"]]
    clkb_x = [x for x, _ in main.trunk_x["CLKB"]]
    sp_w = max(s.w for s in sp_strips)
    y_sp = snap(y_vdd + TAP_HEIGHT / 2 + RAIL_GAP + sp_w + ENDCAP)            # service P diffusion top
    sp_down, sp_up, sp_heads = place_row(canvas, sp_strips, sp_xs, y_sp, True)
    sn_down, _, _ = place_row(Canvas(), sn_strips, sn_xs, 0.0, False)
    tails = [pin.x for pin in sp_down + place_row(Canvas(), pair, pair_x * 2, 0.0, False)[0] if pin.net == "TAIL"]
    x_tail = free_x(TRUNK_PITCH / 2, x_pren, tails + [-x for x in tails], clk_x + clkb_x + [-x_pren, x_pren])
    if x_tail is None:
        raise LayoutError("no room for the TAIL trunks")
    service_trunks = {"CLK": clk_x, "CLKB": clkb_x, "TAIL": [-x_tail, x_tail]}
    y_sn = snap(y_sp + 2 * CHANNEL_GAP + channel_depth(sn_down, sp_down, service_trunks))   # service N diffusion bottom
    sn_down, sn_up, sn_heads = place_row(canvas, sn_strips, sn_xs, y_sn, False)
    service_level, service_spans = route(canvas, sn_down, sp_down, service_trunks, y_sn - CHANNEL_GAP)
    npc_bands(canvas, sp_heads + sn_heads)
    implant(canvas, "psdm", sp_strips, sp_xs, y_sp, True)
    sn_w = implant(canvas, "nsdm", sn_strips, sn_xs, y_sn, False)
    y_bar = snap(y_sn + rail_reach(sn_heads, y_sn, sn_w, False) + RAIL_GAP + TAP_HEIGHT / 2)
    rail_stubs(canvas, sp_up, y_vdd)
    rail_stubs(canvas, sn_up, y_bar)
    well_top = snap(y_sp + HEAD_GAP + CUT + HEAD_POLY[1] + 0.05)             # over the service P heads
    for net in ("CLK", "CLKB"):
        for x, y in main.trunk_x[net]:
            canvas.rect("met3", x - TRUNK / 2, y - VIA2_M3 / 2, x + TRUNK / 2, service_level[net] + VIA2_M3 / 2)

    # ---------------------------------------------------------------------------
    # Input pair
    # ---------------------------------------------------------------------------
    middle_order = ["PREP.1", "PREN.1", "TAIL", "PREP.2", "PREN.2"]
    middle_trunks = {"PREP.1": [-x_pren], "PREP.2": [-x_pren], "PREN.1": [x_pren], "PREN.2": [x_pren],
                     "TAIL": [-x_tail, x_tail]}
    gate_trunks = {"INN": [-x_inp], "INP": [x_inp]}
    r1_down, r1_up, _ = place_row(Canvas(), [pair[0]], pair_x, 0.0, False)
    r2_down, r2_up, _ = place_row(Canvas(), [pair[1]], pair_x, 0.0, True)
    middle = channel_depth(pair_keys(r1_down, 1), pair_keys(r2_down, 2), middle_trunks, middle_order)
    top_depth = channel_depth([], r1_up, gate_trunks)
    bottom_depth = channel_depth(r2_up, [], gate_trunks)

    tail_well = snap(max(y_bar + TAP_HEIGHT / 2 + WELL_PTAP + 0.3, well_top + WELL_SPACE))
    tail_ring = snap(tail_well + WELL_DIFF)
    gate_gap = HEAD_GAP + CUT + M1_CUT_END + RAIL_GAP + VIA_PAD[1] / 2
    y_bottom_gates = snap(tail_ring + TAP_HEIGHT + GATE_TRACKS + bottom_depth)
    y_r2 = snap(y_bottom_gates + gate_gap + pair[1].w)
    y_mid = snap(y_r2 + CHANNEL_GAP + middle)
    y_r1 = snap(y_mid + CHANNEL_GAP)
    y_top_gates = snap(y_r1 + pair[0].w + gate_gap + top_depth)
    tail_top = snap(y_top_gates + GATE_TRACKS + TAP_HEIGHT)

    r1_down, r1_up, r1_heads = place_row(canvas, [pair[0]], pair_x, y_r1, False)
    r2_down, r2_up, r2_heads = place_row(canvas, [pair[1]], pair_x, y_r2, True)
    npc_bands(canvas, r1_heads + r2_heads)
    tail_bar = ring_x - TAP_HEIGHT / 2
    mid_level, _ = route(canvas, pair_keys(r1_down, 1), pair_keys(r2_down, 2), middle_trunks, y_mid, middle_order,
                         drops={"TAIL": [-tail_bar, tail_bar]} if well == "TAIL" else {})
    top_level, _ = route(canvas, [], r1_up, gate_trunks, y_top_gates)
    bottom_level, _ = route(canvas, r2_up, [], gate_trunks, y_bottom_gates)
    tap_ring(canvas, "n", -ring_x, tail_ring, ring_x, tail_top)
    x0, y0, x1, y1 = -length / 2, y_r2 - pair[1].w, length / 2, y_r1 + pair[0].w
    canvas.rect("psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    canvas.rect("lvtn", x0 - LVTN_GATE, y0 - LVTN_GATE, x1 + LVTN_GATE, y1 + LVTN_GATE)
    canvas.rect("nwell", -ring_x - WELL_DIFF, tail_well, ring_x + WELL_DIFF, tail_top + WELL_DIFF)

    # ---------------------------------------------------------------------------
    # Trunks from the pair
    # ---------------------------------------------------------------------------
    def trunk(x, y0, y1):
        canvas.rect("met3", x - TRUNK / 2, min(y0, y1) - VIA2_M3 / 2, x + TRUNK / 2, max(y0, y1) + VIA2_M3 / 2)

    # trunks and input links run over equal heights, so that each is its twin's mirror image
    for x, y in main.trunk_x["PREN"]:
        trunk(x, y, max(mid_level["PREN.1"], mid_level["PREP.1"]))
    for x in (-x_tail, x_tail):
        trunk(x, service_level["TAIL"], mid_level["TAIL"])
    gate_high = max(top_level["INN"], top_level["INP"])
    gate_low = min(bottom_level["INN"], bottom_level["INP"])
    trunk(-x_inp, gate_low, gate_high)
    trunk(x_inp, gate_low, gate_high)
    if well == "VDD":
        # the pair's ring reaches the VDD rail through two mirrored straps
        taken = [x_pren, x_tail] + [abs(x) for x in clk_x + clkb_x]
        x_vdd = free_x(TRUNK_PITCH, ring_x - TAP_HEIGHT, [], taken + [-x for x in taken])
        if x_vdd is None:
            raise LayoutError("no room for the straps from the pair's ring to VDD")
        for sign in (-1, 1):
            x, x_via = sign * x_vdd, sign * (x_vdd - 0.4)
            for y in (tail_ring + TAP_HEIGHT / 2, y_vdd):
                via1(canvas, x_via, y)
                canvas.rect("met2", x_via, y - VIA2_M2[1] / 2, x, y + VIA2_M2[1] / 2)
                via2(canvas, x, y)
            trunk(x, y_vdd, tail_ring + TAP_HEIGHT / 2)

    # ---------------------------------------------------------------------------
    # Wells, rails, ring and ports
    # ---------------------------------------------------------------------------
    canvas.rect("nwell", -half, -WELL_BELOW, half, well_top)
    tap_bar(canvas, "n", -half + WELL_DIFF, y_vdd - TAP_HEIGHT / 2, half - WELL_DIFF, y_vdd + TAP_HEIGHT / 2)
    y_top = snap(tail_top + WELL_DIFF + WELL_PTAP + TAP_HEIGHT)
    tap_ring(canvas, "p", -outer, snap(y_vss - TAP_HEIGHT / 2), outer, y_top, [y_bar])

    canvas.label("met1", "VDD", 0.0, y_vdd)
    canvas.label("met1", "VSS", 0.0, y_vss)
    canvas.label("met3", "INN", -x_inp, (gate_low + gate_high) / 2)
    canvas.label("met3", "INP", x_inp, (gate_low + gate_high) / 2)
    for net in ("CLK", "SPD"):
        x0, x1 = service_spans[net]
        canvas.label("met2", net, (x0 + x1) / 2, service_level[net])
    for net in ("OUT", "OUTB"):
        x0, x1 = main.span(f"{net}.n.R")
        canvas.label("met2", net, (x0 + x1) / 2, main.level[f"{net}.n.R"])
    return canvas


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def write(canvas, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP)
    for layer, x0, y0, x1, y1 in canvas.shapes:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in canvas.labels:
        number, datatype = LABEL[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core layout.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds" / f"{TOP}.gds")
    args = parser.parse_args()
    try:
        devices = flatten(read_subcircuits(SCHEMATIC), TOP)
        canvas = build(devices)
    except LayoutError as error:
        sys.exit(f"comparator.py: {error}")
    write(canvas, args.out)
    x0, y0, x1, y1 = canvas.extent()
    print(f"{args.out}: {len(devices)} devices, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
