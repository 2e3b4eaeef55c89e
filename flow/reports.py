import math
import os
import re
import sys

CORNERS = ("slow", "fast")

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.MULTILINE)
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.MULTILINE)


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def worst_slack(text, kind):
    values = [value for found, value in WORST_SLACK.findall(text) if found == kind]
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    return number(values[0], f"worst slack {kind}")


def worst_of(slacks):
    if not slacks:
        raise ReportError("no corners to compare")
    return min(slacks.values())


def route_violations(text):
    done = list(ROUTE_DONE.finditer(text))
    if not done:
        raise ReportError("the detailed router did not complete")
    counts = [match for match in ROUTE_COUNT.finditer(text) if match.start() < done[-1].start()]
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    count = counts[-1].group(1)
    if not count.isdigit():
        raise ReportError(f"violation count '{count}' is not a whole number")
    return int(count)


def design_area(text):
    found = DESIGN_AREA.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one design area line, found {len(found)}")
    return number(found[0][0], "design area")


def total_power(text, heading):
    start = text.find(f"\n{heading}\n")
    if start < 0:
        raise ReportError(f"no section '{heading}'")
    section = text[start + len(heading) + 2:]
    following = section.find("\npower ")
    if following >= 0:
        section = section[:following]
    found = POWER_TOTAL.findall(section)
    if len(found) != 1:
        raise ReportError(f"expected one power total under '{heading}', found {len(found)}")
    internal, switching, leakage, total = (number(value, "power") for value in found[0].split())
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise ReportError(f"power total {total} is not the sum of its parts under '{heading}'")
    return total


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def figures(work):
    timing = {corner: read(os.path.join(work, f"timing_{corner}.log")) for corner in CORNERS}
    power = read(os.path.join(work, "power.log"))
    route = read(os.path.join(work, "logs", "sky130hd", "hamix_cal", "base", "5_2_route.log"))
    setup = {corner: worst_slack(text, "max") for corner, text in timing.items()}
    hold = {corner: worst_slack(text, "min") for corner, text in timing.items()}
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = worst_of(setup)
    result["hold_slack_ns"] = worst_of(hold)
    result["route_violations"] = route_violations(route)
    result["cell_area_um2"] = design_area(power)
    result["power_uw"] = total_power(power, "power during calibration") * 1e6
    result["power_calibrated_uw"] = total_power(power, "power when calibrated") * 1e6
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: reports.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
