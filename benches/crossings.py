#!/usr/bin/env python3
"""Each block's shortest bench and the loop bench at the crossings of process, supply, temperature and passives that the corners leave out."""

import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import margins
from margins import ROOT

RUNS = Path("build/crossings")
CSV_PATH = Path("doc/crossings.csv")
RST_PATH = Path("doc/generated/crossings.rst")
COLUMNS = ("crossing", "where", "bench", "row", "limit", "limit_value", "unit", "figure", "margin", "status", "note")


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    settings: dict
    benches: tuple


# Every crossing fixes the temperature, which takes the place of the vco rows' list of both ends, so
# each bench runs once. The vco bench reads the supply jitter at every crossing, and the loop bench
# locks there from the predicted preset, each acquisition as long as its own length rule gives.
CROSSINGS = (
    Crossing("slow_cold", "ss, 0.665 V, -40 C", "ss", {"vdd": 0.665, "temp": -40},
             ("loop", "pump", "pump_offsets", "vco", "model", "loop_gain")),
    Crossing("fast_hot", "ff, 0.665 V, 125 C", "ff", {"vdd": 0.665, "temp": 125},
             ("loop", "pump", "pump_offsets", "vco", "model", "loop_gain")),
    Crossing("ss_passives_low", "ss, passives 0.8", "ss", {"res_scale": 0.8, "cap_scale": 0.8, "temp": 125},
             ("loop", "pump", "pump_offsets", "vco", "model", "loop_gain")),
    Crossing("ff_passives_high", "ff, passives 1.2", "ff", {"res_scale": 1.2, "cap_scale": 1.2, "temp": -40},
             ("loop", "pump", "pump_offsets", "vco", "model", "loop_gain")),
)


def where_of(crossing):
    return " ".join([crossing.corner] + [f"{name}={value:g}" for name, value in crossing.settings.items()])


def folder_of(crossing, bench):
    return RUNS / crossing.name / bench


def log_of(crossing, bench):
    folder = folder_of(crossing, bench)
    return folder.with_name(folder.name + ".log")


# run results

def settings_in(where):
    """(corner, [(name, value), ...]) from a where column such as "ff temp=125.0 vdd=0.665"."""
    words = where.split()
    if not words or "=" in words[0]:
        raise ValueError(f"where {where!r} does not start with a corner")
    found = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"where {where!r}: {word!r} is not NAME=VALUE")
        try:
            found.append((name, float(value)))
        except ValueError:
            raise ValueError(f"where {where!r}: {word!r} has no number") from None
    return words[0], found


def stray(path, crossing):
    """The first value of a values.csv that was not made at the crossing's corner and settings, or None.
    This catches an --at that signoff dropped or a row's own list that ran beside it."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))[1:]
    wanted = {name: float(value) for name, value in crossing.settings.items()}
    for line in lines:
        if len(line) < 2:
            continue
        corner, found = settings_in(line[1].strip())
        names = [name for name, _ in found]
        if (corner != crossing.corner or set(names) != set(wanted)
                or any(abs(value - wanted[name]) > 1e-9 * max(1.0, abs(value)) for name, value in found)):
            return f"row {line[0].strip()} was made at {line[1].strip()}, not at {where_of(crossing)}"
    return None


def check(outcome, folder, crossing):
    if outcome.reason is None:
        try:
            outcome.reason = stray(ROOT / folder / "spec" / "values.csv", crossing)
        except (OSError, ValueError, csv.Error) as error:
            outcome.reason = str(error)
    return outcome


def gather(crossing, bench, rows):
    """A finished run read again from its folder. Its CPU time is not kept there."""
    folder = folder_of(crossing, bench)
    outcome = margins.collect(ROOT / folder, ROOT / log_of(crossing, bench), 0, rows, bench, crossing.corner,
                              tuple(crossing.settings))
    return check(outcome, folder, crossing)


def simulate(crossing, bench, rows):
    folder = folder_of(crossing, bench)
    outcome = margins.run_bench(bench, crossing.corner, crossing.settings, folder, rows)
    return check(outcome, folder, crossing)


# the table

def records(rows, outcomes):
    """One record a crossing, bench, row and limit. outcomes holds {(crossing name, bench): Outcome}."""
    found = []
    for crossing in CROSSINGS:
        fixed = tuple(crossing.settings)
        for bench in crossing.benches:
            if (crossing.name, bench) not in outcomes:
                continue
            outcome = outcomes[(crossing.name, bench)]
            for row in rows:
                if row.bench != bench or not margins.places(row, crossing.corner, fixed):
                    continue
                for kind, limit in row.limits:
                    record = {"crossing": crossing.name, "where": where_of(crossing), "bench": bench}
                    record |= judged(row, kind, limit, outcome.values.get((row.name, crossing.corner)), outcome.reason)
                    found.append({column: record.get(column, "") for column in COLUMNS})
    return found


def judged(row, kind, limit, figure, reason):
    """A row's figure against one of its limits. A failed run or a missing figure is failed."""
    record = {"row": row.name, "limit": kind + (" stretch" if row.stretch else ""), "limit_value": f"{limit:g}",
              "unit": row.unit, "figure": margins.number(figure, 6)}
    if figure is not None:
        left = margins.margin(kind, limit, figure)
        record |= {"margin": margins.number(left), "status": "met" if left >= 0 else "missed"}
    if reason:
        record |= {"status": "failed", "note": reason}
    elif figure is None:
        record |= {"status": "failed", "note": "no value in spec/values.csv"}
    return record


