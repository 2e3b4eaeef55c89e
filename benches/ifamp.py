import math
import os
import sys

import numpy

from tone import MeasurementError, compression_point, read_wrdata, report, tone_amplitudes

TONE_HZ = 2e6
# two whole periods at the end of each 1.5 us record
WINDOW_S = 1e-6
HARMONICS = [TONE_HZ, 2 * TONE_HZ, 3 * TONE_HZ]


def tone_gain(record):
    """Input amplitude in mV and gain in dB of the 2 MHz tone, with its harmonics fitted beside it."""
    for name in ("time", "input", "output"):
        if name not in record:
            raise MeasurementError(f"record has no column '{name}'")
    time = record["time"]
    source = tone_amplitudes(time, record["input"], HARMONICS, WINDOW_S)[0]
    tone = tone_amplitudes(time, record["output"], HARMONICS, WINDOW_S)[0]
    if source <= 0 or tone <= 0:
        raise MeasurementError("a fitted amplitude is zero")
    return 1e3 * source, 20 * math.log10(tone / source)


def time_constant(record, step_time):
    """Settling time constant of the output after a step, from the time between 10% and 1% left to settle.

    The input's own faster pole has died out by the time 10% is left, so this is the output pole.
    """
    for name in ("time", "output"):
        if name not in record:
            raise MeasurementError(f"record has no column '{name}'")
    time = record["time"]
    output = record["output"]
    before = time < step_time
    if not numpy.any(before) or time[-1] <= step_time:
        raise MeasurementError("the record does not span the step")
    start = output[before][-1]
    final = output[-1]
    if final == start:
        raise MeasurementError("the output does not move")
    after = time >= step_time
    error = (final - output[after]) / (final - start)
    times = time[after]
    crossings = []
    for level in (0.1, 0.01):
        above = numpy.nonzero(numpy.abs(error) > level)[0]
        if len(above) == 0:
            raise MeasurementError(f"the output is within {level:.0%} at the step")
        last = above[-1]
        if last + 1 >= len(error):
            raise MeasurementError(f"the output is not within {level:.0%} at the end of the record")
        high, low = abs(error[last]), abs(error[last + 1])
        fraction = (math.log(high) - math.log(level)) / (math.log(high) - math.log(low)) if low > 0 else 1.0
        crossings.append(times[last] + fraction * (times[last + 1] - times[last]))
    # a record too short to settle would end at its own final value too soon
    if time[-1] - crossings[1] < crossings[1] - step_time:
        raise MeasurementError("the record ends too soon after the output settles to 1%")
    return (crossings[1] - crossings[0]) / math.log(10)


def read_levels(folder):
    path = os.path.join(folder, "ifamp_levels.txt")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.read().split()
    if len(names) < 2:
        raise MeasurementError(f"{path}: fewer than two levels")
    return names


def measure(folder, step_time):
    levels, gains = [], []
    for name in read_levels(folder):
        level, gain = tone_gain(read_wrdata(os.path.join(folder, f"ifamp_tone_{name}.dat")))
        levels.append(level)
        gains.append(gain)
    smallest = int(numpy.argmin(levels))
    tau = time_constant(read_wrdata(os.path.join(folder, "ifamp_step.dat")), step_time)
    return {
        "tone_mv": levels[smallest],
        "gain_db": gains[smallest],
        "ip1db_mv": compression_point(levels, gains, gains[smallest]),
        "time_constant_ns": 1e9 * tau,
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    # the deck's step starts at 20 ns
    report(measure(folder, 20e-9))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"ifamp.py: {error}", file=sys.stderr)
        sys.exit(1)
