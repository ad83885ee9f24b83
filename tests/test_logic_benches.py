import json
import struct

import pytest

from arete_ref import flow_bench, logic_bench, trim

LINEAR = tuple(0.58 + 0.0015 * code for code in range(32))


# logic bench
def test_icarus_version_is_checked(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "IVERILOG", tmp_path / "iverilog")
    with pytest.raises(logic_bench.BenchError, match="not found"):
        logic_bench.check_icarus()
    older = tmp_path / "iverilog"
    older.write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
    older.chmod(0o755)
    with pytest.raises(logic_bench.BenchError, match="is not Icarus Verilog 13"):
        logic_bench.check_icarus()


def test_case_file_layout():
    table = trim.Table(0.6, 40, 0.0, 5, LINEAR)
    words, code = logic_bench.case_words(table)
    assert code == 13
    assert struct.unpack(">d", words[0].to_bytes(8, "big"))[0] == 0.6
    assert len(words) == 2 + 32 + 6 + 5 * 6 + 1
    assert words[-1] == logic_bench.SENTINEL
    trials_from_reset = words[40:45]
    assert trials_from_reset == [16, 8, 12, 14, 13] and words[45] == 13


def test_one_bit_code_refused():
    with pytest.raises(logic_bench.BenchError, match="two bits"):
        logic_bench.case_words(trim.Table(0.6, 4, 0.0, 1, (0.59, 0.61)))


@pytest.mark.parametrize("text, message", [
    ("checks = 10\nfailures = 0\n", "did not reach"),
    ("checks = 10\nend of case\n", "'failures = N' found 0 times"),
    ("checks = 10\nfailures = 0\nfailures = 0\nend of case\n", "found 2 times"),
    ("checks = 0\nfailures = 0\nend of case\n", "no check"),
])
def test_bad_runs_fail(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.counts(text, "end of case", "run.log")


def test_run_counts():
    text = "a: cycle 3, failed\nchecks = 12\nfailures = 1\nend of case\n"
    assert logic_bench.counts(text, "end of case", "run.log") == {"checks": 12, "failures": 1}


# flow bench
def write_reports(folder, drc=0, listed=0, corners=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: a b\n" * listed)
    if corners is None:
        corners = ("slow setup_slack_ns 1.5\nslow hold_slack_ns 0.2\n"
                   "fast setup_slack_ns 3.25\nfast hold_slack_ns -0.01\n")
    (reports / "6_corners.rpt").write_text(corners)
    return logs, reports


def test_flow_reports_read(tmp_path):
    logs, reports = write_reports(tmp_path, drc=2, listed=2)
    assert flow_bench.drc_violations(logs, reports) == 2
    slacks = flow_bench.corner_slacks(reports)
    assert slacks[("slow", "setup_slack_ns")] == 1.5
    assert slacks[("fast", "setup_slack_ns")] == 3.25
    assert slacks[("slow", "hold_slack_ns")] == 0.2
    assert slacks[("fast", "hold_slack_ns")] == -0.01


def test_drc_count_disagreeing_with_report(tmp_path):
    logs, reports = write_reports(tmp_path, drc=0, listed=1)
    with pytest.raises(flow_bench.BenchError, match="lists 1 violations"):
        flow_bench.drc_violations(logs, reports)


def test_missing_drc_report(tmp_path):
    logs, reports = write_reports(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_bench.BenchError, match="not found"):
        flow_bench.drc_violations(logs, reports)


@pytest.mark.parametrize("text, message", [
    ("slow setup_slack_ns 1.5\nslow hold_slack_ns 0.2\nfast setup_slack_ns 3\n",
     "no hold_slack_ns at the fast corner"),
    ("slow setup_slack_ns 1.5 ns\n", "cannot parse"),
    ("slow setup_slack_ns INF\n", "not finite"),
    ("slow setup_slack_ns x\n", "not a number"),
    ("slow setup_slack_ns 1\nslow setup_slack_ns 2\n", "given twice"),
    ("typical setup_slack_ns 1\n", "cannot parse"),
])
def test_garbled_corner_report(tmp_path, text, message):
    logs, reports = write_reports(tmp_path, corners=text)
    with pytest.raises(flow_bench.BenchError, match=message):
        flow_bench.corner_slacks(reports)


def test_missing_metric(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__core__area": "n/a"}))
    with pytest.raises(flow_bench.BenchError, match="no number"):
        flow_bench.metric(flow_bench.read_json(path), "finish__design__core__area", path)
    with pytest.raises(flow_bench.BenchError, match="not found"):
        flow_bench.read_json(tmp_path / "none.json")
