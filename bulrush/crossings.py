"""Block benches at the crossings of the signoff corners, the overload burst and the slow supply ramp, run outside CI.

    python3 -m bulrush.crossings [--only GROUP/BENCH/CORNER] [--document]
"""

import argparse
import csv
import hashlib
import math
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .measure.slice import BITS

CONFIG = Path("crossings/crossings.toml")
SIGNOFF_CONFIG = Path("signoff/bulrush.toml")
OUT = Path("build/crossings")
RESULTS = OUT / "results.csv"
DOCUMENT = Path("doc/crossings.rst")
WATCHED = ["circuits", "benches", "bulrush/measure", "layout", "crossings", "signoff/bulrush.toml"]

CROSSINGS = ["ss_cold_1v98", "ff_hot_1v62", "tt_rc_high", "tt_rc_low", "ss_cold_rc_low", "ff_hot_rc_high"]
BLOCK_BENCHES = ["s11", "detector", "amplifier", "dac", "latch", "bias", "refloop", "startup"]
COUPLINGS = ["-0.05", "0", "0.05"]
BIT_DELAYS = ["0", "0.1e-6", "0.2e-6", "0.3e-6", "0.4e-6"]
OVERLOAD_CORNER = "ss_cold"
OVERLOAD_DBM = "-10"
SLOW_RAMP = "1m"
SLOW_WINDOW = "1.1m"
SLOW_CORNERS = ["tt", "ss_cold"]
MAX_JOBS = 4
GROUP_NAMES = {"slice_overload": "overload", "startup_slow": "slow ramp"}

# signoff holds each deck to its own time-out (minutes in the configuration); this one only catches a hung signoff
RUN_TIMEOUT = 3 * 3600

# the latch bench counts its own wrong decisions, and no signoff row holds that count
OWN_BOUNDS = {"latch.wrong_decisions": (None, 0.0)}

FIELDS = ["group", "bench", "corner", "conditions", "folder", "status", "kind", "name", "value", "message"]
MEASURED, FAILED, NOT_FINISHED = "measured", "failed", "not finished"
STATUSES = (MEASURED, FAILED, NOT_FINISHED)

RESULT_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<conditions>(?: [^\s:=]+=[^\s:]+)*): (?P<payload>.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(?:, [A-Za-z_]\w*=\S+)*$")
SUMMARY_LINE = re.compile(r"^Not a sign-off\. (?P<netlists>[^;]*); runs in \S+$")
SCHEMATIC_LIST = re.compile(r"^Schematic of (?P<cells>.*?)(?: and (?P<more>\d+) more)?$")
LOG_FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)(?:\s+[A-Za-z_]\w*=.*)?$")
SAMPLES_LINE = re.compile(r"^samples of (?P<name>\w+): (?P<value>\S+)$")
TIME_FIGURE = re.compile(r"^t_\w+_us$")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    group: str
    bench: str
    corner: str
    at: tuple = ()
    samples: str = ""

    @property
    def conditions(self):
        return " ".join(f"{name}={value}" for name, value in self.at)

    @property
    def key(self):
        return (self.group, self.bench, self.corner, self.conditions)

    @property
    def folder(self):
        folder = OUT / self.group / self.bench / self.corner
        return folder / "_".join(f"{name}_{value}" for name, value in self.at) if self.at else folder

    @property
    def console(self):
        return self.folder.with_name(self.folder.name + ".console.txt")

    @property
    def label(self):
        return " ".join(word for word in (self.bench, self.corner, self.conditions) if word)

    def command(self):
        command = ["signoff", "sim", str(CONFIG), self.bench, "--corner", self.corner, "-j", "1", "--out", str(self.folder)]
        if self.samples:
            command += ["--samples", self.samples]
        for name, value in self.at:
            command += ["--at", f"{name}={value}"]
        return command

    def selected(self, selector):
        words = {self.group, self.bench, self.corner}
        return all(part in words for part in selector.split("/") if part)


