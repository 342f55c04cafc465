#!/usr/bin/env python3
"""Every transistor bench at tt, ss and ff with wire loads at 1 and 2 times, and the margin each row keeps."""

import argparse
import csv
import datetime
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gyrel.toml"
BENCHES = ("loop", "vco", "model", "loop_gain", "pump", "pump_offsets")
CORNERS = ("tt", "ss", "ff")
WIRE_SCALES = (1, 2)
RUNS = Path("build/margins")
CSV_PATH = Path("doc/margins.csv")
RST_PATH = Path("doc/generated/margins.rst")

FIFTH = 0.2
COLUMNS = ("row", "where", "limit", "limit_value", "unit", "figure_ws1", "figure_ws2",
           "margin_ws1", "margin_ws2", "kept", "status", "note", "run")

# worst first
STATUSES = ("failed", "missed", "keeps under a fifth", "met")

# Whole words only, because figure names such as divider_failures and static_phase_error are no reason.
ERROR = re.compile(r"\b\w*(Error|Exception|Failed)\b|Traceback|"
                   r"(?i:\b(error|fail|failed|fails|failure|abort|aborted)\b|exited with|not measured|no such file|timed out)")


@dataclass
class Row:
    name: str
    about: str
    bench: str
    limits: list
    unit: str = ""
    stretch: bool = False
    corners: list | None = None
    at: dict = field(default_factory=dict)


@dataclass
class Outcome:
    values: dict
    reason: str | None = None
    cpu_s: float = 0.0


# rows and limits

