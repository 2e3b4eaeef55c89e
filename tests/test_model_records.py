import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
import model_records  # noqa: E402
import tone  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def soft_limiter(level):
    return 12.0 - 10 * math.log10(1 + (level / 100.0) ** 2)


def test_compression_point_of_a_known_curve():
    rows, point, reference = model_records.compression_record(model_records.COMPRESSION_LEVELS_MV, soft_limiter)
    assert reference == pytest.approx(soft_limiter(0.1))
    assert point == pytest.approx(100.0 * math.sqrt(10 ** 0.1 - 1), rel=0.03)
    assert [level for level, _ in rows] == sorted(model_records.COMPRESSION_LEVELS_MV)


def test_compression_point_does_not_depend_on_the_level_order():
    forward = model_records.compression_record([1, 30, 60, 120, 300], soft_limiter)[1]
    backward = model_records.compression_record([300, 120, 60, 30, 1], soft_limiter)[1]
    assert forward == backward


def test_compression_never_reached_fails():
    with pytest.raises(tone.MeasurementError):
        model_records.compression_record([0.1, 1, 10], soft_limiter)


def test_temperature_rows_in_order_with_their_own_gain():
    rows, misses = model_records.temperature_record(os.path.join(CASES, "records"), [25.0, -40.0])
    assert misses == []
    assert [row[0] for row in rows] == [-40.0, 25.0]
    assert [row[1] for row in rows] == [13.6, 12.7]
    assert [row[2] for row in rows] == [13.1, 12.3]
    assert [row[3] for row in rows] == [0.5, 0.4]


def test_temperature_without_figures_is_a_listed_miss():
    rows, misses = model_records.temperature_record(os.path.join(CASES, "records"), [-40.0, 0.0, 85.0])
    assert misses == [0.0, 85.0]
    assert all(math.isnan(value) for value in rows[1][1:] + rows[2][1:])
    assert rows[0][1] == 13.6


def test_garbled_figures_fail():
    with pytest.raises(model.BenchError):
        model_records.temperature_record(os.path.join(CASES, "records_garbled"), [0.0])


def test_temperature_command_fails_on_a_miss(tmp_path, capsys):
    record = tmp_path / "temperature.csv"
    status = model_records.main(["temperature", os.path.join(CASES, "records"), str(record), "-40", "85"])
    assert status == 1
    lines = record.read_text().splitlines()
    assert lines[0].startswith("temperature_c,cg_db,transistor_cg_db,cg_error_db,")
    assert lines[1].startswith("-40,13.6,") and lines[2].startswith("85,nan,")
    assert "85 C" in capsys.readouterr().err


def test_intermodulation_rows_lowest_level_first():
    def figures_of(level):
        return {"gate_mv": level, "if_mv": 4 * level, "im3_mv": level ** 3 / 100, "im3_dbc": -1.0, "iip3_mv": 20.0}

    rows = model_records.intermodulation_record([30, 1, 10], figures_of)
    assert [row[0] for row in rows] == [1, 10, 30]
    assert rows[2][1:] == [30, 120, 270.0, -1.0, 20.0]


def test_intermodulation_without_levels_fails():
    with pytest.raises(model.BenchError):
        model_records.intermodulation_record([], lambda level: {})
