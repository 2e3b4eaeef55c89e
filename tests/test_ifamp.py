import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases", "ifamp")
sys.path.insert(0, BENCHES)
import ifamp  # noqa: E402
import tone  # noqa: E402


def tone_record(input_amplitude, gain, third=0.0, step=1e-9, stop=1.5e-6):
    time = numpy.arange(0, stop, step)
    phase = 2 * math.pi * ifamp.TONE_HZ * time
    source = input_amplitude * numpy.sin(phase + 0.2)
    output = 2e-3 + gain * input_amplitude * numpy.sin(phase - 0.4) + third * numpy.sin(3 * phase)
    return {"time": time, "input": source, "output": output}


def step_record(output_tau, input_tau, height=7e-3, start=20e-9, step=0.2e-9, stop=320e-9, offset=1e-3):
    time = numpy.arange(0, stop, step)
    elapsed = numpy.clip(time - start, 0, None)
    if output_tau == input_tau:
        shape = 1 - (1 + elapsed / output_tau) * numpy.exp(-elapsed / output_tau)
    else:
        shape = 1 - (output_tau * numpy.exp(-elapsed / output_tau) - input_tau * numpy.exp(-elapsed / input_tau)) / (output_tau - input_tau)
    return {"time": time, "input": (time >= start) * 2e-3, "output": offset + height * shape}


def write_record(path, record):
    names = list(record)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(record[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_run(folder, levels, gains, output_tau=18e-9):
    with open(os.path.join(folder, "ifamp_levels.txt"), "w") as handle:
        handle.write(" ".join(str(level) for level in levels) + "\n")
    for level, gain in zip(levels, gains):
        write_record(os.path.join(folder, f"ifamp_tone_{level}.dat"), tone_record(1e-3 * level, 10 ** (gain / 20), step=2e-9))
    write_record(os.path.join(folder, "ifamp_step.dat"), step_record(output_tau, 3e-9))


def test_known_gain_and_level():
    level, gain = ifamp.tone_gain(tone_record(4e-3, 3.5))
    assert level == pytest.approx(4.0, rel=1e-3)
    assert gain == pytest.approx(20 * math.log10(3.5), abs=0.01)


def test_gain_doubles_with_the_output():
    low = ifamp.tone_gain(tone_record(4e-3, 2.0))[1]
    high = ifamp.tone_gain(tone_record(4e-3, 4.0))[1]
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_third_harmonic_stays_out_of_the_gain():
    clean = ifamp.tone_gain(tone_record(4e-3, 3.5))[1]
    distorted = ifamp.tone_gain(tone_record(4e-3, 3.5, third=5e-3))[1]
    assert distorted == pytest.approx(clean, abs=0.01)


def test_single_pole_time_constant():
    assert ifamp.time_constant(step_record(18e-9, 1e-15), 20e-9) == pytest.approx(18e-9, rel=0.01)


def test_time_constant_is_the_slower_pole_in_either_order():
    forward = ifamp.time_constant(step_record(18e-9, 3e-9), 20e-9)
    backward = ifamp.time_constant(step_record(3e-9, 18e-9), 20e-9)
    assert forward == pytest.approx(18e-9, rel=0.02)
    assert backward == pytest.approx(18e-9, rel=0.02)


def test_time_constant_doubles():
    short = ifamp.time_constant(step_record(10e-9, 2e-9), 20e-9)
    long = ifamp.time_constant(step_record(20e-9, 2e-9), 20e-9)
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_falling_step_gives_the_same_time_constant():
    rising = step_record(18e-9, 3e-9)
    falling = dict(rising, output=-rising["output"])
    assert ifamp.time_constant(falling, 20e-9) == pytest.approx(ifamp.time_constant(rising, 20e-9), rel=1e-9)


def test_flat_output_fails():
    record = step_record(18e-9, 3e-9)
    record["output"] = numpy.full_like(record["output"], 1e-3)
    with pytest.raises(tone.MeasurementError):
        ifamp.time_constant(record, 20e-9)


def test_record_that_ends_before_settling_fails():
    with pytest.raises(tone.MeasurementError):
        ifamp.time_constant(step_record(18e-9, 3e-9, stop=80e-9), 20e-9)


def test_record_that_misses_the_step_fails():
    with pytest.raises(tone.MeasurementError):
        ifamp.time_constant(step_record(18e-9, 3e-9), 400e-9)


def test_missing_column_fails():
    record = tone_record(4e-3, 3.5)
    del record["input"]
    with pytest.raises(tone.MeasurementError):
        ifamp.tone_gain(record)


def test_whole_run_in_any_level_order(tmp_path):
    levels = [140, 4, 90, 50, 110, 70]
    drops = {4: 0.0, 50: 0.2, 70: 0.5, 90: 0.8, 110: 1.2, 140: 2.0}
    write_run(str(tmp_path), levels, [11.0 - drops[level] for level in levels])
    figures = ifamp.measure(str(tmp_path), 20e-9)
    assert figures["tone_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(11.0, abs=0.01)
    expected = math.exp(math.log(90) + (1.0 - 0.8) / (1.2 - 0.8) * math.log(110 / 90))
    assert figures["ip1db_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["time_constant_ns"] == pytest.approx(18.0, rel=0.02)


def test_missing_tone_record_fails(tmp_path):
    write_run(str(tmp_path), [4, 50, 90, 140], [11.0, 10.8, 10.2, 9.0])
    os.remove(tmp_path / "ifamp_tone_90.dat")
    with pytest.raises(tone.MeasurementError):
        ifamp.measure(str(tmp_path), 20e-9)


def test_missing_levels_fail(tmp_path):
    with pytest.raises(tone.MeasurementError):
        ifamp.measure(str(tmp_path), 20e-9)


def test_garbled_step_record_fails(tmp_path):
    write_run(str(tmp_path), [4, 50, 90, 140], [11.0, 10.8, 10.2, 9.0])
    shutil.copy(os.path.join(CASES, "step_garbled.dat"), tmp_path / "ifamp_step.dat")
    with pytest.raises(tone.MeasurementError):
        ifamp.measure(str(tmp_path), 20e-9)


def test_single_level_fails(tmp_path):
    write_run(str(tmp_path), [4, 50], [11.0, 10.8])
    shutil.copy(os.path.join(CASES, "levels_single.txt"), tmp_path / "ifamp_levels.txt")
    with pytest.raises(tone.MeasurementError):
        ifamp.measure(str(tmp_path), 20e-9)


def test_command_line_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "ifamp.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
