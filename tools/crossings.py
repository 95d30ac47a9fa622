#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import concurrent.futures
import csv
import dataclasses
import io
import itertools
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import tarfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ibahold.toml"
WORK = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"

BENCHES = ("function", "settle_fast", "settle_slow", "droop", "loop_fast", "loop_slow")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("high", "low")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 105.0)
MAX_JOBS = 8
PASSIVE_WORDS = {"typ": "typical", "high": "high", "low": "low"}


@dataclasses.dataclass(frozen=True)
class Case:
    bench: str
    process: str
    passives: str
    vdd: float
    temp: float

    @property
    def corner(self):
        return f"cross_{self.process}_{self.passives}"

    @property
    def label(self):
        return f"{self.process}_{self.passives}_{self.vdd:g}V_{self.temp:g}C"

    def __str__(self):
        return f"{self.bench} {self.process} R/C {self.passives} {self.vdd:g} V {self.temp:g} C"


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"from {self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def holds(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclasses.dataclass
class Outcome:
    case: Case
    row: str
    figure: str
    value: float
    limit: str
    status: str
    reason: str = ""


# list the cases

def cases(benches=BENCHES, passive_processes=PROCESSES):
    """Every transistor corner at the four supply and temperature ends, then each passive end on the chosen processes."""
    found = []
    ends = list(itertools.product(SUPPLIES, TEMPERATURES))
    for bench in benches:
        for process, (vdd, temp) in itertools.product(PROCESSES, ends):
            found.append(Case(bench, process, "typ", vdd, temp))
        for process, passives, (vdd, temp) in itertools.product(passive_processes, PASSIVES, ends):
            found.append(Case(bench, process, passives, vdd, temp))
    return found


# read the configuration

def read_config(path, root=ROOT, seen=None):
    """The configuration and every file it includes, merged as far as the rows need."""
    seen = set() if seen is None else seen
    path = (root / path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"error: cannot read {path}: {error}")
    included = table.pop("include", [])
    merged = {"spec": [], "bench": [], "corner": []}
    for other in [included] if isinstance(included, str) else included:
        part = read_config(other, root, seen)
        for key in merged:
            merged[key] += part.get(key, [])
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def rows_of(config, bench):
    """Rows that judge a bench's figure, less stretch rows and the mismatch rows, which a crossing's nominal run can't judge."""
    found = []
    for entry in config["spec"]:
        if entry.get("figure", "").split(".", 1)[0] != bench or entry.get("stretch") or entry.get("samples"):
            continue
        found.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max")))
    return found


def corner_config(case, config=CONFIG):
    """A configuration that adds exactly this case's corner to the project's own."""
    # Give the corner a nominal supply and temperature, because every run sets both with --at.
    lines = [f'include = "{config}"', "", "[[corner]]", f'name = "{case.corner}"', f'process = "{case.process}"',
             "vdd = 1.8", "temp = 27"]
    if case.passives != "typ":
        lines += [f'res = "{case.passives}"', f'cap = "{case.passives}"']
    return "\n".join(lines) + "\n"


# run one case

def command(case, config_path, folder):
    return ["signoff", "sim", str(config_path), case.bench, "--corner", case.corner,
            "--at", f"vdd={case.vdd:g}", "--at", f"temp={case.temp:g}", "--samples", "0", "--out", str(folder), "-j", "1"]


