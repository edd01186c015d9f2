# ---------------------------------------------------------------------------
# test_comparator_layout.py  comparator layout script, sizes and refusals
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("comparator_layout", ROOT / "layout" / "comparator.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def copy_cells(folder, edit=None):
    """The comparator's four SPICE files in folder, each passed through edit(name, text)."""
    paths = []
    for name in layout.SCHEMATIC:
        text = (ROOT / name).read_text()
        path = folder / Path(name).name
        path.write_text(edit(path.name, text) if edit else text)
        paths.append(str(path))
    return paths


def resize(text, device, w, l):
    return re.sub(rf"^({device}\s.*?)\bw=\S+\s+l=\S+", rf"\g<1>w={w} l={l}", text, flags=re.M)


def devices(paths):
    return layout.flatten(layout.read_subcircuits(paths), layout.TOP)


# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------
def test_every_port_is_labelled_on_metal():
    canvas = layout.build(devices(layout.SCHEMATIC))
    found = {}
    for layer, text, x, y in canvas.labels:
        on_metal = [s for s in canvas.shapes if s[0] == layer and s[1] <= x <= s[3] and s[2] <= y <= s[4]]
        assert on_metal, f"label {text} lies on no {layer} shape"
        found[text] = layer
    assert sorted(found) == sorted(layout.PORTS)


def test_a_smaller_pair_is_a_rerun(tmp_path):
    edit = (lambda name, text: resize(resize(text, "XMA", 15, 1), "XMB", 15, 1)
            if name == "pecsar_preamp.spice" else text)
    parts = devices(copy_cells(tmp_path, edit))
    plan = layout.Plan(parts)
    widths = {finger.w for finger in plan.chain(*layout.PAIR_ROWS[0]) if finger.name}
    assert widths == {15 / 8}
    layout.build(parts)


def test_twins_are_mirror_images():
    parts = devices(layout.SCHEMATIC)
    plan = layout.Plan(parts)
    for start, names in layout.P_SIDE + layout.N_SIDE:
        right = plan.chain(start, names)
        left = plan.chain(*plan.twin(start, names))
        assert [f.l for f in right] == [f.l for f in reversed(left)]
        assert [layout.NET_PARTNER.get(f.gate, f.gate) for f in right] == [f.gate for f in reversed(left)]


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------
def test_an_unknown_device_fails(tmp_path):
    extra = "XMEXTRA XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
    edit = (lambda name, text: text.replace(".ends pecsar_latch", extra + ".ends pecsar_latch")
            if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="does not know XMEXTRA"):
        layout.build(devices(copy_cells(tmp_path, edit)))


def test_a_missing_device_fails(tmp_path):
    edit = (lambda name, text: re.sub(r"^XMXN .*\n", "", text, flags=re.M)
            if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="no XMXN"):
        layout.build(devices(copy_cells(tmp_path, edit)))


def test_unequal_twins_fail(tmp_path):
    edit = (lambda name, text: resize(text, "XMIN", 3, 0.5) if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="mirrored but differ"):
        layout.build(devices(copy_cells(tmp_path, edit)))


def test_a_finger_under_the_minimum_width_fails(tmp_path):
    edit = (lambda name, text: resize(resize(text, "XMA", 3, 1), "XMB", 3, 1)
            if name == "pecsar_preamp.spice" else text)
    with pytest.raises(layout.LayoutError, match="under 0.42"):
        layout.build(devices(copy_cells(tmp_path, edit)))


def test_an_unreadable_size_fails(tmp_path):
    edit = (lambda name, text: resize(text, "XMRA", "{wreset}", 0.15) if name == "pecsar_preamp.spice" else text)
    with pytest.raises(layout.LayoutError, match="cannot read the size"):
        devices(copy_cells(tmp_path, edit))


def test_a_changed_connection_fails(tmp_path):
    edit = (lambda name, text: re.sub(r"^(XMNP\s+\S+\s+\S+\s+)XP\b", r"\g<1>XN", text, flags=re.M)
            if name == "pecsar_latch.spice" else text)
    with pytest.raises(layout.LayoutError, match="does not continue the strip"):
        layout.build(devices(copy_cells(tmp_path, edit)))
