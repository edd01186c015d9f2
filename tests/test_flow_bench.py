# ---------------------------------------------------------------------------
# test_flow_bench.py  report reading of the sequencer's flow bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from pecsar import flow_bench
from pecsar.flow_bench import ReportError

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()


def without_section(text, title):
    """The report with one section cut out."""
    parts = text.split("\n" + "=" * 74 + "\n")
    return ("\n" + "=" * 74 + "\n").join(part for part in parts if not part.startswith(title + "\n"))


# ---------------------------------------------------------------------------
# Slacks
# ---------------------------------------------------------------------------
def test_known_slacks_are_read():
    body = flow_bench.sections(TIMING)["slow report_checks -path_delay max"]
    assert flow_bench.path_slacks(body, "slow", "max") == [97.119, 0.478]


def test_worst_setup_lies_in_the_first_corner():
    # slow 0.478 against fast 1.355, slow listed first
    assert flow_bench.worst_slack(TIMING, "max") == (0.478, "slow")


def test_worst_hold_lies_in_the_second_corner():
    # slow 0.614 against fast 0.124, fast listed second
    assert flow_bench.worst_slack(TIMING, "min") == (0.124, "fast")


def test_violated_slack_is_negative():
    text = TIMING.replace("0.124   slack (MET)", "-0.250   slack (VIOLATED)")
    assert flow_bench.worst_slack(text, "min") == (-0.25, "fast")


def test_miss_below_the_last_digit_stays_negative():
    text = TIMING.replace("0.124   slack (MET)", "-0.000   slack (VIOLATED)")
    assert flow_bench.worst_slack(text, "min") == (-0.001, "fast")


@pytest.mark.parametrize("old, new", [
    ("0.124   slack (MET)", "-0.124   slack (MET)"),
    ("0.124   slack (MET)", "0.124   slack (VIOLATED)"),
    ("Path Type: min\nCorner: fast", "Path Type: min\nCorner: slow"),
    ("Path Type: min\nCorner: fast", "Path Type: max\nCorner: fast"),
])
def test_contradicting_path_fails(old, new):
    with pytest.raises(ReportError):
        flow_bench.worst_slack(TIMING.replace(old, new, 1), "min")


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        flow_bench.worst_slack((CASES / "flow_timing_garbled.rpt").read_text(), "min")


def test_missing_corner_fails():
    text = without_section(TIMING, "fast report_checks -path_delay max")
    with pytest.raises(ReportError):
        flow_bench.worst_slack(text, "max")


def test_section_without_paths_fails():
    title = "fast report_checks -path_delay max\n" + "-" * 74 + "\n"
    head, tail = TIMING.split(title)
    text = head + title + "No paths found.\n" + tail[tail.index("\n" + "=" * 74):]
    with pytest.raises(ReportError):
        flow_bench.worst_slack(text, "max")


def test_text_after_a_path_fails():
    text = TIMING.replace("\nStartpoint: RST_N", "\nNo paths found.\nStartpoint: RST_N")
    with pytest.raises(ReportError):
        flow_bench.worst_slack(text, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.read(tmp_path / "6_pecsar_timing.rpt")


# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
def test_measured_derate_is_read():
    assert flow_bench.derate_pct(TIMING) == 5.0


def test_smallest_derate_is_taken():
    text = TIMING.replace("fast early launch 0.9500 data 0.9500", "fast early launch 0.9500 data 0.9700")
    assert flow_bench.derate_pct(text) == 3.0


def test_missing_derate_row_fails():
    text = "\n".join(line for line in TIMING.split("\n") if not line.startswith("derate slow early"))
    with pytest.raises(ReportError):
        flow_bench.derate_pct(text)


def test_garbled_derate_row_fails():
    with pytest.raises(ReportError):
        flow_bench.derate_pct(TIMING.replace("fast late launch 1.0500", "fast late launch 1,0500"))


def test_missing_derate_section_fails():
    with pytest.raises(ReportError):
        flow_bench.derate_pct(without_section(TIMING, flow_bench.DERATE_SECTION))


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------
def test_violations_are_counted():
    assert flow_bench.drc_violations((CASES / "flow_drc.rpt").read_text()) == 2


def test_clean_report_is_empty():
    assert flow_bench.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_bench.drc_violations((CASES / "flow_drc_garbled.rpt").read_text())


def test_last_logged_count_is_read():
    assert flow_bench.route_log_violations((CASES / "flow_route.log").read_text()) == 2


def test_log_without_count_fails():
    with pytest.raises(ReportError):
        flow_bench.route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------------------
# A whole run folder
# ---------------------------------------------------------------------------
def run_folder(tmp_path, drc):
    reports = tmp_path / "reports" / flow_bench.RUN_PATH
    logs = tmp_path / "logs" / flow_bench.RUN_PATH
    results = tmp_path / "results" / flow_bench.RUN_PATH
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / flow_bench.TIMING_REPORT).write_text(TIMING)
    (reports / flow_bench.DRC_REPORT).write_text(drc)
    (logs / flow_bench.ROUTE_LOG).write_text((CASES / "flow_route.log").read_text())
    (results / flow_bench.FINAL_GDS).write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return tmp_path


def test_run_folder_gives_all_figures(tmp_path):
    found = flow_bench.figures(run_folder(tmp_path, (CASES / "flow_drc.rpt").read_text()))
    values = {name: value for name, (value, source) in found.items()}
    assert values == {"setup_slack_ns": 0.478, "hold_slack_ns": 0.124, "derate_pct": 5.0, "route_violations": 2}


def test_report_and_log_that_disagree_fail(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.figures(run_folder(tmp_path, ""))


def test_run_without_gds_fails(tmp_path):
    run = run_folder(tmp_path, (CASES / "flow_drc.rpt").read_text())
    (run / "results" / flow_bench.RUN_PATH / flow_bench.FINAL_GDS).unlink()
    with pytest.raises(ReportError):
        flow_bench.figures(run)
