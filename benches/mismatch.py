import csv
import math
import os
import re
import sys

FIGURES = ["offset_before_signed_mv", "offset_after_signed_mv", "trim_code", "cal_sat"]
AMPLIFIER_FIGURES = ["amplifier_gain", "output_offset_after_signed_mv", "offset_referred_signed_mv"]
COLUMNS = ["corner", "mode", "sample"] + FIGURES + AMPLIFIER_FIGURES
OFFSET_LIMIT_MV = 5.0

# signoff names a run folder CORNER[_ifa_en_VALUE][_sample_N]; --at ifa_en=1 spells the value 1.0, a row's at spells it 1
MODES = {
    "default": {"folder": r"", "figures": FIGURES, "judged": "offset_after_signed_mv"},
    "amplifier": {"folder": r"_ifa_en_1(?:\.0)?", "figures": FIGURES + AMPLIFIER_FIGURES, "judged": "offset_referred_signed_mv"},
}


class RecordError(Exception):
    pass


def check_mode(mode):
    if mode not in MODES:
        raise RecordError(f"unknown mode '{mode}', not one of {', '.join(MODES)}")
    return MODES[mode]


def read_figures(path, mode="default"):
    """The last value printed under each figure name of the mode in one run log."""
    names = check_mode(mode)["figures"]
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    found = {}
    pattern = re.compile(r"^(\w+) = (\S+)\s*$")
    with open(path, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if not match:
                continue
            name = match.group(1)
            # the bench prints the amplifier's figures only with IFA_EN high
            if name in AMPLIFIER_FIGURES and name not in names:
                raise RecordError(f"{path}: prints {name}, so it ran in the amplifier mode, not the {mode} mode")
            if name in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{path}: unparsed value in '{line.strip()}'") from None
                if not math.isfinite(value):
                    raise RecordError(f"{path}: value is not finite in '{line.strip()}'")
                found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def collect(folder, corner, mode="default"):
    """One record per mismatch sample of a cal bench run at one corner in one mode, in sample order."""
    pattern = re.compile(re.escape(corner) + check_mode(mode)["folder"] + r"_sample_(\d+)")
    samples = {}
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for name in names:
        match = pattern.fullmatch(name)
        if not match:
            continue
        sample = int(match.group(1))
        if sample in samples:
            raise RecordError(f"{folder}: sample {sample} of corner {corner} twice, in {samples[sample]} and {name}")
        samples[sample] = name
    if not samples:
        raise RecordError(f"{folder}: no sample of corner {corner} in the {mode} mode")
    records = []
    for sample in sorted(samples):
        figures = read_figures(os.path.join(folder, samples[sample], "run.log"), mode)
        records.append({"corner": corner, "mode": mode, "sample": sample, **{name: None for name in AMPLIFIER_FIGURES}, **figures})
    return records


def summary(records):
    """Spread and worst cases of one corner's records in one mode."""
    if not records:
        raise RecordError("no record to summarise")
    modes = {record["mode"] for record in records}
    if len(modes) != 1:
        raise RecordError(f"records of more than one mode: {', '.join(sorted(modes))}")
    mode = modes.pop()
    judged = check_mode(mode)["judged"]
    before = [record["offset_before_signed_mv"] for record in records]
    after = [record[judged] for record in records]
    mean = sum(before) / len(before)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in before) / max(len(before) - 1, 1))
    worst_before = max(records, key=lambda record: abs(record["offset_before_signed_mv"]))
    worst_after = max(records, key=lambda record: abs(record[judged]))
    figures = {
        "mode": mode,
        "samples": len(records),
        "before_mean_mv": mean,
        "before_sigma_mv": sigma,
        "before_worst_mv": abs(worst_before["offset_before_signed_mv"]),
        "before_worst_sample": worst_before["sample"],
        "after_worst_mv": abs(worst_after[judged]),
        "after_worst_sample": worst_after["sample"],
        "after_over_limit": sum(abs(value) > OFFSET_LIMIT_MV for value in after),
        "saturated": sum(record["cal_sat"] > 0.5 for record in records),
        "codes": (min(record["trim_code"] for record in records), max(record["trim_code"] for record in records)),
        "gains": None,
    }
    if mode == "amplifier":
        gains = [record["amplifier_gain"] for record in records]
        figures["gains"] = (min(gains), max(gains))
    return figures


def parse_row(path, row):
    if None in row or None in row.values():
        raise RecordError(f"{path}: a row whose fields do not match the header")
    mode = row["mode"]
    if mode not in MODES:
        raise RecordError(f"{path}: unknown mode '{mode}' in a row of corner {row['corner']}")
    record = {"corner": row["corner"], "mode": mode, "sample": int(row["sample"])}
    for name in FIGURES + AMPLIFIER_FIGURES:
        text = row[name].strip()
        if name not in MODES[mode]["figures"]:
            if text:
                raise RecordError(f"{path}: {name} is '{text}' in a {mode} mode row, where it must be empty")
            record[name] = None
            continue
        if not text:
            raise RecordError(f"{path}: {name} is empty in a {mode} mode row of corner {row['corner']}, sample {row['sample']}")
        value = float(text)
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite in a row of corner {row['corner']}, sample {row['sample']}")
        record[name] = value
    return record