def plan():
    """Every run, the longest first."""
    runs = [Run("slice_overload", "slice", OVERLOAD_CORNER, (("rf_dbm", OVERLOAD_DBM), ("bit_delay", delay), ("k_couple", "0")))
            for delay in BIT_DELAYS]
    runs += [Run("startup_slow", "startup", corner, (("ramp_time", SLOW_RAMP), ("window", SLOW_WINDOW))) for corner in SLOW_CORNERS]
    for bench in BLOCK_BENCHES:
        for corner in CROSSINGS:
            if bench == "s11":
                runs += [Run("blocks", bench, corner, (("k_couple", coupling),)) for coupling in COUPLINGS]
            else:
                runs.append(Run("blocks", bench, corner, samples="0" if bench == "dac" else ""))
    return runs


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def number(text):
    """The value of a recorded figure, or None when it is not a finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


# configuration

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def with_includes(path):
    """The configuration and every file that it includes, in order."""
    data = load_toml(path)
    includes = data.get("include", [])
    found = [data]
    for include in [includes] if isinstance(includes, str) else includes:
        found += with_includes(include)
    return found


def check_config(config=CONFIG, reference=SIGNOFF_CONFIG):
    """The crossings must simulate the cells and decks that the signoff configuration does."""
    ours, theirs = load_toml(config), load_toml(reference)
    problems = []
    if ours.get("library") != theirs.get("library"):
        problems.append(f"[library] differs from {reference}")
    our_cells = {cell["name"]: cell for cell in ours.get("cell", [])}
    their_cells = {cell["name"]: cell for cell in theirs.get("cell", [])}
    if our_cells != their_cells:
        problems.append(f"the [[cell]] entries {sorted(our_cells)} differ from those of {reference}, {sorted(their_cells)}")
    their_benches = {bench["name"]: bench for bench in theirs.get("bench", [])}
    our_benches = {bench["name"]: bench for bench in ours.get("bench", [])}
    for name in sorted(set(BLOCK_BENCHES) | {"slice"}):
        bench = our_benches.get(name)
        if bench is None:
            problems.append(f"no bench {name}")
        elif name in their_benches and any(bench.get(key) != their_benches[name].get(key) for key in ("deck", "post", "command", "cell")):
            problems.append(f"bench {name} has another deck, post, command or cell list than in {reference}")
    corners = {corner["name"] for corner in ours.get("corner", [])}
    if missing := [corner for corner in CROSSINGS + SLOW_CORNERS + [OVERLOAD_CORNER] if corner not in corners]:
        problems.append(f"no corner {', '.join(dict.fromkeys(missing))}")
    if problems:
        raise CrossingsError(f"{config}: " + "; ".join(problems))


def bounds(reference=SIGNOFF_CONFIG):
    """{BENCH.FIGURE: (min, max)} of the signoff rows that bound a figure, and the latch's own count."""
    found = {}
    for data in with_includes(reference):
        for row in data.get("spec", []):
            if row.get("stretch") or not ("min" in row or "max" in row):
                continue
            low, high = found.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[row["figure"]] = (low, high)
    return found | OWN_BOUNDS


# tree

def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode:
        raise CrossingsError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    """The commit, the changed and new files in the watched folders, and a digest of their contents."""
    commit = git("log", "-1", "--oneline").strip()
    status = [line.strip() for line in git("status", "--porcelain", "--untracked-files=all", "--", *WATCHED).splitlines() if line.strip()]
    digest = hashlib.sha256(git("diff", "HEAD", "--", *WATCHED).encode())
    for line in status:
        path = Path(line.split(maxsplit=1)[1])
        if line.startswith("??") and path.is_file():
            digest.update(str(path).encode() + path.read_bytes())
    return {"commit": commit, "changes": ", ".join(status), "digest": digest.hexdigest()[:12]}


# collection

def row(run, status, kind, name="", value="", message="", folder=None):
    return {"group": run.group, "bench": run.bench, "corner": run.corner, "conditions": run.conditions,
            "folder": str(folder or run.folder), "status": status, "kind": kind, "name": name, "value": value,
            "message": message}


def log_lines(path):
    """(figures as [(name, value)], other lines) of a run.log or post.log."""
    figures, others = [], []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LOG_FIGURE.match(line)
        if match:
            figures.append((match["name"].lower(), match["value"].rstrip(",")))
        elif line.strip():
            others.append(line.strip())
    return figures, others


def numbered(figures):
    """A name printed again is kept as NAME#2, NAME#3 and so on."""
    seen, found = {}, []
    for name, value in figures:
        seen[name] = seen.get(name, 0) + 1
        found.append((name if seen[name] == 1 else f"{name}#{seen[name]}", value))
    return found


