import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
BENCH = ROOT / "benches" / "logic"

sys.path.insert(0, str(BENCH))
spec = importlib.util.spec_from_file_location("logic_run", BENCH / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not on PATH")


def scenario_run():
    return next(run for run in logic_run.planned_runs() if run.name == "scenarios")


def reset_run():
    return next(run for run in logic_run.planned_runs() if run.name == "reset")


def sweep_run(part):
    return next(run for run in logic_run.planned_runs() if run.cases == [("sweep", part)])


# reading the logs

def test_parse_reads_cases_fields_and_misses():
    log = logic_run.parse_log((CASES / "scenarios.log").read_text())
    assert [case.name for case in log.cases] == logic_run.SCENARIO_CASES
    restart = log.cases[4]
    assert restart.result == "fail"
    assert restart.fields["failures"] == 3
    assert restart.fields["failed_sequence"] == 3
    assert restart.fields["residual_low_mv"] == pytest.approx(0.362)
    assert log.cases[6].fields["saturated"] == 4
    assert len(log.misses) == 1
    logic_run.check_expected(scenario_run(), log)


def test_parse_reads_reset_windows():
    log = logic_run.parse_log((CASES / "reset.log").read_text())
    assert [window.unknown for window in log.windows] == [10, 9, 0, 0, 0, 0]
    logic_run.check_expected(reset_run(), log)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("failures=3", "failures=three"),
    lambda text: text.replace("checks=1130 ", "checks=11 30 "),
    lambda text: text.replace("case precharge result=pass checks=1130 failures=0",
                              "case precharge result=pass checks=1130"),
    lambda text: text.replace("case enable_short result=pass", "case enable_short result=fail"),
    lambda text: text.replace("checks=2034", "checks=0"),
    lambda text: text.replace("end of run\n", ""),
    lambda text: text.replace("end of run\n", "end of run\ncase late_lo result=pass checks=1 failures=0 calibrations=0 saturated=0\n"),
    lambda text: text.replace("end of run\n", "VCD warning: no file\nend of run\n"),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_or_cut_logs_fail(garble):
    text = garble((CASES / "scenarios.log").read_text())
    with pytest.raises(logic_run.LogError):
        log = logic_run.parse_log(text)
        logic_run.check_expected(scenario_run(), log)


def test_garbled_reset_window_fails():
    text = (CASES / "reset.log").read_text().replace("unknown=9 ", "unknown=2 ")
    with pytest.raises(logic_run.LogError):
        logic_run.parse_log(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("case late_lo", "case late_lo_renamed"),
    lambda text: text.replace("case restart", "case precharge"),
])
def test_missing_or_repeated_case_fails(change):
    log = logic_run.parse_log(change((CASES / "scenarios.log").read_text()))
    with pytest.raises(logic_run.LogError):
        logic_run.check_expected(scenario_run(), log)


# adding up

def part(name, failures, low, high, time_low, time_high, part_name="0.0"):
    fields = {"checks": 100, "failures": failures, "calibrations": 10, "saturated": 1,
              "residual_low_mv": low, "residual_high_mv": high, "bound_low_mv": -1.854, "bound_high_mv": 1.073,
              "time_low_ns": time_low, "time_high_ns": time_high}
    if failures:
        fields["failed_residual"] = failures
    return logic_run.Case(name, part_name, "fail" if failures else "pass", fields)


@pytest.mark.parametrize("order", [1, -1])
def test_merge_adds_counts_and_widens_ranges_in_either_order(order):
    parts = [part("sweep", 0, -1.2, 0.3, 3760.0, 3900.0), part("sweep", 4, -0.4, 0.9, 3800.0, 3995.0)][::order]
    merged = logic_run.merge(parts)
    assert merged["failures"] == 4
    assert merged["checks"] == 200
    assert merged["calibrations"] == 20
    assert merged["residual_low_mv"] == -1.2
    assert merged["residual_high_mv"] == 0.9
    assert merged["time_low_ns"] == 3760.0
    assert merged["time_high_ns"] == 3995.0
    assert merged["failed"] == {"residual": 4}
    assert merged["result"] == "fail"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_every_failure_and_lists_misses_apart(order):
    logs = [logic_run.Log([part("sweep", 0, -1.0, 0.5, 3760.0, 3995.0)], [logic_run.Window("a", 2, 10)], []),
            logic_run.Log([part("restart", 3, -1.0, 0.5, 3760.0, 3995.0, None)], [logic_run.Window("b", 0, 10),
                                                                                  logic_run.Window("c", 5, 10)],
                          ["miss restart x"])][::order]
    lines, failures, unknown = logic_run.summarize(logs)
    assert failures == 3
    assert unknown == 7
    assert "missed cases: restart (3 failed checks)" in lines


