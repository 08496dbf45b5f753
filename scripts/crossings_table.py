#!/usr/bin/env python3
"""doc/crossings.md from the tables that signoff wrote for each run of `make crossings` (build/crossings/)."""

import pathlib
import subprocess
import sys
import tomllib

TOP = pathlib.Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def rows_of(folder):
    """(bench, corner, cells of one row of signoff's table) for every BENCH@CORNER.log in folder."""
    logs = sorted(folder.glob("*@*.log"))
    if not logs:
        raise SystemExit(f"{folder}: no crossing runs")
    found = []
    for log in logs:
        bench, corner = log.stem.split("@")
        table = log.with_suffix(".md")
        lines = table.read_text().splitlines() if table.is_file() else []
        if len(lines) < 3 or lines[0].strip() != HEADER:
            text = log.read_text()
            ran = "Not a sign-off" in text and "row " not in text and "ngspice:" not in text
            why = "no row uses this bench, figures in its log" if ran else "no table: the run stopped, see its log"
            found.append((bench, corner, [why, "", "", "", "", "", "", ""]))
            continue
        for line in lines[2:]:
            found.append((bench, corner, [cell.strip() for cell in line.strip().strip("|").split("|")]))
    return found


def drawn(config):
    """Names of the cells that a configuration simulates from their layout."""
    cells = tomllib.loads(pathlib.Path(config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def write(found, commit, extracted, target):
    netlist = f"extracted {', '.join(extracted)} and the schematic of every other block" if extracted else "the schematic"
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges that the three",
        f"sign-off corners do not reach (benches/crossings.toml), on the {netlist} at commit {commit},",
        "by `make crossings`. scripts/crossings_table.py generated this page from the tables that signoff wrote",
        "for each run. A row missed here is mended and kept as a row, or listed in signoff/pending.",
        "",
        "| Bench | Corner | Row | Limit | Value | Unit | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench, corner, cells in found:
        row, limit, worst, unit, status = cells[0], cells[1], cells[2], cells[3], cells[-1]
        lines.append(f"| {bench} | {corner} | {row} | {limit} | {worst} | {unit} | {status} |")
    target.write_text("\n".join(lines) + "\n")


def main():
    found = rows_of(TOP / "build" / "crossings")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=TOP).stdout.strip() or "unknown"
    write(found, commit, drawn(TOP / "signoff" / "igula.toml"), TOP / "doc" / "crossings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