def read_records(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != set(COLUMNS):
        raise RecordError(f"{path}: columns are not {', '.join(COLUMNS)}")
    try:
        return [parse_row(path, row) for row in rows]
    except (AttributeError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: unparsed row ({error})") from None


def write_records(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for record in records:
            writer.writerow({name: "" if record[name] is None else record[name] for name in COLUMNS})


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def table(records):
    """The records as reStructuredText, one summary table and one table per corner and mode."""
    corners = list(dict.fromkeys(record["corner"] for record in records))
    groups = []
    for corner in corners:
        for mode in MODES:
            group = [record for record in records if record["corner"] == corner and record["mode"] == mode]
            if group:
                groups.append((corner, mode, group))
    lines = [
        ".. This file is generated by benches/mismatch.py from `make mismatch`. Do not edit it by hand.",
        "",
        "Summary",
        "-------",
        "",
        "The after-trim offset is judged against 5 mV. In the default mode it is the offset at IFP/IFN. In the amplifier",
        "mode it is the offset at IFAP/IFAN referred to IFP/IFN, divided by the amplifier's gain measured in the same run.",
        "The sample tables named by corner alone hold the default mode.",
        "",
    ]
    rows = []
    for corner, mode, group in groups:
        figures = summary(group)
        gains = figures["gains"]
        rows.append([
            corner,
            mode,
            figures["samples"],
            f"{figures['before_mean_mv']:+.2f}",
            f"{figures['before_sigma_mv']:.2f}",
            f"{figures['before_worst_mv']:.2f} (sample {figures['before_worst_sample']})",
            f"{figures['after_worst_mv']:.2f} (sample {figures['after_worst_sample']})",
            figures["after_over_limit"],
            figures["saturated"],
            f"{figures['codes'][0]:.0f} to {figures['codes'][1]:.0f}",
            "n/a" if gains is None else f"{gains[0]:.2f} to {gains[1]:.2f}",
        ])
    lines += list_table([
        "Corner", "Mode", "Samples", "Before trim, mean (mV)", "Before trim, sigma (mV)", "Before trim, worst (mV)",
        "After trim, worst (mV)", "After trim, above 5 mV", "CAL_SAT set", "Final codes", "Amplifier gain",
    ], rows)
    # The offset plot reads the default mode's tables by their titles and finds cells by list-table lines, so the
    # amplifier's tables are csv-tables, which it passes over.
    for corner, mode, group in groups:
        if mode == "default":
            title = f"Samples at {corner}"
            lines += ["", title, "-" * len(title), ""]
            lines += list_table(["Sample", "Before trim (mV)", "After trim (mV)", "Code", "CAL_SAT"], [[
                record["sample"],
                f"{record['offset_before_signed_mv']:+.2f}",
                f"{record['offset_after_signed_mv']:+.2f}",
                f"{record['trim_code']:.0f}",
                f"{record['cal_sat']:.0f}",
            ] for record in group])
            continue
        title = f"Samples at {corner}, amplifier mode"
        header = ["Sample", "Before trim (mV)", "After trim at IFP/IFN (mV)", "Gain", "After trim at IFAP/IFAN (mV)",
                  "After trim, referred (mV)", "Code", "CAL_SAT"]
        lines += ["", title, "-" * len(title), "", ".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
        for record in group:
            lines.append("   " + ", ".join([
                f"{record['sample']}",
                f"{record['offset_before_signed_mv']:+.2f}",
                f"{record['offset_after_signed_mv']:+.2f}",
                f"{record['amplifier_gain']:.2f}",
                f"{record['output_offset_after_signed_mv']:+.2f}",
                f"{record['offset_referred_signed_mv']:+.2f}",
                f"{record['trim_code']:.0f}",
                f"{record['cal_sat']:.0f}",
            ]))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) == 5 and arguments[0] == "collect":
        _, folder, corner, mode, path = arguments
        records = collect(folder, corner, mode)
        existing = read_records(path) if os.path.isfile(path) else []
        kept = [record for record in existing if (record["corner"], record["mode"]) != (corner, mode)]
        write_records(path, kept + records)
        return
    if len(arguments) == 3 and arguments[0] == "table":
        with open(arguments[2], "w") as handle:
            handle.write(table(read_records(arguments[1])))
        return
    raise RecordError("usage: mismatch.py collect RUN_FOLDER CORNER default|amplifier RECORDS.csv | table RECORDS.csv OUTPUT.rst")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        sys.exit(1)
