# ---------------------------------------------------------------------------
# test_sample_switch_layout.py  sampling switch layout script and its refusals
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sample_switch_layout", ROOT / "layout" / "sample_switch.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def edited(tmp_path, pattern, replacement):
    text = re.sub(pattern, replacement, layout.SCHEMATIC.read_text(), flags=re.M)
    path = tmp_path / layout.SCHEMATIC.name
    path.write_text(text)
    return path


def test_wire_estimates_are_not_drawn():
    devices = layout.read_schematic()
    assert not [name for name in devices if name.upper().startswith("CW")]
    assert devices["XM8"].model == "nfet_g5v0d10v5"
    assert (devices["XCB"].w, devices["XCB"].l) == (12, 12)


def test_every_port_is_labelled_on_metal():
    canvas = layout.build(layout.read_schematic())
    found = set()
    for layer, text, x, y in canvas.labels:
        assert [s for s in canvas.shapes if s[0] == layer and s[1] <= x <= s[3] and s[2] <= y <= s[4]], text
        found.add(text)
    assert found == set(layout.PORTS)


def test_a_thin_cascode_is_refused(tmp_path):
    path = edited(tmp_path, r"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(layout.LayoutError, match="thick oxide"):
        layout.build(layout.read_schematic(path))


def test_a_rewired_device_is_refused(tmp_path):
    path = edited(tmp_path, r"^(XM6\s+DRIVE\s+GATE\s+)BOTTOM", r"\1VSS")
    with pytest.raises(layout.LayoutError, match="XM6 joins DRIVE and VSS"):
        layout.build(layout.read_schematic(path))


def test_a_new_device_needs_a_place(tmp_path):
    path = edited(tmp_path, r"^(\.ends)", "XM17 LATE SE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\\1")
    with pytest.raises(layout.LayoutError, match="no place for XM17"):
        layout.build(layout.read_schematic(path))
