# ---------------------------------------------------------------------------
# test_ngspice.py  batch runs of the command benches
# ---------------------------------------------------------------------------
import pytest

from pecsar import ngspice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.op
.control
run
print v(b)
.endc
.end
"""


def test_clean_run_returns_its_cpu_time(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    assert ngspice.run(tmp_path, "divider.sp") >= 0
    assert "v(b) = 5.0" in (tmp_path / "divider.log").read_text()


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(DIVIDER.replace("r2 b 0 1k", "x1 b 0 no_such_cell"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "broken.sp")
    assert (tmp_path / "broken.log").exists()


def test_error_in_output_fails_despite_exit_status():
    assert ngspice.failed("Error: no such vector v(x)\n", "")
    assert ngspice.failed("", "stderr error: bad parameter\n")
    assert not ngspice.failed("Note: no errors here\n", "")
