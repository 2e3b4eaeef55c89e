import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import reports  # noqa: E402

# Excerpts of flow/run.sh logs; the negative, garbled, twice, left and unfinished cases are edited copies.
CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_folder(tmp_path, slow="timing_slow.log", fast="timing_fast.log", power="power.log", route="route.log"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(CASES, slow), tmp_path / "timing_slow.log")
    shutil.copy(os.path.join(CASES, fast), tmp_path / "timing_fast.log")
    shutil.copy(os.path.join(CASES, power), tmp_path / "power.log")
    logs = tmp_path / "logs" / "sky130hd" / "hamix_cal" / "base"
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, route), logs / "5_2_route.log")
    return str(tmp_path)


def test_worst_slack_of_each_corner():
    assert reports.worst_slack(case("timing_slow.log"), "max") == pytest.approx(1.925)
    assert reports.worst_slack(case("timing_slow.log"), "min") == pytest.approx(0.615)
    assert reports.worst_slack(case("timing_fast.log"), "max") == pytest.approx(3.925)
    assert reports.worst_slack(case("timing_fast.log"), "min") == pytest.approx(0.115)


def test_negative_slack_keeps_its_sign():
    text = case("timing_negative.log")
    assert reports.worst_slack(text, "max") == pytest.approx(-0.412)
    assert reports.worst_slack(text, "min") == pytest.approx(-0.037)


def test_worst_of_two_corners_in_both_orders():
    assert reports.worst_of({"slow": 1.925, "fast": 3.925}) == pytest.approx(1.925)
    assert reports.worst_of({"slow": 3.925, "fast": 1.925}) == pytest.approx(1.925)
    assert reports.worst_of({"slow": 0.2, "fast": -0.3}) == pytest.approx(-0.3)


def test_figures_take_the_worse_corner_in_both_orders(tmp_path):
    straight = reports.figures(work_folder(tmp_path / "straight"))
    assert straight["setup_slack_ns"] == pytest.approx(1.925)
    assert straight["hold_slack_ns"] == pytest.approx(0.115)
    swapped = reports.figures(work_folder(tmp_path / "swapped", slow="timing_fast.log", fast="timing_slow.log"))
    assert swapped["setup_slack_ns"] == pytest.approx(1.925)
    assert swapped["hold_slack_ns"] == pytest.approx(0.115)
    assert swapped["setup_slack_fast_ns"] == pytest.approx(1.925)
    negative = reports.figures(work_folder(tmp_path / "negative", fast="timing_negative.log"))
    assert negative["setup_slack_ns"] == pytest.approx(-0.412)
    assert negative["hold_slack_ns"] == pytest.approx(-0.037)


def test_route_violations_are_the_final_count():
    assert reports.route_violations(case("route.log")) == 0
    assert reports.route_violations(case("route_left.log")) == 3


def test_area_and_power():
    text = case("power.log")
    assert reports.design_area(text) == pytest.approx(1644)
    assert reports.total_power(text, "power during calibration") == pytest.approx(21.800e-6, rel=1e-3)
    assert reports.total_power(text, "power when calibrated") == pytest.approx(7.6526e-6, rel=1e-3)


def test_figures_in_microwatts(tmp_path):
    result = reports.figures(work_folder(tmp_path))
    assert result["power_uw"] == pytest.approx(21.8, rel=1e-3)
    assert result["power_calibrated_uw"] == pytest.approx(7.6526, rel=1e-3)
    assert result["cell_area_um2"] == pytest.approx(1644)
    assert result["route_violations"] == 0


@pytest.mark.parametrize(
    "name, kind",
    [("timing_garbled.log", "max"), ("timing_garbled.log", "min"), ("timing_twice.log", "max"), ("route.log", "max")],
)
def test_garbled_or_missing_slack_fails(name, kind):
    with pytest.raises(reports.ReportError):
        reports.worst_slack(case(name), kind)


def test_unfinished_route_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("route_unfinished.log"))


@pytest.mark.parametrize("name", ["power_no_total.log", "power_garbled.log"])
def test_garbled_power_fails(name):
    with pytest.raises(reports.ReportError):
        reports.total_power(case(name), "power during calibration")


def test_missing_power_section_fails():
    with pytest.raises(reports.ReportError):
        reports.total_power(case("power_no_calibrated.log"), "power when calibrated")


def test_missing_report_fails(tmp_path, capsys):
    folder = work_folder(tmp_path)
    os.remove(os.path.join(folder, "timing_fast.log"))
    assert reports.main([folder]) == 1
    assert "missing report" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    assert reports.main([work_folder(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.925" in lines
    assert "hold_slack_ns = 0.115" in lines
    assert "route_violations = 0" in lines
