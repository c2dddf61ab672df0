#!/usr/bin/env python3
"""Crossed-corner results table"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("bias", "dac", "ring_clear", "data_path", "ring", "supply", "eye")
START, END = "<!-- crossed results -->", "<!-- end of crossed results -->"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(?:\s+(?:from|targ|at)=.*)?\s*$", re.MULTILINE)
CPU = re.compile(r"cpu_user_s=([0-9.]+) cpu_sys_s=([0-9.]+)")
EXIT = re.compile(r"^signoff sim \S+ at \S+ exited with (\d+)$|^exit (\d+) end", re.MULTILINE)


def crossings():
    """The corners that sweeps/crossed.toml adds to the lane's own, in its order."""
    with open(ROOT / "sweeps" / "crossed.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def row_names():
    """Each row's name by its words, as the lane's locked limits give them."""
    with open(ROOT / "signoff" / "lane.limits.toml", "rb") as handle:
        return {row["about"]: row["name"] for row in tomllib.load(handle)["spec"]}


def say(text):
    print(f"[crossed] {text}", flush=True)


def read_run(folder, crossing, bench):
    """Figures, row verdicts, status and CPU seconds of one run, or None when it was not run."""
    summary = folder / crossing / f"{bench}.log"
    if not summary.exists():
        return None
    text = summary.read_text(errors="replace")
    logs = sorted((folder / crossing / bench / "spec" / bench).glob("*/*.log"))
    printed = {}
    for log in logs:
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            printed.setdefault(name, float(value))

    # Take each row's verdict from signoff's own table, named as in the locked limits
    rows = {}
    table = folder / crossing / bench / "spec" / "table.md"
    if table.exists():
        names = row_names()
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or cells[0] not in names:
                raise RuntimeError(f"{table} has a row that the locked limits do not name: {line}")
            rows[names[cells[0]]] = (cells[2] or "none", cells[1], cells[7])

    # Read the exit status and CPU time that the run's wrapper logged
    code = EXIT.search(text)
    cpu = CPU.search(text)
    summary_line = re.search(rf"^{bench} {crossing}: (.*?)(?:; see .*)?$", text, re.MULTILINE)
    missed = re.findall(r"^row (\S+), missed", text, re.MULTILINE)
    if code is None:
        status = "not finished"
    elif summary_line and re.match(r"[a-z][a-z0-9_]*=", summary_line.group(1)):
        status = "ran" + (f", missed {', '.join(missed)}" if missed else "")
    else:
        status = "failed: " + (summary_line.group(1) if summary_line else f"exit {code.group(1) or code.group(2)}")
    seconds = float(cpu.group(1)) + float(cpu.group(2)) if cpu else None
    return printed, rows, status, seconds


def bench_lines(folder, bench):
    """The table of one bench over the crossings that ran it, or no lines."""
    runs = {crossing: read_run(folder, crossing, bench) for crossing in crossings()}
    runs = {crossing: run for crossing, run in runs.items() if run is not None}
    if not runs:
        return []
    say(f"{bench}: " + ", ".join(f"{crossing} {run[2].split(':')[0]}" for crossing, run in runs.items()))
    columns = list(runs)
    lines = [f"### {bench}", "",
             f"`signoff sim sweeps/crossed.toml {bench} --corner CROSSING --samples 0`, schematic. A figure in "
             "brackets comes from a run that failed, so it is not a result.", "",
             "| crossing | result | CPU time |", "|---|---|---|"]
    for crossing, (_, _, status, seconds) in runs.items():
        lines.append(f"| {crossing} | {status} | " + (f"{seconds:,.0f} s" if seconds is not None else "not logged") + " |")

    # Rows of the specification, as signoff judged them
    names = []
    for _, rows, _, _ in runs.values():
        names += [name for name in rows if name not in names]
    if names:
        lines += ["", "| row | limit | " + " | ".join(columns) + " |", "|---" * (len(columns) + 2) + "|"]
        for name in names:
            limit = next(rows[name][1] for _, rows, _, _ in runs.values() if name in rows)
            cells = [f"{runs[c][1][name][0]}, {runs[c][1][name][2]}" if name in runs[c][1] else "none" for c in columns]
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")

    # Every figure that the bench printed
    names = []
    for printed, _, _, _ in runs.values():
        names += [name for name in printed if name not in names]
    lines += ["", "| figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name in names:
        cells = []
        for crossing in columns:
            printed, _, status, _ = runs[crossing]
            if name not in printed:
                cells.append("none")
            else:
                cells.append(f"{printed[name]:.5g}" if status.startswith("ran") else f"[{printed[name]:.5g}]")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines + [""]


def record(document, folder):
    """Put every bench's table, read from the run logs in folder, between the markers of document."""
    folder, document = Path(folder), Path(document)
    lines = []
    for bench in BENCHES:
        lines += bench_lines(folder, bench)
    if not lines:
        raise RuntimeError(f"no run log in {folder}")
    text = document.read_text()
    if START not in text or END not in text:
        raise RuntimeError(f"{document} has no crossed results markers")
    head, rest = text.split(START, 1)
    document.write_text(head + "\n".join([START, ""] + lines + [END]) + rest.split(END, 1)[1])
    say(f"wrote {document}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] != ["--record"] or len(sys.argv) != 4:
            raise ValueError("usage: crossed_table.py --record DOCUMENT FOLDER")
        record(*sys.argv[2:4])
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"[crossed] failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