def netlist_cells(folder):
    """{cell: 'schematic' or 'extracted'} from the netlists that signoff wrote for the run."""
    cells = {}
    for path in sorted(Path(folder, "netlists").glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            cells[path.name[:-len(".schematic.spice")]] = "schematic"
        else:
            cells[path.stem] = "extracted"
    return cells


def summary_problem(summary, cells):
    """A disagreement between signoff's summary line and the netlists of the run, or None."""
    match = SUMMARY_LINE.match(summary)
    if not match:
        return f"the summary line {summary!r} is not understood"
    schematic = SCHEMATIC_LIST.match(match["netlists"])
    named = [cell.strip() for cell in schematic["cells"].split(",")] if schematic else []
    more = int(schematic["more"] or 0) if schematic else 0
    ours = [cell for cell, source in cells.items() if source == "schematic"]
    if any(cell not in ours for cell in named) or len(named) + more != len(ours):
        return f"the summary line ({match['netlists']}) does not match the netlists of the run ({', '.join(ours) or 'no schematic'})"
    return None


def run_folder(run, folder):
    """The one folder that signoff made for the run under spec/BENCH, or None."""
    found = [path for path in sorted(Path(folder, "spec", run.bench).glob("*")) if path.is_dir()]
    return found[0] if len(found) == 1 else None


def derived(run, figures):
    """Start-up times after the end of a slow ramp, from the times that the measurement gives from its start."""
    if run.group != "startup_slow":
        return []
    ramp_us = spice_number(dict(run.at)["ramp_time"]) * 1e6
    found = []
    for name, value in figures:
        if TIME_FIGURE.match(name) and number(value) is not None:
            found.append((name[:-3] + "_after_ramp_us", f"{number(value) - ramp_us:.6g}", f"{name} less the {ramp_us:g} us ramp"))
    return found


def started(run, tree):
    """The rows that stand for a run while it runs, so that a set that is stopped leaves it as not finished."""
    rows = [row(run, NOT_FINISHED, "tree", name, value) for name, value in tree.items()]
    return rows + [row(run, NOT_FINISHED, "failure", message="the run was started and did not end")]


def collect(run, output, returncode=0, folder=None, finished=True, tree=None, reason=""):
    """The rows of one run from signoff's console output and the folder that it left."""
    folder = Path(folder or run.folder)
    status, message, payload, summary, notes = MEASURED, "", None, None, []
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match and payload is None and match["bench"] == run.bench and match["corner"] == run.corner:
            payload = match["payload"]
        elif line.startswith("Not a sign-off."):
            summary = line
        elif line.strip():
            notes.append(line.strip())

    errors = [note for note in notes if note.startswith("SIGNOFF ERROR")]
    if not finished:
        status, message = NOT_FINISHED, reason or "signoff did not end"
    elif payload is None:
        status = FAILED
        message = errors[0] if errors else f"signoff printed no result for the run and exited with {returncode}"
    elif "had not finished" in payload:
        status, message = NOT_FINISHED, payload
    elif not FIGURE_LIST.match(payload):
        status, message = FAILED, payload
    elif returncode:
        status, message = FAILED, f"signoff exited with {returncode}"

    found = []
    spec = run_folder(run, folder)
    figures, post_notes = [], []
    if spec is not None:
        for name in ("run.log", "post.log"):
            if (spec / name).is_file():
                lines, others = log_lines(spec / name)
                figures += lines
                if name == "post.log":
                    post_notes = others
    if status == MEASURED:
        printed = [pair.split("=", 1)[0].lower() for pair in payload.split(", ")]
        names = {name for name, _ in figures}
        if spec is None:
            status, message = FAILED, f"signoff left no single run folder under {folder / 'spec' / run.bench}"
        elif absent := [name for name in printed if name not in names]:
            status, message = FAILED, f"signoff printed {', '.join(absent)}, which neither run.log nor post.log holds"
    if status == MEASURED and summary is None:
        status, message = FAILED, "signoff printed no summary line"

    where = spec or folder
    for name, value in numbered(figures):
        found.append(row(run, status, "figure", name, value, "" if number(value) is not None else "not a number", where))
    for name, value, note in derived(run, figures):
        found.append(row(run, status, "derived", name, value, note, where))
    for line in post_notes:
        match = SAMPLES_LINE.match(line)
        if match:
            found.append(row(run, status, "samples", match["name"], match["value"], folder=where))
        else:
            found.append(row(run, status, "note", "post", line, folder=where))
    for note in notes:
        found.append(row(run, status, "note", "signoff", note, folder=where))
    cells = netlist_cells(folder)
    for cell, source in cells.items():
        found.append(row(run, status, "netlist", cell, source, folder=where))
    if summary is not None:
        found.append(row(run, status, "summary", "signoff", summary, folder=where))
        if status == MEASURED and (problem := summary_problem(summary, cells)):
            status, message = FAILED, problem
    values = folder / "spec" / "values.csv"
    if values.is_file():
        with values.open(newline="") as handle:
            for entry in csv.DictReader(handle):
                found.append(row(run, status, "row", entry.get("row", ""), entry.get("value", ""),
                                 f"at {entry.get('where', '')}, {entry.get('unit', '')}, {entry.get('netlist', '')}", where))
    for name, value in (tree or {}).items():
        found.append(row(run, status, "tree", name, value, folder=where))
    if status != MEASURED:
        found.append(row(run, status, "failure", "", "", message, where))
    for entry in found:
        entry["status"] = status
    return found


# results table

def read_results(path=None):
    path = Path(path or RESULTS)
    if not path.is_file():
        raise CrossingsError(f"{path}: no results; run python3 -m bulrush.crossings first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise CrossingsError(f"{path}: the header is {reader.fieldnames}, not {FIELDS}")
        rows = list(reader)
    for line, entry in enumerate(rows, start=2):
        if None in entry or None in entry.values() or entry["status"] not in STATUSES:
            raise CrossingsError(f"{path}:{line}: the line is garbled")
    return rows


def write_results(rows, path=None):
    order = {run.key: index for index, run in enumerate(plan())}
    rows = sorted(rows, key=lambda entry: order.get(run_key(entry), len(order)))
    path = Path(path or RESULTS)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)


def run_key(entry):
    return (entry["group"], entry["bench"], entry["corner"], entry["conditions"])


def replace_run(rows, run, new):
    return [entry for entry in rows if run_key(entry) != run.key] + new


# running

class Runner:
    def __init__(self, rows, jobs):
        self.rows = rows
        self.jobs = jobs
        self.lock = threading.Lock()
        self.processes = {}
        self.stopping = False

    def record(self, run, new):
        with self.lock:
            self.rows = replace_run(self.rows, run, new)
            write_results(self.rows)

    def one(self, run):
        if self.stopping:
            return run, NOT_FINISHED
        tree = tree_state()
        self.record(run, started(run, tree))
        run.console.parent.mkdir(parents=True, exist_ok=True)
        with run.console.open("w") as console:
            process = subprocess.Popen(run.command(), stdout=console, stderr=subprocess.STDOUT, text=True, start_new_session=True)
            with self.lock:
                self.processes[process.pid] = process
            finished, reason = True, ""
            try:
                process.wait(timeout=RUN_TIMEOUT)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                finished, reason = False, f"signoff gave no result within {RUN_TIMEOUT // 60} minutes and was stopped"
            with self.lock:
                del self.processes[process.pid]
        if self.stopping:
            finished, reason = False, "the set was interrupted"
        output = run.console.read_text(errors="replace")
        try:
            new = collect(run, output, process.returncode, finished=finished, tree=tree, reason=reason)
        except (OSError, ValueError) as error:
            new = [row(run, FAILED, "failure", message=f"the run's output could not be read: {error}")]
        self.record(run, new)
        status = new[0]["status"]
        print(f"{run.label}: {status}", flush=True)
        return run, status

    def stop(self):
        self.stopping = True
        with self.lock:
            for pid in list(self.processes):
                try:
                    os.killpg(pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass

    def all(self, runs):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.one, run) for run in runs]
            try:
                return [future.result() for future in futures]
            except KeyboardInterrupt:
                self.stop()
                raise


