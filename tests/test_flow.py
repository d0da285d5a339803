import pathlib

import pytest

import run_flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


CLEAN_DRC = "<report-database><categories/><cells/><items>\n </items></report-database>\n"


def sta_report(setup, hold):
    return f"Startpoint: en (input port)\n== setup\nworst slack max {setup}\n== hold\nworst slack min {hold}\n"


# KNOWN ANSWERS
def test_route_violations_known_answer():
    route_log = run_flow.read(CASES / "flow_route.log")
    assert run_flow.route_violations(route_log, CLEAN_DRC) == 5
    assert run_flow.route_violations(route_log, run_flow.read(CASES / "flow_drc.lyrdb")) == 7


def test_slacks_known_answer():
    reports = {corner: run_flow.read(CASES / f"flow_sta_{corner}.log") for corner in ("slow", "fast")}
    setup, hold = run_flow.worst_slacks(reports)
    assert setup == pytest.approx(9.3807)
    assert hold == pytest.approx(-0.0520)


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((4.5, 0.30), (7.25, 0.12), 4.5, 0.12),
    ((7.25, 0.12), (4.5, 0.30), 4.5, 0.12),
    ((-1.5, 0.20), (2.0, -0.05), -1.5, -0.05),
    ((2.0, -0.05), (-1.5, 0.20), -1.5, -0.05),
])
def test_worst_in_both_orders(slow, fast, setup, hold):
    reports = {"slow": sta_report(*slow), "fast": sta_report(*fast)}
    assert run_flow.worst_slacks(reports) == (pytest.approx(setup), pytest.approx(hold))


# REPORTS THAT MUST FAIL
def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read(tmp_path / "sta_slow.log")


@pytest.mark.parametrize("report", [
    "== setup\nworst slack max 9.3807\n",
    "== setup\nworst slack max 9.3807\n== hold\nworst slack min INF\n",
    "== setup\nworst slack max 9.3807\n== hold\nworst slack max 0.4030\n",
    "== setup\nworst slack max 9.3807\n== hold\n",
    "== setup\nworst slack max 9.38.07\n== hold\nworst slack min 0.4030\n",
    sta_report(9.3807, 0.4030) + sta_report(9.3807, 0.4030),
    "",
])
def test_garbled_timing_report_fails(report):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks({"slow": report, "fast": sta_report(9.8065, 0.1242)})


def test_missing_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks({"slow": sta_report(9.3807, 0.4030)})


@pytest.mark.parametrize("cut", ["[INFO DRT-0198] Complete detail routing.", "Number of violations", "net violations"])
def test_incomplete_route_log_fails(cut):
    lines = run_flow.read(CASES / "flow_route.log").splitlines()
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("\n".join(line for line in lines if cut not in line), CLEAN_DRC)


@pytest.mark.parametrize("lyrdb", ["", "<report-database><categories/><cells/></report-database>",
                                   "<report-database><items><item></items></report-database>"])
def test_garbled_drc_report_fails(lyrdb):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(run_flow.read(CASES / "flow_route.log"), lyrdb)


# FAILED RUNS
def test_time_out_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="timed out"):
        run_flow.run(["sleep", "30"], tmp_path / "sleep.log", None, 0.5)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "flow" / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    deck.parent.mkdir(parents=True)
    deck.write_text("deep\nthreads(4)\n")
    monkeypatch.setenv("FLOW_HOME", str(deck.parents[3]))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run_flow.main([str(tmp_path / "work")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "make exited" in captured.err
