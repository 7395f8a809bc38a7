"""Worst delay and slew error of our tables against signoff's own ngspice runs, per pad and corner, from its report.json."""

import json
import sys
from pathlib import Path

KINDS = ("delay", "slew")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"signoff report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"signoff report {path} does not parse: {error}") from None
    try:
        return report["verdict"], report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"signoff report {path} has no verdict or no arcs items") from None


def worst_errors(items):
    """(pad, corner) to {(kind, place): (error %, table ps, ngspice ps)}, place being 'grid' or
    'between', the error of largest magnitude with its sign. ngspice_ps holds one figure per
    side state, and the table must give the slowest, so the largest is compared."""
    found = {}
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 5 or parts[2] not in KINDS:
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise ReportError(f"arcs item {item.get('name')} has no table_ps or ngspice_ps")
        pad, corner, kind = parts[:3]
        place = "between" if parts[-1] == "between" else "grid"
        table = float(item["table_ps"])
        simulated = max(float(value) for value in item["ngspice_ps"])
        if simulated == 0:
            raise ReportError(f"arcs item {item['name']} has an ngspice figure of 0 ps")
        error = 100.0 * (table - simulated) / abs(simulated)
        entry = found.setdefault((pad, corner), {})
        key = (kind, place)
        if key not in entry or abs(error) > abs(entry[key][0]):
            entry[key] = (error, table, simulated)
    if not found:
        raise ReportError("signoff report has no delay or slew item")
    return found


def table(found):
    lines = ["pad  corner  delay grid %  delay between %  slew grid %  slew between %"]
    for (pad, corner), entry in sorted(found.items(), key=lambda item: (item[0][1], item[0][0])):
        cells = []
        for kind in KINDS:
            for place in ("grid", "between"):
                value = entry.get((kind, place))
                cells.append("-" if value is None else f"{value[0]:+.2f} ({value[1] - value[2]:+.1f} ps)")
        lines.append(f"{pad}  {corner}  " + "  ".join(cells))
    return "\n".join(lines)


def rst_table(found):
    """The same figures as a list-table for doc/."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Pad",
        "     - Corner",
        "     - Delay, grid point (%)",
        "     - Delay, between points (%)",
        "     - Slew, grid point (%)",
        "     - Slew, between points (%)",
    ]
    for (pad, corner), entry in sorted(found.items(), key=lambda item: (item[0][1], item[0][0])):
        lines += [f"   * - {pad.removeprefix('sg13g2_IOPad')}", f"     - {corner}"]
        for kind in KINDS:
            for place in ("grid", "between"):
                value = entry.get((kind, place))
                lines.append("     - -" if value is None else f"     - {value[0]:+.2f} ({value[1] - value[2]:+.1f} ps)")
    return "\n".join(lines)


def csv_table(found):
    """The same figures as a csv-table of one line a pad and corner, for a long report."""
    lines = [
        ".. csv-table::",
        '   :header: "Pad", "Corner", "Delay, grid", "Delay, between", "Slew, grid", "Slew, between"',
        "",
    ]
    for (pad, corner), entry in sorted(found.items(), key=lambda item: (item[0][1], item[0][0])):
        cells = [pad.removeprefix("sg13g2_IOPad"), corner]
        for kind in KINDS:
            for place in ("grid", "between"):
                value = entry.get((kind, place))
                cells.append("-" if value is None else f"{value[0]:+.2f} % ({value[1] - value[2]:+.1f} ps)")
        lines.append("   " + ", ".join(f'"{cell}"' for cell in cells))
    return "\n".join(lines)


def main(argv):
    try:
        verdict, items = read(argv[0])
        found = worst_errors(items)
    except ReportError as error:
        print(f"FAIL {error}")
        return 1
    print(f"verdict {verdict}")
    if "--rst" in argv[1:]:
        print(rst_table(found))
    elif "--csv" in argv[1:]:
        print(csv_table(found))
    else:
        print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