# document

@dataclass
class Result:
    status: str
    message: str
    folder: str
    figures: dict
    samples: dict
    notes: list
    cells: dict
    summary: str
    tree: dict


def results_by_run(rows):
    found = {}
    for entry in rows:
        key = run_key(entry)
        if key not in found:
            found[key] = Result(entry["status"], "", entry["folder"], {}, {}, [], {}, "", {})
        result = found[key]
        kind, name, value = entry["kind"], entry["name"], entry["value"]
        if kind in ("figure", "derived"):
            result.figures[name] = value
        elif kind == "samples":
            result.samples[name] = value
        elif kind == "note" and name == "post":
            result.notes.append(value)
        elif kind == "netlist":
            result.cells[name] = value
        elif kind == "summary":
            result.summary = value
        elif kind == "tree":
            result.tree[name] = value
        elif kind == "failure":
            result.message = entry["message"]
    return found


@dataclass(frozen=True)
class Column:
    label: str
    name: str
    bound: str = ""
    conditions: str = ""
    kind: str = "figure"


def escape(text):
    text = str(text).replace("\\", "\\\\")
    for character in "*`|":
        text = text.replace(character, "\\" + character)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(text):
    return f"``{text}``"


def describe_limit(limit):
    low, high = limit
    words = []
    if low is not None:
        words.append(f"at least {low:g}")
    if high is not None:
        words.append(f"at most {high:g}")
    return " and ".join(words)


