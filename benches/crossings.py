#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "signoff/sbgr.toml"
OUT = "build/crossings"
CONFIG = f"{OUT}/sbgr_crossings.toml"
DOC = "doc/crossings.md"
MAKE = "make crossings"

BENCHES = ["op", "startup", "en_start", "loop", "psrr", "start_window", "trim_switch"]
SLOW = {"loop", "psrr", "en_start"}

# name, transistors, passives and bipolars, temperature (C), supply (V)
CROSSINGS = [
    ("ss_cold_high", "ss", "wcs", -40, 1.32),
    ("ss_hot_low", "ss", "wcs", 85, 1.08),
    ("ff_cold_low", "ff", "bcs", -40, 1.08),
    ("ff_hot_low", "ff", "bcs", 85, 1.08),
    ("sf_cold_low", "sf", "typ", -40, 1.08),
    ("sf_cold_high", "sf", "typ", -40, 1.32),
    ("sf_hot_low", "sf", "typ", 85, 1.08),
    ("sf_hot_high", "sf", "typ", 85, 1.32),
    ("fs_cold_low", "fs", "typ", -40, 1.08),
    ("fs_cold_high", "fs", "typ", -40, 1.32),
    ("fs_hot_low", "fs", "typ", 85, 1.08),
    ("fs_hot_high", "fs", "typ", 85, 1.32),
    ("ss_bcs_hot_low", "ss", "bcs", 85, 1.08),
    ("ss_bcs_hot_high", "ss", "bcs", 85, 1.32),
    ("ff_wcs_cold_low", "ff", "wcs", -40, 1.08),
    ("ff_wcs_cold_high", "ff", "wcs", -40, 1.32),
]

# the crossing sets these, so a row's own sweep of them is dropped
CORNER_KEYS = {"temp", "vdd"}


class CrossingError(Exception):
    pass


@dataclass
class Run:
    crossing: str
    bench: str
    at: dict
    rows: list

    @property
    def label(self):
        return self.bench + "".join(f" {key}={value:g}" for key, value in self.at.items())

    @property
    def folder(self):
        suffix = "".join(f"_{key}{value:g}" for key, value in self.at.items())
        return f"{OUT}/{self.crossing}/{self.bench}{suffix}"

    def command(self, jobs=1):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.crossing,
                 "--out", self.folder, "-j", str(jobs), "--samples", "0"]
        if self.at:
            words += ["--at", ",".join(f"{key}={value:g}" for key, value in self.at.items())]
        return words


