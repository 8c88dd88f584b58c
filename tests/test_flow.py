"""Figures of the stock flow run."""

import json

import pytest

from measure import flow
from measure.data import MeasureError

SLACKS = {
    ("setup_slack_ns", "slow"): 199.2159,
    ("hold_slack_ns", "slow"): 0.3018,
    ("setup_slack_ns", "fast"): 199.6796,
    ("hold_slack_ns", "fast"): 0.1261,
}
ELECTRICAL = {"max_slew_violations": 0, "max_capacitance_violations": 0, "max_fanout_violations": 0}


def write_run(work, drc=0, antenna=0, slacks=None, electrical=None, end=True):
    logs = work / "logs" / flow.DESIGN
    reports = work / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)

    # Write the route metrics as the flow does, antenna count twice
    metrics = ('{\n  "detailedroute__route__drc_errors__iter:0": 21,\n'
               f'  "detailedroute__route__drc_errors": {drc},\n'
               '  "detailedroute__antenna__violating__nets": 0,\n'
               f'  "detailedroute__antenna__violating__nets": {antenna}\n}}\n')
    (logs / "5_2_route.json").write_text(metrics)

    # Write the timing report
    lines = [f"{name} {corner} {value}" for (name, corner), value in (slacks or SLACKS).items()]
    lines += [f"{name} {count}" for name, count in (electrical or ELECTRICAL).items()]
    if end:
        lines.append("end")
    (reports / "5_route_timing.txt").write_text("\n".join(lines) + "\n")
    return work


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_known_run(tmp_path, capsys, monkeypatch):
    work = write_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["flow", str(work)])
    flow.main()
    assert printed(capsys) == {"violations": 0, "setup_slack_ns": 199.216, "hold_slack_ns": 0.1261}


def test_every_count_adds_up(tmp_path):
    electrical = {"max_slew_violations": 1, "max_capacitance_violations": 2, "max_fanout_violations": 4}
    figures = flow.flow_figures(write_run(tmp_path, drc=8, antenna=16, electrical=electrical))
    assert figures["violations"] == 31


def test_worst_corner_and_negative_slack(tmp_path):
    slacks = dict(SLACKS)
    slacks[("hold_slack_ns", "slow")] = -0.042
    slacks[("setup_slack_ns", "fast")] = 12.5
    figures = flow.flow_figures(write_run(tmp_path, slacks=slacks))
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)


def test_json_duplicate_keeps_last_antenna_count(tmp_path):
    write_run(tmp_path, antenna=3)
    counts = flow.read_route_metrics(tmp_path / "logs" / flow.DESIGN / "5_2_route.json")
    assert counts["detailedroute__antenna__violating__nets"] == 3


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="5_2_route.json: missing"):
        flow.flow_figures(tmp_path)


def test_missing_timing_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / flow.DESIGN / "5_route_timing.txt").unlink()
    with pytest.raises(MeasureError, match="5_route_timing.txt: missing"):
        flow.flow_figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow.DESIGN / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError, match="not JSON"):
        flow.flow_figures(tmp_path)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1},
])
def test_metrics_without_counts_fail(tmp_path, metrics):
    write_run(tmp_path)
    (tmp_path / "logs" / flow.DESIGN / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(MeasureError, match="no count"):
        flow.flow_figures(tmp_path)


def test_cut_timing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no end line"):
        flow.flow_figures(write_run(tmp_path, end=False))


def test_missing_corner_fails(tmp_path):
    slacks = {key: value for key, value in SLACKS.items() if key[1] == "slow"}
    with pytest.raises(MeasureError, match="at corner fast"):
        flow.flow_figures(write_run(tmp_path, slacks=slacks))


def test_missing_electrical_count_fails(tmp_path):
    electrical = {"max_slew_violations": 0, "max_capacitance_violations": 0}
    with pytest.raises(MeasureError, match="no max_fanout_violations"):
        flow.flow_figures(write_run(tmp_path, electrical=electrical))


@pytest.mark.parametrize("text, message", [
    ("abc", "not a number"),
    ("nan", "no timed path"),
    ("1e+30", "no timed path"),
])
def test_bad_slack_fails(tmp_path, text, message):
    slacks = dict(SLACKS)
    slacks[("setup_slack_ns", "slow")] = text
    with pytest.raises(MeasureError, match=message):
        flow.flow_figures(write_run(tmp_path, slacks=slacks))


def test_unknown_line_fails(tmp_path):
    write_run(tmp_path)
    report = tmp_path / "reports" / flow.DESIGN / "5_route_timing.txt"
    report.write_text("Error: sta crashed\n" + report.read_text())
    with pytest.raises(MeasureError, match="unknown line"):
        flow.flow_figures(tmp_path)