def read_rows(config=ROOT / CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, included files first."""
    config = Path(config)
    text = tomllib.loads(config.read_text())
    included = text.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(ROOT / path)
    for spec in text.get("spec", []):
        limits = [(kind, float(spec[kind])) for kind in ("min", "max") if kind in spec]
        rows.append(Row(name=spec["name"], about=spec.get("about", ""), bench=spec["figure"].split(".")[0],
                        limits=limits, unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False)),
                        corners=spec.get("corners"), at=spec.get("at", {})))
    return rows


def places(row, corner, fixed=()):
    """The where column of every value that the row should have at this corner. A setting named in
    fixed comes from --at, which takes the place of the row's own list and is left out of the where."""
    if row.corners is not None and corner not in row.corners:
        return []
    at = {name: value for name, value in row.at.items() if name not in fixed}
    names = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return [" ".join([corner] + [f"{name}={value}" for name, value in zip(names, combination)])
            for combination in itertools.product(*choices)]


def expected(rows, bench, corner, fixed=()):
    return [(row.name, where) for row in rows if row.bench == bench for where in places(row, corner, fixed)]


# run results

def plain_where(where, fixed=("wire_scale",)):
    """signoff adds each --at setting to the where column (tt wire_scale=2.0), which the table keeps apart."""
    return " ".join(word for word in where.split() if word.split("=")[0] not in fixed)


def read_values(path, fixed=("wire_scale",)):
    """{(row, where): value} from a values.csv. A row with an empty or non-finite value is left out."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: no row,where,value,unit,netlist header")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != 5:
            raise ValueError(f"{path}: line {number} has {len(line)} fields, not 5")
        name, where, value = (word.strip() for word in line[:3])
        if not value:
            continue
        try:
            figure = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number} has value {value!r}") from None
        if math.isfinite(figure):
            values[(name, plain_where(where, fixed))] = figure
    return values


def last_error(log):
    lines = Path(log).read_text(errors="replace").splitlines() if Path(log).exists() else []
    found = [line.strip() for line in lines if ERROR.search(line)]
    return found[-1] if found else None


def missed_binding(rows, values):
    """Whether a binding row misses its limit, for which signoff sim exits 1 after a complete run."""
    limits = {row.name: row for row in rows if not row.stretch}
    return any(margin(kind, limit, figure) < 0 for (name, _), figure in values.items() if name in limits
               for kind, limit in limits[name].limits)


def collect(folder, log, returncode, rows, bench, corner, fixed=("wire_scale",)):
    """The figures of one finished run and, for a failed run, why it failed."""
    values, reason = {}, None
    try:
        values = read_values(Path(folder) / "spec" / "values.csv", fixed)
    except FileNotFoundError:
        reason = "no spec/values.csv"
    except (ValueError, csv.Error) as error:
        reason = str(error)
    missing = [key for key in expected(rows, bench, corner, fixed) if key not in values]
    if reason is None and missing:
        name, where = missing[0]
        reason = f"{len(missing)} rows missing from spec/values.csv, first {name} at {where}"
    if reason is None and returncode != 0 and not missed_binding(rows, values):
        reason = f"signoff sim exited with {returncode}"
    if reason is not None:
        reason = last_error(log) or reason
    return Outcome(values, reason)


def folder_of(bench, corner, scale):
    return RUNS / f"ws{scale}" / f"{bench}_{corner}"


def simulate(bench, corner, scale, rows):
    return run_bench(bench, corner, {"wire_scale": scale}, folder_of(bench, corner, scale), rows)


def run_bench(bench, corner, settings, folder, rows):
    """One signoff sim run with an --at for each setting, its output in a log beside its --out folder,
    which signoff empties."""
    log = ROOT / folder.with_name(folder.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    command += ["--out", str(folder)]
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            return Outcome({}, f"signoff sim did not start: {error}")
        # wait4 gives this run's own CPU time, ngspice included, where the pool's threads share one process
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    outcome = collect(ROOT / folder, log, process.returncode, rows, bench, corner, tuple(settings))
    outcome.cpu_s = usage.ru_utime + usage.ru_stime
    return outcome


# margins

def margin(kind, limit, figure):
    return limit - figure if kind == "max" else figure - limit


def judge(kind, limit, stretch, figure1, figure2):
    """Margins at both wire scales, the fraction of the first kept at the second, and the status."""
    margin1, margin2 = margin(kind, limit, figure1), margin(kind, limit, figure2)
    kept = margin2 / margin1 if margin1 > 0 else None
    if margin2 < 0:
        status = "missed"
    elif not stretch and kept is not None and kept < FIFTH:
        status = "keeps under a fifth"
    else:
        status = "met"
    return margin1, margin2, kept, status


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def records(rows, outcomes, corners, run=""):
    """One record a row, corner, where and limit, in the configuration's order.
    outcomes holds {(bench, corner, wire scale): Outcome} for the runs that were made."""
    found = []
    for row, corner in itertools.product(rows, corners):
        if (row.bench, corner, WIRE_SCALES[0]) not in outcomes:
            continue
        for where, (kind, limit) in itertools.product(places(row, corner), row.limits):
            runs = [outcomes[(row.bench, corner, scale)] for scale in WIRE_SCALES]
            figures = [run.values.get((row.name, where)) for run in runs]
            record = {"row": row.name, "where": where, "limit": kind + (" stretch" if row.stretch else ""),
                      "limit_value": f"{limit:g}", "unit": row.unit,
                      "figure_ws1": number(figures[0], 6), "figure_ws2": number(figures[1], 6)}
            for scale, figure in zip(WIRE_SCALES, figures):
                if figure is not None:
                    record[f"margin_ws{scale}"] = number(margin(kind, limit, figure))
            if None not in figures:
                _, _, kept, status = judge(kind, limit, row.stretch, *figures)
                record |= {"kept": "" if kept is None else f"{kept:.3f}", "status": status}
            reasons = [f"wire_scale {scale}: {run.reason}" for scale, run in zip(WIRE_SCALES, runs) if run.reason]
            if reasons:
                record |= {"status": "failed", "note": "; ".join(reasons)}
            record["run"] = run
            found.append({column: record.get(column, "") for column in COLUMNS})
    return found


def merged(rows, old, new, corners):
    """The new records, and those of the old table that the new runs did not replace, in the
    configuration's order of rows and corners."""
    benches = {row.name: row.bench for row in rows}
    redone = {(record["row"], record["where"].split()[0]) for record in new}
    redone_runs = {(benches.get(record["row"]), record["where"].split()[0]) for record in new}
    kept = [record for record in old
            if (benches.get(record["row"]), record["where"].split()[0]) not in redone_runs
            and (record["row"], record["where"].split()[0]) not in redone]
    order = {name: index for index, name in enumerate(row.name for row in rows)}
    return sorted(kept + new, key=lambda record: (order.get(record["row"], len(order)),
                                                  CORNERS.index(record["where"].split()[0])
                                                  if record["where"].split()[0] in CORNERS else len(CORNERS)))


def read_table(path):
    """The records of a table that write_csv wrote."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if table and set(table[0]) != set(COLUMNS):
        raise ValueError(f"{path}: columns {sorted(table[0])} are not those of this generator")
    return table


# outputs

def provenance(outputs=(CSV_PATH, RST_PATH)):
    """The commit of the run, and whether files other than the outputs differed from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", *(f":!{path}" for path in outputs)):
        commit += " with uncommitted changes"
    return f"commit {commit} on {datetime.date.today().isoformat()}"


def scope(benches, corners):
    """Words for a narrowed run, empty for the whole set."""
    if set(benches) == set(BENCHES) and set(corners) == set(CORNERS):
        return ""
    return f", {' '.join(benches)} at {' '.join(corners)} only"


def write_csv(path, found, note, generator="benches/margins.py (make margins)", columns=COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator} from {note}\n")
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(found)


def summary(rows, found):
    """Binding rows only: the worst figure at each wire scale, the least kept fraction and the worst status."""
    lines = []
    for row in rows:
        for kind, limit in row.limits:
            mine = [record for record in found if record["row"] == row.name and record["limit"] == kind]
            if row.stretch or not mine:
                continue
            worst = []
            for scale in WIRE_SCALES:
                measured = [record for record in mine if record[f"margin_ws{scale}"]]
                least = min(measured, key=lambda record: float(record[f"margin_ws{scale}"]), default=None)
                worst.append(f"{least[f'figure_ws{scale}']} at {least['where']}" if least else "none")
            kept = [float(record["kept"]) for record in mine if record["kept"]]
            status = min((record["status"] for record in mine), key=STATUSES.index)
            bound = "at most" if kind == "max" else "at least"
            lines.append([f"``{row.name}``", f"{bound} {limit:g} {row.unit}".strip(), *worst,
                          f"{min(kept):.2f}" if kept else "", status])
    return lines


def write_rst(path, lines, note):
    header = ["Row", "Limit", "Worst at wire_scale 1", "Worst at wire_scale 2", "Least margin kept", "Status"]
    text = [f".. generated by benches/margins.py (make margins) from {note}", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


# the runs

def words(text):
    return [word for word in re.split(r"[\s,]+", text) if word]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once")
    parser.add_argument("--benches", default=" ".join(BENCHES))
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--gather", action="store_true",
                        help="read the tables again from the run folders of an earlier make margins, without simulating")
    parser.add_argument("--merge", action="store_true",
                        help="keep the rows of the committed table that these runs do not replace")
    options = parser.parse_args(argv)
    benches, corners = words(options.benches), words(options.corners)
    unknown = sorted(set(benches) - set(BENCHES)) + sorted(set(corners) - set(CORNERS))
    if unknown or options.jobs < 1:
        parser.error(f"unknown bench or corner {', '.join(unknown)}" if unknown else "--jobs must be at least 1")

    rows = read_rows()
    minutes = {bench["name"]: bench.get("minutes", 0) for bench in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    # longest benches first, so that the short ones fill in at the end
    runs = sorted(itertools.product(benches, corners, WIRE_SCALES), key=lambda run: -minutes.get(run[0], 0))

    def one(run):
        bench, corner, scale = run
        outcome = simulate(bench, corner, scale, rows)
        verdict = f"failed: {outcome.reason}" if outcome.reason else "done"
        print(f"margins: {bench} {corner} wire_scale={scale}, {outcome.cpu_s / 60:.1f} CPU-minutes, {verdict}", flush=True)
        return run, outcome

    if options.gather:
        # a failed run shows as rows missing from its values.csv, with the reason from its log
        outcomes = {(bench, corner, scale): collect(ROOT / folder_of(bench, corner, scale),
                                                    ROOT / RUNS / f"ws{scale}" / f"{bench}_{corner}.log", 0, rows, bench, corner)
                    for bench, corner, scale in runs}
    else:
        print(f"margins: {len(runs)} runs, {options.jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            outcomes = dict(pool.map(one, runs))

    note = provenance() + scope(benches, corners)
    found = records(rows, outcomes, [corner for corner in CORNERS if corner in corners], note)
    if options.merge:
        found = merged(rows, read_table(ROOT / CSV_PATH), found, corners)
        note = "several runs, each named in the run column of doc/margins.csv"
    write_csv(ROOT / CSV_PATH, found, note)
    write_rst(ROOT / RST_PATH, summary(rows, found), note)
    failed = sorted(f"{bench} {corner} wire_scale={scale}" for (bench, corner, scale), outcome in outcomes.items()
                    if outcome.reason)
    return report("margins", outcomes, failed, options.gather, [CSV_PATH, RST_PATH])


def report(tool, outcomes, failed, gathered, written):
    """The closing lines of a sweep, and its exit status: 1 when a run failed."""
    total = sum(outcome.cpu_s for outcome in outcomes.values()) / 60
    spent = "read from the run folders" if gathered else f"{total:.0f} CPU-minutes in all"
    print(f"{tool}: {spent}; wrote {' and '.join(str(path) for path in written)}")
    if failed:
        print(f"{tool}: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