def miss(value, limit):
    low, high = limit
    if low is not None and value < low:
        return f"below {low:g}"
    if high is not None and value > high:
        return f"above {high:g}"
    return ""


def cell(result, column, limits, misses, where):
    """The text of one figure: its value, or why there is none."""
    if result is None:
        return "not run"
    if result.status != MEASURED:
        return result.status
    if column.kind == "samples":
        return literal(result.samples[column.name]) if column.name in result.samples else "not measured"
    if column.kind == "note":
        notes = [note[len(column.name):].strip() for note in result.notes if note.startswith(column.name)]
        return escape(notes[-1]) if notes else "not measured"
    value = number(result.figures.get(column.name))
    if value is None:
        return "not measured"
    text = f"{value:.4g}"
    if column.bound in limits and (missed := miss(value, limits[column.bound])):
        misses.append(f"{where}: {column.name} = {text}, {missed} ({column.bound}, {describe_limit(limits[column.bound])})")
        return f"{text} ({missed})"
    return text


def netlist_text(result):
    if result is None or not result.cells:
        return ""
    extracted = [name for name, source in result.cells.items() if source == "extracted"]
    if not extracted:
        return "schematic"
    names = " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    return f"extracted {names}, the rest schematic"


def status_text(results, shown=()):
    """Each run's status, with signoff's message where it failed and what its measurement said beyond the figures."""
    texts = []
    for result in results:
        if result is None:
            texts.append("not run")
        elif result.status == MEASURED:
            said = [escape(note) for note in result.notes if not note.startswith(tuple(shown))]
            texts.append("; ".join([MEASURED, *said]))
        else:
            texts.append(f"{result.status}: {escape(result.message)}")
    return "; ".join(dict.fromkeys(texts))


def list_table(title, header, body):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *body]:
        lines.append(f"   * - {entries[0]}".rstrip())
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return lines + [""]


def notes_shown(columns):
    return [column.name for column in columns if column.kind == "note"]


def limit_row(columns, limits):
    """The table's first body row, with each column's limit, or nothing when no column has one."""
    if not any(column.bound in limits for column in columns):
        return []
    return [["Limit", ""] + [describe_limit(limits[column.bound]) if column.bound in limits else "" for column in columns] + ["", ""]]


