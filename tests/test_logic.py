import json
import shutil

import pytest

from dietune import logic

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog") or not shutil.which("vvp"),
                                  reason="Icarus Verilog is not installed")


def test_read_figure_takes_the_last_line():
    text = "failures = 3\nnoise\nfailures = 0\n"
    assert logic.read_figure(text, "failures") == 0
    assert logic.read_figure("hold_slack_ns = -0.125\n", "hold_slack_ns", float) == -0.125


@pytest.mark.parametrize("text", ["", "failures: 0\n", "failures = none\n", "xfailures = 0\n"])
def test_read_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(logic.LogicError):
        logic.read_figure(text, "failures")


def test_bench_fails_when_a_figure_is_missing(monkeypatch, tmp_path):
    def fake_run(command, folder, log_name, timeout=600):
        return "$finish called\n" if command[0] == "vvp" else ""
    monkeypatch.setattr(logic, "run", fake_run)
    with pytest.raises(logic.LogicError, match="failures"):
        logic.bench(tmp_path)


def test_bench_fails_when_the_testbench_stops_early(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "run", lambda command, folder, log_name, timeout=600: "failures = 0\n")
    with pytest.raises(logic.LogicError, match="before its end"):
        logic.bench(tmp_path)


def test_model_line_names_the_image_in_the_run_folder(tmp_path):
    # ngspice lowercases the whole netlist, so a path with a capital would name no file
    line = logic.model_line(tmp_path / "Run" / "tune_logic.vvp")
    assert line.startswith(".model tune_logic_core d_cosim simulation=\"ivlng\"")
    assert 'sim_args=["tune_logic.vvp"]' in line


def test_model_line_refuses_an_image_name_with_a_capital(tmp_path):
    with pytest.raises(logic.LogicError, match="capital"):
        logic.model_line(tmp_path / "Tune.vvp")


SLACKS = """run_time_s = 120
# slow view, sg13g2_stdcell_slow_1p08V_125C
setup_slack_ns = 9.497
hold_slack_ns = 0.379
# fast view, sg13g2_stdcell_fast_1p32V_m40C
setup_slack_ns = 9.800
hold_slack_ns = 0.101
"""


def test_read_slacks_keeps_the_views_apart():
    assert logic.read_slacks(SLACKS) == {"slow": (9.497, 0.379), "fast": (9.8, 0.101)}


def test_read_slacks_refuses_a_missing_view():
    with pytest.raises(logic.LogicError, match="fast"):
        logic.read_slacks(SLACKS.split("# fast")[0])


def flow_folder(tmp_path, drc_report="", drc=0, antenna=0, log="[INFO ANT-0002] Found 0 net violations.\n"):
    reports = tmp_path / logic.FLOW_REPORTS
    logs = tmp_path / logic.FLOW_LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                                     "detailedroute__antenna__violating__nets": antenna}))
    (logs / "5_2_route.log").write_text(log)
    return tmp_path


def test_clean_flow_counts_nothing(tmp_path):
    assert logic.count_violations(flow_folder(tmp_path)) == (0, 0)


def test_violations_come_from_the_report_and_the_last_antenna_check(tmp_path):
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.Spacing\n"
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert logic.count_violations(flow_folder(tmp_path, report, drc=0, log=log)) == (2, 1)


def test_violations_refuse_a_missing_report(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / logic.FLOW_REPORTS / "5_route_drc.rpt").unlink()
    with pytest.raises(logic.LogicError, match="missing"):
        logic.count_violations(folder)


def test_violations_refuse_a_log_without_an_antenna_check(tmp_path):
    with pytest.raises(logic.LogicError, match="antenna"):
        logic.count_violations(flow_folder(tmp_path, log="routing done\n"))


def test_violations_refuse_unreadable_metrics(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / logic.FLOW_LOGS / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": 0}")
    with pytest.raises(logic.LogicError, match="cannot be read"):
        logic.count_violations(folder)


def test_design_size(tmp_path):
    logs = tmp_path / logic.FLOW_LOGS
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 274,
                                                    "finish__design__instance__area__stdcell": 4281.98}))
    assert logic.design_size(tmp_path) == (274, 4281.98)


@needs_icarus
def test_testbenches_pass(tmp_path):
    assert logic.bench(tmp_path) == {"failures": 0, "reset_unknowns": 0}


@needs_icarus
def test_cosim_model_compiles(tmp_path):
    model = logic.compile_cosim(tmp_path / "cosim")
    assert (tmp_path / "cosim" / logic.COSIM_IMAGE).is_file()
    assert model.read_text() == logic.model_line(tmp_path / "cosim" / logic.COSIM_IMAGE)