def test_summary_with_no_misses_says_none():
    logs = [logic_run.Log([part("sweep", 0, -1.0, 0.5, 3760.0, 3995.0)], [], [])]
    lines, failures, unknown = logic_run.summarize(logs)
    assert (failures, unknown) == (0, 0)
    assert "missed cases: none" in lines


def test_main_fails_without_icarus(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_run.main() == 1
    assert "failures =" not in capsys.readouterr().out


# the benches themselves, on copies of the project

def project_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    for folder in ("benches", "rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy


def typical_bound():
    weights = [1.582, 3.163, 6.326, 12.65, 25.31, 50.61]

    def shift(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - weights[5]

    step = (shift(63) - shift(0)) / 63
    nonlinearity = max(abs(shift(code) - shift(0) - step * code) for code in range(64))
    settling = weights[5] * math.exp(-(125.0 - 5.0) / (40.0 * 580.0e-3))
    return -(step + 2 * nonlinearity + settling), 0.5 * step + 2 * nonlinearity + settling


@needs_icarus
def test_clean_sweep_part_passes_within_the_typical_bound(tmp_path):
    copy = project_copy(tmp_path)
    log = logic_run.execute(sweep_run("0.0"), copy, tmp_path)
    case = log.cases[0]
    assert case.fields["failures"] == 0
    assert case.fields["calibrations"] == 193
    low, high = typical_bound()
    assert case.fields["bound_low_mv"] == pytest.approx(low, abs=2e-3)
    assert case.fields["bound_high_mv"] == pytest.approx(high, abs=2e-3)
    assert low < case.fields["residual_low_mv"] < -1.0
    assert 0.0 <= case.fields["residual_high_mv"] < high


@needs_icarus
def test_sweep_fails_when_the_mean_is_rounded_down(tmp_path):
    # with a comparator offset of +10 mV the two pass codes often differ by an odd count
    copy = project_copy(tmp_path, ROOT / "tests" / "faults" / "cal_mean_rounded_down.patch")
    case = logic_run.execute(sweep_run("3.0"), copy, tmp_path).cases[0]
    assert case.fields.get("failed_residual", 0) > 0
    assert case.fields["residual_low_mv"] < typical_bound()[0]


@needs_icarus
def test_sweep_fails_when_pass_b_is_not_inverted(tmp_path):
    copy = project_copy(tmp_path, CASES / "pass_b_not_inverted.patch")
    case = logic_run.execute(sweep_run("7.1"), copy, tmp_path).cases[0]
    assert case.fields["failures"] > 0
    assert case.fields.get("failed_saturation", 0) > 0


@needs_icarus
def test_reset_test_counts_outputs_left_unknown(tmp_path):
    copy = project_copy(tmp_path, CASES / "reset_gates_removed.patch")
    log = logic_run.execute(reset_run(), copy, tmp_path)
    unknown = {window.name: window.unknown for window in log.windows}
    assert unknown["power_up_clock_low_static"] == 10
    assert unknown["power_up_clock_high_static"] == 9
    assert unknown["power_up_clock_low_running"] == 0


@needs_icarus
def test_broken_rtl_stops_the_bench(tmp_path):
    copy = project_copy(tmp_path)
    with open(copy / "rtl" / "hamix_cal.sv", "a") as handle:
        handle.write("module broken (\n")
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic" / "run.py")], cwd=copy,
                            capture_output=True, text=True, env={"PATH": str(Path(shutil.which("iverilog")).parent)
                                                                 + ":/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