BLOCK_SECTIONS = [
    ("Input match", "s11", [Column(f"``s11_max_db`` at k_couple {coupling}", "s11_max_db", "s11.s11_max_db", f"k_couple={coupling}")
                            for coupling in COUPLINGS]),
    ("Detector", "detector", [Column(literal(name), name) for name in ("step_mv", "step_30_mv", "gate_mv", "gate_30_mv", "rise_ns", "idd_ua")]),
    ("Amplifier", "amplifier", [Column(literal(name), name) for name in ("gain1", "gain2", "pole1_mhz", "pole2_mhz", "pole_detector_mhz",
                                                                          "idd1_ua", "idd2_ua")]),
    ("Threshold DAC", "dac", [Column(literal("lsb_uv"), "lsb_uv", "dac.lsb_uv"), Column(literal("lsb_min_uv"), "lsb_min_uv"),
                              Column(literal("gain_ac"), "gain_ac")]),
    ("Latch", "latch", [Column(literal("wrong_decisions"), "wrong_decisions", "latch.wrong_decisions"),
                        Column(literal("t_decide_100uv_ns"), "t_decide_100uv_ns"), Column(literal("i_latch_ua"), "i_latch_ua")]),
    ("Bias", "bias", [Column(literal(name), name) for name in ("i_det_na", "i_amp1_na", "i_amp2_na", "i_dac_na", "i_bias_ua")]),
    ("Reference loop", "refloop", [Column(literal("phase_margin_deg"), "phase_margin_deg", "refloop.phase_margin_deg"),
                                   Column(literal("crossover_khz"), "crossover_khz"), Column(literal("dc_loop_gain_db"), "dc_loop_gain_db")]),
    ("Start-up", "startup", [Column(literal("t_start_us"), "t_start_us", "startup.t_start_us"), Column(literal("t_settle_us"), "t_settle_us"),
                             Column("last to 90%", "last to reach 90%:", kind="note")]),
]

OVERLOAD_COLUMNS = ([Column(literal("bit_errors"), "bit_errors", "slice.bit_errors"),
                     Column("'0' margin (sigma)", "margin_zero_sigma", "slice.margin_zero_sigma"),
                     Column("'1' margin (sigma)", "margin_one_sigma", "slice.margin_one_sigma")]
                    + [Column(f"bit {index} ('{bit}')", f"bit{index}", kind="samples") for index, bit in enumerate(BITS)]
                    + [Column(literal("slice_code"), "slice_code")])

SLOW_COLUMNS = [Column("``t_start_us`` from the ramp's start", "t_start_us"),
                Column("after the ramp's end", "t_start_after_ramp_us", "startup.t_start_us"),
                Column("``t_settle_us`` from the ramp's start", "t_settle_us"),
                Column("after the ramp's end", "t_settle_after_ramp_us"),
                Column("last to 90%", "last to reach 90%:", kind="note")]


def milliseconds(text):
    return f"{spice_number(text) * 1e3:g} ms"


def deck_title(config, bench):
    for entry in config.get("bench", []):
        if entry["name"] == bench and "command" in entry:
            return literal(entry["command"])
        if entry["name"] == bench:
            try:
                title = Path(entry["deck"]).read_text().splitlines()[0]
            except (OSError, IndexError):
                return literal(entry["deck"])
            return f"{literal(entry['deck'])} ({escape(title.split(': ', 1)[-1])})"
    return f"no bench {bench} in {CONFIG}"


