import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import tone  # noqa: E402

COMPRESSION_LEVELS_MV = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 30, 50, 70, 100, 130, 160, 200, 250, 300]
INTERMODULATION_LEVELS_MV = [1, 2, 5, 10, 20, 30, 50, 70]
INTERMODULATION_COLUMNS = ["gate_mv", "if_mv", "im3_mv", "im3_dbc", "iip3_mv"]
TEMPERATURE_COLUMNS = [
    "cg_db", "transistor_cg_db", "cg_error_db", "pair_current_ua", "pair_gm_us", "pair_gmb_us", "degeneration_kohm", "tail_capacitance_ff",
    "quad_gm_us", "quad_source_capacitance_ff", "load_kohm", "if_capacitance_ff", "lo_amplitude_mv",
]


def compression_record(levels, gain_of):
    """Gain at each input level and the 1 dB compression point against the gain at the lowest level."""
    if len(levels) < 2:
        raise model.BenchError("compression needs two or more levels")
    rows = [(level, gain_of(level)) for level in sorted(levels)]
    reference = rows[0][1]
    point = tone.compression_point([level for level, _ in rows], [gain for _, gain in rows], reference)
    return rows, point, reference


def temperature_record(folder, temperatures):
    """One row for each asked temperature from the model bench's runs under folder; a temperature
    that has no run, or whose run left no figures, gives a row of nan and is named in the misses."""
    runs = {}
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, name, "model_figures.txt")
        if not os.path.isfile(path):
            continue
        figures = model.read_values(path)
        temperature = figures.get("temperature_c", math.nan)
        if not math.isfinite(temperature):
            raise model.BenchError(f"{path}: no temperature")
        if temperature in runs:
            raise model.BenchError(f"two runs at {temperature:g} C under {folder}")
        runs[temperature] = figures
    rows, misses = [], []
    for temperature in sorted(temperatures):
        figures = runs.get(temperature)
        missing = [column for column in TEMPERATURE_COLUMNS if figures is None or column not in figures]
        if missing:
            misses.append(temperature)
            rows.append([temperature] + [math.nan] * len(TEMPERATURE_COLUMNS))
        else:
            rows.append([temperature] + [figures[column] for column in TEMPERATURE_COLUMNS])
    return rows, misses


def intermodulation_record(levels, figures_of):
    """Two-tone figures at each level per tone, lowest level first."""
    if not levels:
        raise model.BenchError("intermodulation needs one or more levels")
    rows = []
    for level in sorted(levels):
        figures = figures_of(level)
        rows.append([level] + [figures[column] for column in INTERMODULATION_COLUMNS])
    return rows


def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "compression":
        run, record, point_record = arguments[1:]
        values = model.read_parameters(os.path.join(run, "model_parameters.txt"))
        work = os.path.join(run, "compression")
        os.makedirs(work, exist_ok=True)

        def gain_of(level):
            return model.model_conversion(work, values, values["lo_amplitude_mv"], level, name="model_compression")["cg_db"]

        rows, point, reference = compression_record(COMPRESSION_LEVELS_MV, gain_of)
        write_csv(record, ["input_mv", "cg_db"], rows)
        write_csv(point_record, ["ip1db_mv", "cg_small_db"], [(point, reference)])
        print(f"ip1db_mv = {point:.6g}")
        print(f"cg_small_db = {reference:.6g}")
        return 0
    if len(arguments) == 5 and arguments[0] == "intermodulation":
        run, transistor_run, record, point_record = arguments[1:]
        values = model.read_parameters(os.path.join(run, "model_parameters.txt"))
        work = os.path.join(run, "intermodulation")
        os.makedirs(work, exist_ok=True)

        def figures_of(level):
            return tone.intermodulation(model.model_record(work, values, values["lo_amplitude_mv"], level,
                                                           name="model_two_tone", second_amplitude_mv=level))

        rows = intermodulation_record(INTERMODULATION_LEVELS_MV, figures_of)
        write_csv(record, ["input_mv"] + INTERMODULATION_COLUMNS, rows)
        transistors = tone.intermodulation(tone.read_wrdata(os.path.join(transistor_run, "gain.dat")))
        beside = figures_of(transistors["gate_mv"])
        write_csv(point_record, ["source"] + INTERMODULATION_COLUMNS,
                  [["transistors"] + [transistors[column] for column in INTERMODULATION_COLUMNS],
                   ["model"] + [beside[column] for column in INTERMODULATION_COLUMNS]])
        for name, figures in (("transistor", transistors), ("model", beside)):
            print(f"{name}_iip3_mv = {figures['iip3_mv']:.6g}")
            print(f"{name}_im3_dbc = {figures['im3_dbc']:.6g}")
        return 0
    if len(arguments) >= 4 and arguments[0] == "temperature":
        folder, record = arguments[1:3]
        try:
            temperatures = [float(value) for value in arguments[3:]]
        except ValueError:
            raise model.BenchError("temperatures must be numbers") from None
        rows, misses = temperature_record(folder, temperatures)
        write_csv(record, ["temperature_c"] + TEMPERATURE_COLUMNS, rows)
        for temperature in misses:
            print(f"model_records.py: no model figures at {temperature:g} C", file=sys.stderr)
        return 1 if misses else 0
    raise model.BenchError("usage: model_records.py compression RUN RECORD POINT_RECORD | "
                           "intermodulation RUN TRANSISTOR_RUN RECORD POINT_RECORD | "
                           "temperature RUNS RECORD TEMPERATURE...")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (model.BenchError, tone.MeasurementError, OSError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        sys.exit(1)
