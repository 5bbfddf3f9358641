"""Prints the README's results table from the spec table of a signoff run.

Usage: python3 doc/results_table.py [build/signoff/foyra] [RUN LABEL]
"""

import pathlib
import sys

KEEP = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


def main(folder, label):
    lines = (pathlib.Path(folder) / "spec" / "table.md").read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [name for name in KEEP if name not in header]
    if missing or len(lines) < 3:
        raise SystemExit(f"{folder}: table without {missing or 'rows'}")
    columns = [header.index(name) for name in KEEP]
    print(f"From `{label}`. Every bench that holds qvco_core simulates it as extracted from its "
          "layout (capacitance only), and every other cell from its schematic; logic and flow "
          "figures are from Icarus and the routed logic. Stretch rows gate nothing.")
    print()
    print("| " + " | ".join(KEEP) + " |")
    print("|---" * len(KEEP) + "|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"unparsed line: {line}")
        print("| " + " | ".join(cells[column] for column in columns) + " |")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    main(arguments[0] if arguments else "build/signoff/foyra",
         arguments[1] if len(arguments) > 1 else "signoff run signoff/foyra.toml")