def corner_words(corner):
    passives = f"res and cap {corner['res']}" if "res" in corner else "res and cap typical"
    return [literal(corner["name"]), corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def tree_text(results):
    """A table of the commits and work-tree changes that the runs used, with the runs of each."""
    states = {}
    for key, result in results.items():
        if result.tree:
            state = (result.tree.get("commit", ""), result.tree.get("changes", ""), result.tree.get("digest", ""))
            runs = states.setdefault(state, {})
            name = GROUP_NAMES.get(key[0], key[1])
            runs[name] = runs.get(name, 0) + 1
    if not states:
        return ["The results hold no record of the tree that the runs used.", ""]
    body = []
    for (commit, changes, digest), runs in states.items():
        changed = ", ".join(literal(entry.split(maxsplit=1)[-1]) for entry in changes.split(", ") if entry) or "none"
        body.append([literal(commit), changed, literal(digest), ", ".join(f"{name} ({count})" for name, count in runs.items())])
    return (["The runs used the trees below. The digest covers the changed and new files of the circuits, benches, "
             "measurements, layout generators and the two configurations.", ""]
            + list_table("", ["Commit", "Changed or new in the work tree", "Digest", "Runs"], body))


def document(rows, config_path=CONFIG, reference=SIGNOFF_CONFIG):
    """The text of doc/crossings.rst from the results table."""
    config = load_toml(config_path)
    limits = bounds(reference)
    results = results_by_run(rows)
    runs = plan()
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    misses = []

    def get(run):
        return results.get(run.key)

    lines = [f".. Generated by python3 -m bulrush.crossings from the runs in {OUT}. Do not edit.", "",
             "Crossings", "=========", "",
             "The signoff corners join the slow process to the low supply and the cold end, and the fast process to the high "
             "supply and the hot end, with the resistors and capacitors on the side of the transistors. The crossings below take "
             "the other pairings that the specification's ranges of 1.62 to 1.98 V and 0 to 70 C allow. Each block's shortest "
             f"bench was run once at each crossing by ``signoff sim {config_path} BENCH --corner CORNER``, outside CI. The slice "
             f"bench was also run at {OVERLOAD_CORNER} with its 1011 burst at {OVERLOAD_DBM} dBm, the clock-to-bit phase stepped "
             f"by 0.1 us, and the start-up bench with a {milliseconds(SLOW_RAMP)} supply ramp at {' and '.join(SLOW_CORNERS)}.", "",
             "Every figure is from the schematic, except for the drawn cells, which are simulated from their extracted layout. "
             "The Netlist column of each table names them, as the run's netlists and signoff's summary line give them. Each row "
             f"is one run of the section's bench at the row's corner, and the Run column gives its folder below {OUT}. A run that "
             "failed or did not finish is shown so in each of its figures, with signoff's message in the Status column, which "
             "also gives what a measurement said beyond its figures. A limit is that of the signoff rows on the same figure, "
             "and the latch must make no wrong decision. A figure that misses its limit says so.", ""]
    lines += tree_text(results)
    lines += ["Corners", "-------", ""]
    names = dict.fromkeys(CROSSINGS + [OVERLOAD_CORNER, *SLOW_CORNERS])
    lines += list_table("", ["Corner", "Process", "Supply", "Temperature", "Passives"],
                        [corner_words(corners[name]) if name in corners else [literal(name), "not in the configuration", "", "", ""]
                         for name in names])

    for heading, bench, columns in BLOCK_SECTIONS:
        lines += [heading, "-" * len(heading), "", f"Bench {deck_title(config, bench)}.", ""]
        header = ["Corner", "Run"] + [column.label for column in columns] + ["Netlist", "Status"]
        body = limit_row(columns, limits)
        for corner in CROSSINGS:
            corner_runs = [run for run in runs if run.group == "blocks" and run.bench == bench and run.corner == corner]
            by_conditions = {run.conditions: get(run) for run in corner_runs}
            cells = []
            for column in columns:
                result = by_conditions.get(column.conditions) if column.conditions else get(corner_runs[0])
                cells.append(cell(result, column, limits, misses, f"{bench} at {corner} {column.conditions}".strip()))
            first = next((result for result in by_conditions.values() if result is not None), None)
            body.append([literal(corner), literal(f"blocks/{bench}/{corner}")] + cells
                        + [netlist_text(first), status_text(by_conditions.values(), notes_shown(columns))])
        lines += list_table("", header, body)

    lines += ["Overload", "--------", "",
              f"Bench {deck_title(config, 'slice')}, at {OVERLOAD_CORNER} with ``rf_dbm`` = {OVERLOAD_DBM} and ``k_couple`` = 0. "
              "The bench delays the bits by ``bit_delay`` against the sample clock. The samples of each bit are the latch "
              "decisions at its four clock edges, of which the last two decide the bit (x is a level between the rails).", ""]
    overload = [run for run in runs if run.group == "slice_overload"]
    header = ["``bit_delay``", "Run"] + [column.label for column in OVERLOAD_COLUMNS] + ["Netlist", "Status"]
    body = limit_row(OVERLOAD_COLUMNS, limits)
    phases = []
    for run in overload:
        result = get(run)
        delay = dict(run.at)["bit_delay"]
        label = f"{spice_number(delay) * 1e6:g} us"
        body.append([label, literal(run.folder.relative_to(OUT))]
                    + [cell(result, column, limits, misses, f"slice at {OVERLOAD_CORNER}, bit_delay {label}") for column in OVERLOAD_COLUMNS]
                    + [netlist_text(result), status_text([result])])
        if result is not None and result.status == MEASURED:
            errors, zero = number(result.figures.get("bit_errors")), number(result.figures.get("margin_zero_sigma"))
            if errors is not None and zero is not None:
                phases.append((-errors, zero, label, result))
    lines += list_table("", header, body)
    measured = len(phases)
    if phases:
        _, zero, label, result = min(phases)
        one = number(result.figures.get("margin_one_sigma"))
        one_text = f"{one:.4g}" if one is not None else "not measured"
        errors = number(result.figures["bit_errors"])
        lines += [f"The worst phase, with the most bit errors and then the smallest '0' margin, is ``bit_delay`` = {label}: "
                  f"{errors:g} bit {'error' if errors == 1 else 'errors'}, a '0' margin of {zero:.4g} sigma and a '1' margin of "
                  f"{one_text} sigma. It is taken over the {measured} of {len(overload)} phases that were measured.", ""]
    else:
        lines += ["No phase was measured, so there is no worst phase.", ""]

    lines += ["Slow supply ramp", "----------------", "",
              f"Bench {deck_title(config, 'startup')}, with ``ramp_time`` = {SLOW_RAMP} and ``window`` = {SLOW_WINDOW} ({milliseconds(SLOW_RAMP)} and {milliseconds(SLOW_WINDOW)}). "
              "The measurement times each bias current from the ramp's start, and the time after the ramp's end is that less "
              "the ramp, negative where the current reaches 90% before the supply has. The start-up limit is held against the "
              "time after the ramp's end.", ""]
    header = ["Corner", "Run"] + [column.label for column in SLOW_COLUMNS] + ["Netlist", "Status"]
    body = limit_row(SLOW_COLUMNS, limits)
    for run in [run for run in runs if run.group == "startup_slow"]:
        result = get(run)
        body.append([literal(run.corner), literal(run.folder.relative_to(OUT))]
                    + [cell(result, column, limits, misses, f"startup at {run.corner}, {milliseconds(SLOW_RAMP)} ramp") for column in SLOW_COLUMNS]
                    + [netlist_text(result), status_text([result], notes_shown(SLOW_COLUMNS))])
    lines += list_table("", header, body)

    failures = [f"{run.bench} at {run.corner} {run.conditions}".strip() + f": {result.status}, {escape(result.message)}"
                for run in runs if (result := get(run)) is not None and result.status != MEASURED]
    absent = [f"{run.bench} at {run.corner} {run.conditions}".strip() for run in runs if get(run) is None]
    lines += ["Misses and failures", "-------------------", ""]
    if not (misses or failures or absent):
        lines += ["Every run was measured and every bounded figure meets its limit.", ""]
    for heading, entries in (("Figures that miss their limit:", misses), ("Runs that failed or did not finish:", failures),
                             ("Runs not made:", absent)):
        if entries:
            lines += [heading, ""] + [f"- {escape(entry) if entries is misses else entry}" for entry in entries] + [""]
    return "\n".join(lines).rstrip() + "\n"


def write_document(rows, path=None):
    path = Path(path or DOCUMENT)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(rows))