# scratch configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def toml_text(top, tables, arrays):
    lines = [f"{key} = {toml_value(value)}" for key, value in top.items()]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    for name, entries in arrays.items():
        for entry in entries:
            lines += ["", f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def chosen_rows(specs, benches):
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        if "samples" in spec or "corners" in spec or spec.get("stretch"):
            continue
        row = {key: value for key, value in spec.items() if key != "at"}
        at = {key: value for key, value in spec.get("at", {}).items() if key not in CORNER_KEYS}
        if at:
            row["at"] = at
        rows.append(row)
    return rows


def corner_entry(name, process, passives, temp, vdd):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passives != "typ":
        entry.update(res=passives, cap=passives, hbt=passives)
    return entry


def scratch_config(source, crossings, benches):
    own = tomllib.loads(source.read_text())
    included = tomllib.loads((source.parent.parent / own["include"]).read_text()) if "include" in own else {}

    top = {key: value for key, value in included.items() if not isinstance(value, (dict, list))}
    top.update({key: value for key, value in own.items()
                if key != "include" and not isinstance(value, (dict, list))})
    tables = {}
    for name in ("models", "library", "spice"):
        for part in (included, own):
            if name in part:
                tables[name] = part[name]

    bench_entries = [bench for bench in own["bench"] if bench["name"] in benches]
    missing = set(benches) - {bench["name"] for bench in bench_entries}
    if missing:
        raise CrossingError(f"{source} has no bench named {', '.join(sorted(missing))}")

    rows = chosen_rows(included.get("spec", []) + own.get("spec", []), benches)
    arrays = {
        "cell": own.get("cell", []),
        "bench": bench_entries,
        "corner": [corner_entry(*crossing) for crossing in crossings],
        "spec": rows,
    }
    return toml_text(top, tables, arrays), rows


def runs_of(rows, crossings, benches):
    runs = []
    for crossing in crossings:
        for bench in benches:
            own = [row for row in rows if row["figure"].split(".")[0] == bench]
            if not own:
                raise CrossingError(f"bench {bench} has no row to judge")
            sweeps = {json.dumps(row.get("at", {}), sort_keys=True) for row in own}
            if len(sweeps) != 1:
                raise CrossingError(f"the rows of bench {bench} sweep different parameters")
            at = own[0].get("at", {})
            names = sorted(at)
            values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
            for combination in itertools.product(*values):
                runs.append(Run(crossing[0], bench, dict(zip(names, combination)), own))
    return runs


# judging one run

def judge(value, row):
    if not math.isfinite(value):
        raise CrossingError(f"{row['name']}: value {value} is not finite")

    # signoff takes a negative figure under a lone max as a broken measurement, not a pass
    if "max" in row and "min" not in row and value < 0:
        raise CrossingError(f"{row['name']}: value {value:g} meets its lone max only by being negative")
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def read_values(path, crossing):
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: header {reader.fieldnames} lacks row, where or value")
        for line in reader:
            where = line["where"] or ""
            if where.split(" ")[0] != crossing:
                raise CrossingError(f"{path}: row {line['row']} is at {where!r}, not {crossing}")
            if line["row"] in values:
                raise CrossingError(f"{path}: row {line['row']} is given twice")
            try:
                values[line["row"]] = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {line['row']} has value {line['value']!r}")
    return values


def reason_for(name, log):
    for line in log.splitlines():
        if line.startswith(f"row {name}, "):
            return line[len(f"row {name}, "):].strip()
    return "no value and no word from signoff"


def outcomes(run, returncode, log, values_path):
    try:
        values = read_values(values_path, run.crossing)
    except CrossingError as error:
        return [(row, None, "failed to run", str(error)) for row in run.rows]

    results = []
    for row in run.rows:
        if row["name"] in values:
            value = values[row["name"]]
            try:
                results.append((row, value, judge(value, row), ""))
            except CrossingError as error:
                results.append((row, value, "failed to run", str(error)))
        else:
            results.append((row, None, "failed to run", reason_for(row["name"], log)))

    # signoff exits 0 only when every row was measured and met
    every_met = all(result[2] == "met" for result in results)
    if every_met != (returncode == 0):
        note = f"signoff exited {returncode}, which disagrees with the values read"
        results = [(row, value, "failed to run", note) for row, value, _, _ in results]
    return results


def execute(run, jobs=1):
    words = run.command(jobs)
    process = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    log = process.stdout + process.stderr
    folder = ROOT / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(log)
    print(f"{run.crossing} {run.label}: exit {process.returncode}", flush=True)
    return outcomes(run, process.returncode, log, folder / "spec" / "values.csv")


# report

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def value_text(value, row):
    if value is None:
        return "no value"
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{value:.4g}{unit}"


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)


INPUTS = ["circuits", "benches", "signoff", "measure", "layout"]


def revision():
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "an unknown revision"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", *INPUTS)
    changed = sorted(line[3:] for line in dirty.stdout.splitlines() if line.strip())
    if changed:
        return f"commit {head.stdout.strip()} with uncommitted changes to {', '.join(changed)}"
    return f"commit {head.stdout.strip()}"


def same_inputs(first, last):
    # two clean commits whose circuits, testbenches, measurements, layout and sign-off files agree
    if not (first.startswith("commit ") and last.startswith("commit ")) or " " in first[7:] + last[7:]:
        return False
    return git("diff", "--quiet", first[7:], last[7:], "--", *INPUTS).returncode == 0


def netlists_used(folder):
    kinds = set()
    for path in folder.glob("*/*/spec/values.csv"):
        with path.open(newline="") as stream:
            kinds |= {line.get("netlist") or "an unnamed netlist" for line in csv.DictReader(stream)}
    return sorted(kinds)


