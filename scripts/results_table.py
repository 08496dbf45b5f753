#!/usr/bin/env python3
"""Write the README's table of results from a sign-off run's values.csv, the limits and signoff/pending."""

import argparse
import csv
import pathlib
import re
import statistics
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


class TableError(Exception):
    pass


def rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(config.parent.parent / data["include"])
    return found + data.get("spec", [])


def pending(path):
    """{row: reason} for the spec rows that signoff/pending lists."""
    listed = {}
    for line in pathlib.Path(path).read_text().split("\n"):
        words = line.split(None, 1)
        if words and not line.lstrip().startswith("#") and (match := re.fullmatch(r"[^:]+:spec:(\w+)\*?", words[0])):
            listed[match[1]] = words[1].strip() if len(words) > 1 else ""
    return listed


def values(path):
    """{row: {corner: [values]}} and {row: netlist} from a values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    figures, netlists = {}, {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: the columns row, where, value and netlist are missing")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: '{line['value']}' is not a number for {line['row']}") from None
            corner = line["where"].split()[0].rstrip(",") if line["where"] else ""
            figures.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            netlists[line["row"]] = line["netlist"]
    return figures, netlists


def worst(row, found):
    """The figure of one corner as the row judges it: a statistic over samples, else the worst value."""
    if row.get("samples") and len(found) > 1:
        statistic = row.get("statistic", "")
        if statistic == "sigma":
            return statistics.stdev(found)
        if statistic == "mean":
            return statistics.mean(found)
    if "max" in row and "min" not in row:
        return max(found)
    if "min" in row and "max" not in row:
        return min(found)
    middle = (row["max"] + row["min"]) / 2
    return max(found, key=lambda value: abs(value - middle))


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + unit


def table(spec_rows, figures, netlists, listed, run):
    lines = [f"Figures from {run}. A corner's figure is the worst over the row's temperatures, or the row's "
             "statistic over its mismatch samples.", "",
             "| Row | Limit | tt | ss_cold | ff_hot | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        name = row["name"]
        found = figures.get(name, {})
        cells = [f"{worst(row, found[corner]):.4g}" if corner in found else "-" for corner in CORNERS]
        if name in listed:
            status = f"pending: {listed[name]}"
        elif row.get("stretch"):
            status = "stretch, gates nothing"
        else:
            status = "met" if found else "no figure"
        source = netlists.get(name, "-") if found else "-"
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source} | {status} |")
    return "\n".join(lines)


def bench_times(spec_folder):
    """{bench: (runs, longest minutes, core-minutes)} from the files that each run of a sign-off run leaves behind."""
    times = {}
    for folder in sorted(pathlib.Path(spec_folder).glob("*/*/")):
        start = next((folder / name for name in ("run.sp", "header.spice") if (folder / name).exists()), None)
        end = next((folder / name for name in ("post.log", "run.log", "command.log") if (folder / name).exists()), None)
        if start and end:
            minutes = (end.stat().st_mtime - start.stat().st_mtime) / 60
            runs, longest, total = times.get(folder.parent.name, (0, 0.0, 0.0))
            times[folder.parent.name] = (runs + 1, max(longest, minutes), total + minutes)
    return times


def time_table(times):
    lines = ["| Bench | Runs | Longest run, minutes | Core-minutes |", "|---|---|---|---|"]
    lines += [f"| {bench} | {runs} | {longest:.1f} | {total:.1f} |"
              for bench, (runs, longest, total) in sorted(times.items())]
    lines.append(f"| all | {sum(runs for runs, _, _ in times.values())} | | "
                 f"{sum(total for _, _, total in times.values()):.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--times", action="store_true", help="print only the run time of each bench")
    parser.add_argument("--config", default="signoff/igula.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="", help="words that name the run, for the table's first line")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()
    if arguments.times:
        times = bench_times(pathlib.Path(arguments.values).parent)
        if not times:
            print(f"results_table: no bench runs beside {arguments.values}", file=sys.stderr)
            return 1
        print(time_table(times))
        return 0
    if not arguments.run:
        parser.error("--run names the run that the table comes from")
    try:
        figures, netlists = values(arguments.values)
        text = table(rows(arguments.config), figures, netlists, pending(arguments.pending), arguments.run)
        times = bench_times(pathlib.Path(arguments.values).parent)
        if times:
            text += "\n\nRun time of each bench in that run, all benches sharing 8 cores:\n\n" + time_table(times)
        readme = pathlib.Path(arguments.readme)
        old = readme.read_text()
        if BEGIN not in old or END not in old:
            raise TableError(f"{readme} has no {BEGIN} ... {END} block")
        head, rest = old.split(BEGIN, 1)
        readme.write_text(f"{head}{BEGIN}\n<!-- generated by scripts/results_table.py -->\n{text}\n{END}{rest.split(END, 1)[1]}")
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