# command

def interrupted(signum, frame):
    raise KeyboardInterrupt


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulrush.crossings")
    parser.add_argument("--only", action="append", default=[], metavar="GROUP/BENCH/CORNER",
                        help="runs whose group, bench and corner hold every part, e.g. blocks, slice_overload, startup_slow, blocks/s11")
    parser.add_argument("--document", action="store_true", help=f"write {DOCUMENT} from {RESULTS} and run nothing")
    parser.add_argument("--list", action="store_true", help="print the commands of the chosen runs and run nothing")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    try:
        if args.document:
            write_document(read_results())
            print(f"wrote {DOCUMENT}")
            return 0

        runs = plan()
        if args.only:
            for selector in args.only:
                if not any(run.selected(selector) for run in runs):
                    raise CrossingsError(f"--only {selector} chooses no run")
            runs = [run for run in runs if any(run.selected(selector) for selector in args.only)]
        if args.list:
            for run in runs:
                print(" ".join(run.command()))
            return 0

        check_config()
        signal.signal(signal.SIGTERM, interrupted)
        rows = read_results() if RESULTS.is_file() else []
        runner = Runner(rows, args.jobs)
        try:
            done = runner.all(runs)
        finally:
            write_document(runner.rows)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("crossings: interrupted; the runs that had not ended are recorded as not finished", file=sys.stderr)
        return 130

    bad = [run for run, status in done if status != MEASURED]
    print(f"wrote {RESULTS} and {DOCUMENT}; {len(done) - len(bad)} of {len(done)} runs measured")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
