"""The rows of make extraction-check on the merged view against Magic's finger-by-finger netlist."""

import csv
import math
import sys
from pathlib import Path

ROWS = ("cg_code15", "s11", "nf_dsb", "iip3")
VIEWS = ("merged", "fingers")
AGREEMENT_DB = 0.02


class CheckError(Exception):
    pass


def read_values(path):
    """Figures by (row, corner) from the values.csv that signoff sim leaves."""
    if not path.exists():
        raise CheckError(f"no file {path}")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CheckError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CheckError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}: {line['row']} at {line['where']} reads {value}")
            values[(line["row"], line["where"])] = value
    return values


def compare(merged, fingers, corners, rows=ROWS):
    table = []
    for row in rows:
        for corner in corners:
            pair = []
            for name, values in (("merged", merged), ("fingers", fingers)):
                if (row, corner) not in values:
                    raise CheckError(f"the {name} view has no {row} at {corner}")
                pair.append(values[(row, corner)])
            table.append((row, corner, pair[0], pair[1], pair[0] - pair[1]))
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: extraction_check.py FOLDER CORNER [CORNER ...]", file=sys.stderr)
        return 2
    folder, corners = Path(argv[0]), argv[1:]
    try:
        merged, fingers = (read_values(folder / view / "spec" / "values.csv") for view in VIEWS)
        table = compare(merged, fingers, corners)
    except CheckError as error:
        print(f"extraction check: {error}", file=sys.stderr)
        return 1

    print(f"{'row':<10} {'corner':<8} {'merged':>9} {'fingers':>9} {'difference':>10}")
    worst = 0.0
    for row, corner, merged_value, finger_value, difference in table:
        flag = "  over 0.02" if abs(difference) > AGREEMENT_DB else ""
        print(f"{row:<10} {corner:<8} {merged_value:9.4f} {finger_value:9.4f} {difference:10.4f}{flag}")
        worst = max(worst, abs(difference))
    print(f"largest difference {worst:.4f} dB")
    return 0 if worst <= AGREEMENT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
