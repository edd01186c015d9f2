# ---------------------------------------------------------------------------
# test_comparator_layout.py  comparator layout script, symmetry and refusals
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("comparator_layout", ROOT / "layout" / "comparator.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)
import rules  # noqa: E402  (layout/ is on the path once the script is loaded)


def copy_cells(folder, edit):
    """The comparator's SPICE files in folder, each passed through edit(name, text)."""
    paths = []
    for name in layout.SCHEMATIC:
        path = folder / Path(name).name
        path.write_text(edit(path.name, (ROOT / name).read_text()))
        paths.append(path)
    return paths


def resize(text, device, w, l):
    return re.sub(rf"^({device}\s.*?)\bw=\S+\s+l=\S+", rf"\g<1>w={w} l={l}", text, flags=re.M)


@pytest.fixture(scope="module")
def canvas():
    return layout.build(layout.read_sizes())


# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------
def test_every_port_is_labelled_on_metal(canvas):
    found = {}
    for layer, text, x, y in canvas.labels:
        on_metal = [s for s in canvas.shapes if s[0] == layer and s[1] <= x <= s[3] and s[2] <= y <= s[4]]
        assert on_metal, f"label {text} lies on no {layer} shape"
        found[text] = layer
    assert sorted(found) == sorted(layout.PORTS)


def test_everything_is_on_the_grid(canvas):
    for shape in canvas.shapes:
        for value in shape[1:]:
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, shape


def test_main_rows_are_mirror_images(canvas):
    """Below the VSS rail only the two crossovers at the axis are one-sided."""
    y_vss = next(y for _, text, _, y in canvas.labels if text == "VSS")
    key = lambda s: (s[0], round(s[1], 3), round(s[2], 3), round(s[3], 3), round(s[4], 3))
    below = {key(s) for s in canvas.shapes if s[2] < y_vss}
    crossing = layout.SWAP_X + max(layout.TRUNK, rules.VIA2_M2[0]) / 2 + 0.01
    for layer, x0, y0, x1, y1 in below:
        if max(abs(x0), abs(x1)) <= crossing:
            continue
        assert (layer, round(-x1, 3), y0, round(-x0, 3), y1) in below, (layer, x0, y0, x1, y1)


def test_trim_devices_are_mirror_images(canvas):
    """Above the pair the two arrays differ only in their wiring, never in a device."""
    y_trim = min(y for _, text, _, y in canvas.labels if text.startswith("TRIM"))
    key = lambda s: (s[0], round(s[1], 3), round(s[2], 3), round(s[3], 3), round(s[4], 3))
    front = {key(s) for s in canvas.shapes if s[2] > y_trim and s[0] in ("diff", "poly", "licon", "li", "lvtn", "psdm")}
    assert len(front) > 500
    for layer, x0, y0, x1, y1 in front:
        assert (layer, round(-x1, 3), y0, round(-x0, 3), y1) in front, (layer, x0, y0, x1, y1)


def test_every_trim_label_sits_left_of_the_axis(canvas):
    trims = [(text, x) for _, text, x, _ in canvas.labels if text.startswith("TRIM")]
    assert len(trims) == 7 and all(x < 0 for _, x in trims)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------
def test_an_unknown_device_fails(tmp_path):
    extra = "XMEXTRA XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
    edit = (lambda name, text: text.replace(".ends pecsar_latch", extra + ".ends pecsar_latch")
            if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="XMEXTRA"):
        layout.read_sizes(copy_cells(tmp_path, edit))


def test_a_missing_device_fails(tmp_path):
    edit = (lambda name, text: re.sub(r"^XMXN .*\n", "", text, flags=re.M)
            if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="XMXN"):
        layout.read_sizes(copy_cells(tmp_path, edit))


def test_unequal_twins_fail(tmp_path):
    edit = (lambda name, text: resize(text, "XMIN", 3, 0.5) if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="drawn alike but differ"):
        layout.read_sizes(copy_cells(tmp_path, edit))


def test_an_unreadable_size_fails(tmp_path):
    edit = (lambda name, text: resize(text, "XMRA", "{wreset}", 0.15) if name == "pecsar_preamp.spice" else text)
    with pytest.raises(layout.LayoutError, match="cannot read the size"):
        layout.read_sizes(copy_cells(tmp_path, edit))


def test_a_switch_of_no_whole_fingers_fails(tmp_path):
    edit = (lambda name, text: resize(resize(text, "XSP5", 4, 0.15), "XSN5", 4, 0.15)
            if name == "pecsar_trim.spice" else text)
    with pytest.raises(layout.LayoutError, match="XSN5 is not 4 fingers"):
        layout.build(layout.read_sizes(copy_cells(tmp_path, edit)))