def report(crossings, table, netlists, revisions, drawn=()):
    passives = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}
    counts = {name: sum(1 for line in table if line[4] == name) for name in ("met", "missed", "failed to run")}
    source = " and ".join(netlists) if netlists else "no netlist, because no run gave a value"
    first, last = revisions
    if first == last:
        tree = f"on {first}"
    elif same_inputs(first, last):
        tree = (f"on {first}, and the later commits up to {last[7:]} changed no circuit, testbench, "
                "measurement, layout or sign-off file")
    else:
        tree = f"starting on {first} and ending on {last}, so the runs saw more than one state"
    if drawn:
        source += (f" as signoff labels it, with {', '.join(drawn)} drawn and extracted and the other "
                   "blocks as schematics")

    lines = [
        f"<!-- generated by {MAKE} (python3 benches/crossings.py); edit the script, not this file -->",
        "",
        "# Corner crossings",
        "",
        "The sign-off corners pair the slow transistors with the low supply and cold (slow_cold) and the "
        "fast ones with the high supply and heat (fast_hot). The crossings below pair them the other ways "
        "that the specification's ranges allow. Each is run once, outside CI, on the shortest testbenches "
        "of each block: op, startup, en_start (pins 0000 and 1111), loop and psrr for the whole reference, "
        "start_window for the starter and trim_switch for the trim switches. The limits are those of the "
        "sign-off rows for the same figures.",
        "",
        f"The figures come from `signoff sim` {tree}, netlist: {source}. "
        f"`{MAKE}` first writes {CONFIG} from {SOURCE} (its library, simulator options, testbenches and "
        "rows, with the crossings as corners), and each command in the table reruns one line from there.",
        "",
        "## Crossings",
        "",
        "The skewed transistor corners (sf, fs) keep typical passives and bipolars, so their figures show "
        "the NMOS to PMOS skew alone. The passive and bipolar extremes are crossed with both transistor "
        "extremes in the last four crossings.",
        "",
        "| crossing | transistors | res, cap, hbt | temp (C) | vdd (V) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {passives[kind]} | {temp} | {vdd:.2f} |"
              for name, process, kind, temp, vdd in crossings]

    lines += [
        "",
        "## Results",
        "",
        f"Of {len(table)} rows, {counts['met']} were met, {counts['missed']} missed and "
        f"{counts['failed to run']} failed to run.",
        "",
    ]
    unmet = [line for line in table if line[4] != "met"]
    if unmet:
        lines += ["| crossing | bench | figure | value | limit | result |", "|---|---|---|---|---|---|"]
        lines += [f"| {line[0]} | {line[1]} | {line[2]} | {line[3]} | {line[5]} | {line[4]} |" for line in unmet]
        lines += ["", "Every row:", ""]

    lines += ["| crossing | bench | figure | value | limit | result | command |", "|---|---|---|---|---|---|---|"]
    for crossing, label, figure, value, result, limit, command, note in table:
        shown = f"{result} ({note})".replace("|", "\\|") if note else result
        lines.append(f"| {crossing} | {label} | {figure} | {value} | {limit} | {shown} | `{command}` |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="runs the short benches at the corner crossings")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff runs at once, one core each")
    parser.add_argument("--crossing", action="append", help="only this crossing, and print instead of writing the document")
    options = parser.parse_args(arguments)

    crossings = CROSSINGS
    if options.crossing:
        unknown = set(options.crossing) - {crossing[0] for crossing in CROSSINGS}
        if unknown:
            parser.error(f"unknown crossing {', '.join(sorted(unknown))}")
        crossings = [crossing for crossing in CROSSINGS if crossing[0] in options.crossing]

    # fresh scratch folder
    out = ROOT / OUT
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    first = revision()
    text, rows = scratch_config(ROOT / SOURCE, CROSSINGS, BENCHES)
    (ROOT / CONFIG).write_text(text)
    runs = runs_of(rows, crossings, BENCHES)

    check = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        note = f"signoff validate refused {CONFIG}: {(check.stdout + check.stderr).strip()}"
        results = [[(row, None, "failed to run", note) for row in run.rows] for run in runs]
    else:
        # the ac and en testbenches first, because they take longest and would otherwise trail the rest
        order = sorted(range(len(runs)), key=lambda index: (runs[index].bench not in SLOW, index))
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            done = dict(zip(order, pool.map(execute, [runs[index] for index in order])))
        results = [done[index] for index in range(len(runs))]

    table = []
    for run, outcome in zip(runs, results):
        for row, value, result, note in outcome:
            table.append((run.crossing, run.label, row["figure"].split(".")[1], value_text(value, row),
                          result, limit_text(row), " ".join(run.command()), note))

    drawn = [cell["name"] for cell in tomllib.loads((ROOT / SOURCE).read_text()).get("cell", [])
             if cell.get("layout")]
    document = report(crossings, table, netlists_used(out), (first, revision()), drawn)
    if options.crossing:
        print(document)
    else:
        (ROOT / DOC).write_text(document)
        print(f"{DOC} written")

    bad = [line for line in table if line[4] != "met"]
    for line in bad:
        print(f"{line[0]} {line[1]} {line[2]}: {line[3]}, {line[4]} ({line[5]}) {line[7]}".rstrip())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
