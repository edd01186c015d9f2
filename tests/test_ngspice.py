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


def test_printed_values_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\noffset_mv = 1.25\nron_0v1_ohm = 2.500000e+02\noffset_mv = -0.5\n")
    assert ngspice.printed(log, ["offset_mv", "ron_0v1_ohm"]) == {"offset_mv": -0.5, "ron_0v1_ohm": 250.0}


@pytest.mark.parametrize("text", ["offset_mv = \n", "offset_mv = nan-ish\n", "offset_mv = nan\n", "other = 1\n"])
def test_missing_or_garbled_value_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(log, ["offset_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(tmp_path / "none.log", ["offset_mv"])