def summary(rows, found):
    """Binding rows only: the figure at each crossing, marked where it missed or its run failed."""
    lines = []
    for row in rows:
        for kind, limit in row.limits:
            mine = {record["crossing"]: record for record in found
                    if record["row"] == row.name and record["limit"] == kind}
            if row.stretch or not mine:
                continue
            cells = []
            for crossing in CROSSINGS:
                record = mine.get(crossing.name)
                if record is None:
                    cells.append("")
                elif record["status"] == "met":
                    cells.append(record["figure"])
                else:
                    cells.append(", ".join(word for word in (record["figure"], record["status"]) if word))
            bound = "at most" if kind == "max" else "at least"
            bench = next(iter(mine.values()))["bench"]
            lines.append([f"``{row.name}``", f"{bound} {limit:g} {row.unit}".strip(), bench, *cells])
    return lines


# outputs

def write_csv(path, found, note):
    margins.write_csv(path, found, note, "benches/crossings.py (make crossings)", COLUMNS)


def write_rst(path, lines, note):
    header = ["Row", "Limit", "Bench"] + [crossing.title for crossing in CROSSINGS]
    text = [f".. generated by benches/crossings.py (make crossings) from {note}", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


# the runs

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    parser.add_argument("--gather", action="store_true",
                        help="read the tables again from the run folders of an earlier make crossings, without simulating")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    rows = margins.read_rows()
    minutes = {bench["name"]: bench.get("minutes", 0)
               for bench in tomllib.loads((ROOT / margins.CONFIG).read_text())["bench"]}
    # longest benches first, so that the short ones fill in at the end
    runs = sorted(((crossing, bench) for crossing in CROSSINGS for bench in crossing.benches),
                  key=lambda run: -minutes.get(run[1], 0))

    def one(run):
        crossing, bench = run
        outcome = simulate(crossing, bench, rows)
        verdict = f"failed: {outcome.reason}" if outcome.reason else "done"
        print(f"crossings: {bench} at {where_of(crossing)}, {outcome.cpu_s / 60:.1f} CPU-minutes, {verdict}", flush=True)
        return (crossing.name, bench), outcome

    if options.gather:
        outcomes = {(crossing.name, bench): gather(crossing, bench, rows) for crossing, bench in runs}
    else:
        print(f"crossings: {len(runs)} runs, {options.jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            outcomes = dict(pool.map(one, runs))

    note = margins.provenance((CSV_PATH, RST_PATH))
    if options.gather:
        note = f"the run folders in {RUNS}, read at {note}"
    found = records(rows, outcomes)
    write_csv(ROOT / CSV_PATH, found, note)
    write_rst(ROOT / RST_PATH, summary(rows, found), note)
    missed = sorted({f"{record['row']} at {record['where']}" for record in found
                     if record["status"] == "missed" and "stretch" not in record["limit"]})
    failed = sorted(f"{bench} at {name}" for (name, bench), outcome in outcomes.items() if outcome.reason)
    if missed:
        print(f"crossings: {len(missed)} binding rows missed: {', '.join(missed)}")
    return margins.report("crossings", outcomes, failed, options.gather, [CSV_PATH, RST_PATH])


if __name__ == "__main__":
    sys.exit(main())
