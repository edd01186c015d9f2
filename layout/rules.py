# ---------------------------------------------------------------------------
# rules.py  SKY130 layers, design rules and drawing helpers of the layout scripts
# ---------------------------------------------------------------------------
"""Layers and rules of the SKY130 PDK that the layout scripts draw with, in um,
named by their rule in the PDK's periphery rules, and a canvas that draws
boxes, via stacks and labels into a gdstk cell."""
import gdstk

GRID = 0.005

# GDS layer and datatype
LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "hvi":   (75, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Front end
CUT         = 0.17    # licon.1, mcon.1
LICON_SPACE = 0.17    # licon.2
MCON_SPACE  = 0.19    # mcon.2
DIFF_CUT    = 0.06    # licon.5c, taken on every side
TAP_CUT     = 0.12    # licon.7
GATE_CUT    = 0.055   # licon.11
ENDCAP      = 0.13    # poly.8
GATE_SPACE  = 0.21    # poly.2
MIN_WIDTH   = 0.42    # difftap.2
IMPLANT     = 0.125   # nsd.5a, psd.5a
WELL_DIFF   = 0.18    # difftap.8, difftap.10
WELL_NDIFF  = 0.34    # difftap.9, n diffusion outside a well
WELL_PTAP   = 0.13    # difftap.11
WELL_WIDTH  = 0.84    # nwell.1
WELL_SPACE  = 1.27    # nwell.2a
LVTN_GATE   = 0.25    # lvtn.4b is 0.18
LI_CUT_END  = 0.08    # li.5
LI_LENGTH   = 0.35    # li.6 on a 0.17 wide column

# Thick oxide (5 V devices)
HV_GATE     = 0.50    # poly.7 on hvi, the shortest g5v0d10v5 gate
HV_DIFF     = 0.29    # difftap.14, hv diffusion width
HVI_DIFF    = 0.18    # hvi.4, hvi enclosure of hv diffusion
HVI_SPACE   = 0.70    # hvi.2a
HVI_WIDTH   = 0.60    # hvi.1
HV_DIFF_LV  = 0.30    # difftap.23 is hv to lv diffusion across the hvi edge

# Metals and vias
M1_CUT      = 0.03    # ct.4, mcon in met1
M1_CUT_END  = 0.06    # m1.5
VIA         = 0.15    # via.1a
VIA_SPACE   = 0.17    # via.2
VIA_PAD     = (0.26, 0.32)   # via.4a and via.5a, met1 pad around a via
VIA2        = 0.20    # via2.1a
VIA2_M2     = (0.37, 0.28)   # via2.4 and via2.4a
VIA2_M3     = 0.33    # m3.4
VIA3        = 0.20    # via3.1
VIA3_SPACE  = 0.20    # via3.2
VIA3_M3     = 0.50    # via3.5 and m3.6, a lone met3 pad around a via3
VIA3_M4     = 0.33    # m4.3, met4 pad around a via3
MET1_WIDTH  = 0.14    # m1.1
MET1_SPACE  = 0.14    # m1.2
MET2_WIDTH  = 0.14    # m2.1
MET2_SPACE  = 0.14    # m2.2
MET3_WIDTH  = 0.30    # m3.1
MET3_SPACE  = 0.30    # m3.2
MET4_WIDTH  = 0.30    # m4.1
MET4_SPACE  = 0.30    # m4.2

# MIM capacitor: capm is the top plate on met3, reached by via3 from met4
CAPM_WIDTH  = 1.00    # capm.1
CAPM_SPACE  = 0.84    # capm.2a
CAPM_M3     = 0.14    # capm.3, met3 bottom plate around capm
CAPM_VIA3   = 0.20    # capm.4, capm around via3
CAPM_VIA    = 0.14    # capm.5, capm to a via2 or via3 outside it


# Poly contacts of the drawn comparator
POLY_CUT    = (0.05, 0.08)   # licon.8 and licon.8a, poly around a poly licon
HEAD_GAP    = 0.30    # licon.14 is 0.19, licon.9 with psd.5a 0.235 to p diffusion
LICON_DIFF  = 0.19    # licon.14, poly licon to diffusion
NPC_CUT     = 0.10    # licon.15

# MIM capacitor, from the Magic deck
CAPM_M3_SPACE = 1.34  # capm.11, capm to unrelated met3

# Metal areas and via3 pads of the sampling switch
MET1_AREA   = 0.083   # m1.6
MET3_AREA   = 0.24    # m3.6
MET4_AREA   = 0.24    # m4.4a
VIA3_M3_END = 0.09    # via3.5, met3 around via3 on two opposite sides


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def cut_centres(low, high, size, space):
    """Centres of as many cuts of the given size and space as fit between low and high,
    centred between them."""
    count = max(1, int((high - low - size) / (size + space) + 1e-9) + 1)
    first = snap((low + high) / 2 - (count - 1) * (size + space) / 2)
    return [snap(first + k * (size + space)) for k in range(count)]


class Canvas:
    """Boxes and labels of one cell, written to GDS at the end."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYER:
            raise LayoutError(f"no layer {layer}")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def box(self, layer, x, y, width, height):
        """A box of the given size centred on (x, y)."""
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        if layer not in LABEL:
            raise LayoutError(f"no label layer for {layer}")
        self.labels.append((layer, text, snap(x), snap(y)))

    def via1(self, x, y):
        """A via between met1 and met2, its pads long across each other."""
        self.box("via", x, y, VIA, VIA)
        self.box("met1", x, y, *VIA_PAD)
        self.box("met2", x, y, VIA_PAD[1], VIA_PAD[0])

    def via2(self, x, y, met3=VIA2_M3):
        """A via2 between met2 and met3, with a square met3 pad of side met3."""
        self.box("via2", x, y, VIA2, VIA2)
        self.box("met2", x, y, *VIA2_M2)
        self.box("met3", x, y, met3, met3)

    def implant(self, layer, boxes, left=None):
        """One implant over a row of diffusions, since nsd.1 and psd.1 forbid gaps under 0.38."""
        x0 = min(b[0] for b in boxes) - IMPLANT if left is None else left
        self.rect(layer, x0, min(b[1] for b in boxes) - IMPLANT,
                  max(b[2] for b in boxes) + IMPLANT, max(b[3] for b in boxes) + IMPLANT)

    def contact_column(self, x, low, high, width, length=0.0):
        """licon, li, mcon and a met1 strip of the given width on a diffusion from low to
        high at x, the met1 at least length long; returns the met1's two ends."""
        licons = cut_centres(low + DIFF_CUT, high - DIFF_CUT, CUT, LICON_SPACE)
        for y in licons:
            self.box("licon", x, y, CUT, CUT)
        li_low, li_high = licons[0] - CUT / 2 - LI_CUT_END, licons[-1] + CUT / 2 + LI_CUT_END
        if li_high - li_low < LI_LENGTH:
            li_low, li_high = (li_low + li_high - LI_LENGTH) / 2, (li_low + li_high + LI_LENGTH) / 2
        self.rect("li", x - CUT / 2, li_low, x + CUT / 2, li_high)
        mcons = cut_centres(li_low, li_high, CUT, MCON_SPACE)
        for y in mcons:
            self.box("mcon", x, y, CUT, CUT)
        m1_low, m1_high = mcons[0] - CUT / 2 - M1_CUT_END, mcons[-1] + CUT / 2 + M1_CUT_END
        if m1_high - m1_low < length:
            m1_low, m1_high = (m1_low + m1_high - length) / 2, (m1_low + m1_high + length) / 2
        self.rect("met1", x - width / 2, m1_low, x + width / 2, m1_high)
        return m1_low, m1_high

    def via_stack(self, x, y, low, high):
        """Cuts and pads from metal low up to metal high at (x, y), each cut alone."""
        stack = [("li", "mcon", "met1", CUT, 0.0, M1_CUT_END),
                 ("met1", "via", "met2", VIA, VIA_PAD[0] - VIA, 0.055),
                 ("met2", "via2", "met3", VIA2, VIA2_M2[0] - VIA2, (VIA2_M3 - VIA2) / 2),
                 ("met3", "via3", "met4", VIA3, (VIA3_M3 - VIA3) / 2, (VIA3_M4 - VIA3) / 2)]
        names = [step[0] for step in stack] + ["met4"]
        if low not in names or high not in names or names.index(low) >= names.index(high):
            raise LayoutError(f"no via stack from {low} to {high}")
        for below, cut, above, size, pad_below, pad_above in stack[names.index(low):names.index(high)]:
            self.box(cut, x, y, size, size)
            side = max(size + 2 * pad_below, size + 2 * M1_CUT) if below != "li" else size + 2 * LI_CUT_END
            self.box(below, x, y, side, side)
            self.box(above, x, y, size + 2 * pad_above, size + 2 * pad_above)

    def place(self, other, dx=0.0, dy=0.0, mirror_x=False, mirror_y=False):
        """The shapes of another canvas, mirrored about its own axes and then moved."""
        sx = -1 if mirror_x else 1
        sy = -1 if mirror_y else 1
        for layer, x0, y0, x1, y1 in other.shapes:
            self.rect(layer, sx * x0 + dx, sy * y0 + dy, sx * x1 + dx, sy * y1 + dy)

    def extent(self, *layers):
        chosen = [shape for shape in self.shapes if not layers or shape[0] in layers]
        if not chosen:
            raise LayoutError("nothing drawn on " + (", ".join(layers) or "any layer"))
        return (min(s[1] for s in chosen), min(s[2] for s in chosen),
                max(s[3] for s in chosen), max(s[4] for s in chosen))

    def write(self, name, path):
        """One GDS cell of every box and label."""
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in self.shapes:
            number, kind = LAYER[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        for layer, text, x, y in self.labels:
            number, kind = LABEL[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))
        library.write_gds(str(path))
        return cell