def run(case, rows, work):
    folder = work / "runs" / case.bench / case.label
    argv = command(case, work / "corners" / f"{case.corner}.toml", folder)
    try:
        result = subprocess.run(argv, cwd=work / "tree", capture_output=True, text=True)
    except OSError as error:
        return judge(case, rows, None, f"signoff could not start: {error}", folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{case.label}.log").write_text(shlex.join(argv) + "\n" + result.stdout + result.stderr)
    return judge(case, rows, result.returncode, result.stdout + result.stderr, folder)


# read a finished run

def judged_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                values[record["row"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                continue
    return values


def verdicts(output):
    found = {}
    for line in output.splitlines():
        if match := re.match(r"row ([\w.+-]+), ([a-z ]+?): (.*)$", line):
            found[match[1]] = (match[2], match[3])
    return found


def printed(output, case):
    """Figures that the bench printed, whether or not signoff judged them, and the summary line itself."""
    for line in output.splitlines():
        if line.startswith(f"{case.bench} {case.corner} ") and ": " in line:
            summary = line.split(": ", 1)[1]
            figures = {}
            for name, word in re.findall(r"(?:^|, )(\w+)=([^,\s]+)", summary):
                try:
                    figures[name] = float(word.split("..")[0])
                except ValueError:
                    figures[name] = None
            return figures, summary
    return {}, ""


def refusal(output):
    match = re.search(r"^SIGNOFF ERROR: (.*)$", output, re.M)
    return match[1] if match else ""


def tidy(text):
    text = re.sub(r";? see \S+$", "", text.strip())
    text = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", text)
    return re.sub(r"(?:/|\b[\w.-]+/)[\w./-]*/([\w.-]+)", r"\1", text)


def judge(case, rows, returncode, output, folder):
    """One outcome a row. Anything short of a judged figure inside its limit is a miss, or not run if signoff refused."""
    if not rows:
        return [Outcome(case, "", "", None, "", "missed", "no row of the configuration uses this bench")]
    ran = (folder / "spec" / case.bench).is_dir()
    if returncode is None or (refusal(output) and not ran):
        reason = tidy(refusal(output) or output or "signoff gave no reason")
        return [Outcome(case, row.name, row.quantity, None, row.limit, "not run", reason) for row in rows]
    values, said = judged_values(folder), verdicts(output)
    figures, summary = printed(output, case)
    found = []
    for row in rows:
        value = values.get(row.name)
        status, words = said.get(row.name, ("", ""))
        shown = value if value is not None else figures.get(row.quantity)
        if returncode not in (0, 1):
            reason = f"signoff ended with status {returncode}" + (f": {tidy(refusal(output))}" if refusal(output) else "")
        elif value is None and status:
            reason = f"signoff judged no figure: {tidy(words)}"
        elif value is None:
            reason = f"no figure: {tidy(summary) or 'signoff printed no verdict for the row'}"
        elif not math.isfinite(value):
            reason = "the figure is not a number"
        elif not row.holds(value):
            reason = "outside the limit"
        elif not status.startswith("met"):
            reason = f"signoff says {status or 'nothing'}: {tidy(words)}"
        else:
            reason = ""
        found.append(Outcome(case, row.name, row.quantity, shown, row.limit, "missed" if reason else "met", reason))
    return found


# copy the project

def git(*argv, root=ROOT, text=True):
    return subprocess.run(["git", *argv], cwd=root, capture_output=True, text=text)


def snapshot(folder, revision=None, root=ROOT):
    """Copy the work tree, or export a commit, into folder. Return the commit and the paths that differ from it."""
    # Run every case on a copy, because other edits to the tree during a long run would mix two circuits in one table.
    head = git("rev-parse", "--short", f"{revision or 'HEAD'}^{{commit}}", root=root)
    if head.returncode != 0:
        raise SystemExit(f"error: {revision or 'HEAD'} is not a commit of {root}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # export a commit
    if revision:
        archive = git("archive", "--format=tar", revision, root=root, text=False)
        if archive.returncode != 0:
            raise SystemExit(f"error: git archive {revision} failed: {archive.stderr.decode(errors='replace').strip()}")
        with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as bundle:
            bundle.extractall(folder, filter="data")
        return head.stdout.strip(), []

    # copy tracked and untracked files, leaving out ignored ones
    changed = git("status", "--porcelain", root=root).stdout
    names = git("ls-files", "-z", "--cached", "--others", "--exclude-standard", root=root).stdout.split("\0")
    for name in filter(None, names):
        source = root / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    return head.stdout.strip(), sorted(line[3:].strip('"') for line in changed.splitlines() if line[3:])


def build_copy(folder):
    """Build the copy, which draws the layouts that the configuration simulates."""
    print("building the copy", flush=True)
    built = subprocess.run(["make", "build"], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise SystemExit(f"error: make build failed in the copy:\n{built.stdout[-2000:]}{built.stderr[-2000:]}")


# write the table


def escape(text):
    text = re.sub(r"([\\`*|])", r"\\\1", str(text))
    return re.sub(r"(?<!\w)_|_(?!\w)", r"\\_", text)


def number(value):
    return "none" if value is None else f"{value:.4g}"


def simple_table(header, lines):
    """A reStructuredText simple table. The first column must never be empty."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    border = "  ".join("=" * width for width in widths)
    out = [border, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), border]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [border, ""]


def case_status(outcomes):
    if all(outcome.status == "not run" for outcome in outcomes):
        return "not run"
    missed = [outcome.row or "run" for outcome in outcomes if outcome.status != "met"]
    return "missed " + ", ".join(missed) if missed else "met"


def render(outcomes, head, changed, command_line):
    by_case, rows = {}, {}
    for outcome in outcomes:
        by_case.setdefault(outcome.case, []).append(outcome)
        if outcome.row:
            rows.setdefault(outcome.case.bench, {})[outcome.row] = (outcome.figure, outcome.limit)
    met = sum(case_status(group) == "met" for group in by_case.values())
    refused = sum(case_status(group) == "not run" for group in by_case.values())
    folders = sorted({path.split("/")[0] for path in changed})
    changes = (f" The work tree had uncommitted changes in {', '.join(folders)}, so the circuit is that commit"
               " with those changes.") if folders else ""

    benches = list(dict.fromkeys(outcome.case.bench for outcome in outcomes))
    passive = [process for process in PROCESSES if any(outcome.case.process == process and outcome.case.passives != "typ"
                                                      for outcome in outcomes)]
    if passive == list(PROCESSES):
        where = "every process"
    elif passive:
        where = f"the {' and '.join(passive)} process{'es' if len(passive) > 1 else ''}"
    else:
        where = "no process"
    text = ["Crossings", "=========", "",
            "The five corners of the specification pair the slow process with the low supply and the fast process with the high"
            f" supply. This page holds one run of the track-and-hold's shortest testbenches ({', '.join(benches)}) at"
            " the crossings of the supply, temperature and process ranges that those corners leave out. Every"
            " transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and"
            " both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then, on"
            f" {where}, with both at their high and at their low end.",
            "",
            "Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own"
            " under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run"
            " cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it."
            " A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.",
            "",
            "You run the set with ``make crossings``, which copies the work tree, or with"
            " ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from"
            " the last results. Run it once before the corners count as closed, and keep each case that misses as a"
            " project row or list it as pending. The rows function_tt and droop bind only at their named corners in"
            " sign-off, so here they show how far from those corners their figures hold.",
            "", "Run", "---", "",
            f"The table comes from commit {head}.{changes} It was made by this command:",
            "", "::", "", f"   {command_line}", "",
            f"Of {len(by_case)} cases, {met} met every row, {len(by_case) - met - refused} missed at least one and"
            f" {refused} were not run.", ""]

    misses = [outcome for outcome in outcomes if outcome.status != "met"]
    text += ["Misses", "------", ""]
    if misses:
        header = ["Bench", "Process", "R and C", "vdd (V)", "Temp (C)", "Row", "Value", "Limit", "Status", "Reason"]
        lines = [[escape(outcome.case.bench), outcome.case.process, PASSIVE_WORDS[outcome.case.passives],
                  f"{outcome.case.vdd:g}", f"{outcome.case.temp:g}", escape(outcome.row or "none"), number(outcome.value),
                  outcome.limit or "none", outcome.status, escape(outcome.reason)] for outcome in misses]
        text += simple_table(header, lines)
    else:
        text += ["Every case met every row.", ""]

    text += ["Cases", "-----", ""]
    for bench in benches:
        text += [bench, "~" * len(bench), ""]
        used = rows.get(bench, {})
        if used:
            text += simple_table(["Row", "Figure", "Limit"], [[escape(name), escape(figure), limit] for name, (figure, limit) in used.items()])
        quantities = list(dict.fromkeys(figure for figure, _ in used.values()))
        header = ["Process", "R and C", "vdd (V)", "Temp (C)", *map(escape, quantities), "Status"]
        lines = []
        for case, group in by_case.items():
            if case.bench != bench:
                continue
            values = {outcome.figure: outcome.value for outcome in group}
            lines.append([case.process, PASSIVE_WORDS[case.passives], f"{case.vdd:g}", f"{case.temp:g}",
                          *(number(values.get(quantity)) for quantity in quantities), escape(case_status(group))])
        text += simple_table(header, lines)
    return "\n".join(text).rstrip() + "\n"


# keep the results

def save(path, outcomes, head, changed, command_line):
    data = {"commit": head, "changes": changed, "command": command_line,
            "outcomes": [dataclasses.asdict(outcome) for outcome in outcomes]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run the crossings first")
    try:
        data = json.loads(path.read_text())
        outcomes = [Outcome(**(record | {"case": Case(**record["case"])})) for record in data["outcomes"]]
        return outcomes, data["commit"], data["changes"], data["command"]
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"error: {path} is not a crossings result file ({error})")


# parse the command line

def jobs_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs takes a whole number from 1 to {MAX_JOBS}, not {text!r}")
    if not 1 <= count <= MAX_JOBS:
        raise argparse.ArgumentTypeError(f"--jobs takes a whole number from 1 to {MAX_JOBS}, not {count}")
    return count


def subset(option, allowed):
    """An argument type for a comma-separated subset of allowed names."""
    def parse(text):
        names = [name for name in text.split(",") if name]
        if not names or any(name not in allowed for name in names):
            raise argparse.ArgumentTypeError(f"{option} takes some of {', '.join(allowed)}, not {text!r}")
        return names
    return parse


def parser():
    result = argparse.ArgumentParser(prog="tools/crossings.py", description="Run the shortest benches at the crossings of the specification's ranges.")
    result.add_argument("--jobs", type=jobs_count, default=4, help=f"runs at a time, 1 to {MAX_JOBS} (default 4)")
    result.add_argument("--benches", type=subset("--benches", BENCHES), default=list(BENCHES), help="comma-separated subset of the benches")
    result.add_argument("--passives-on", type=subset("--passives-on", PROCESSES), default=list(PROCESSES),
                        help="processes that also run with resistors and capacitors high and low (default all)")
    result.add_argument("--commit", help="run on this commit, exported with git archive, in place of the work tree")
    result.add_argument("--table-only", action="store_true", help="rewrite the table from the last results, simulating nothing")
    result.add_argument("--table", type=Path, default=TABLE, help="where the table goes")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    results = WORK / "results.json"

    # rewrite the table alone
    if args.table_only:
        outcomes, head, changed, command_line = load(results)
        args.table.write_text(render(outcomes, head, changed, command_line))
        print(f"wrote {args.table}")
        return 0

    # copy the project and read its rows
    head, changed = snapshot(WORK / "tree", args.commit)

    build_copy(WORK / "tree")
    config = read_config(CONFIG, root=WORK / "tree")
    rows = {bench: rows_of(config, bench) for bench in BENCHES}
    command_line = shlex.join(["python3", "tools/crossings.py", *argv])

    # write one configuration a corner
    chosen = cases(args.benches, args.passives_on)
    (WORK / "corners").mkdir(parents=True, exist_ok=True)
    for case in {case.corner: case for case in chosen}.values():
        (WORK / "corners" / f"{case.corner}.toml").write_text(corner_config(case))

    # run the cases, the long bench first
    print(f"{len(chosen)} cases on {head}{' with uncommitted changes' if changed else ''}, {args.jobs} at a time", flush=True)
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run, case, rows[case.bench], WORK): case for case in chosen}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            case = futures[future]
            try:
                outcomes[case] = future.result()
            except Exception as error:
                outcomes[case] = [Outcome(case, row.name, row.quantity, None, row.limit, "missed", f"the tool failed: {error!r}")
                                  for row in rows[case.bench]] or [Outcome(case, "", "", None, "", "missed", f"the tool failed: {error!r}")]
            words = "; ".join(f"{outcome.row} {number(outcome.value)} {outcome.status}" for outcome in outcomes[case])
            print(f"[{count}/{len(chosen)}] {case}: {words}", flush=True)

    # keep the results and write the table
    ordered = [outcome for case in chosen for outcome in outcomes[case]]
    save(results, ordered, head, changed, command_line)
    args.table.write_text(render(ordered, head, changed, command_line))
    missed = sorted({str(outcome.case) for outcome in ordered if outcome.status != "met"})
    print(f"wrote {args.table}; {len(missed)} of {len(chosen)} cases missed or were not run")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
