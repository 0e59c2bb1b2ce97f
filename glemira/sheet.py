# =============================================================================
# sheet.py: sign-off reports read for the datasheet
# =============================================================================

import csv
import fnmatch
import hashlib
import json
import math
import re
import struct
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
REVISION_KEYS = ("command", "commit", "dirty", "report")
TREE_STATES = ("yes", "no", "unknown")
STATUS = re.compile(r"^(met|missed|not measured)\b\s*(.*)$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
STATISTIC = re.compile(r"^(\S+), (\S+) of (\d+) samples$")
CONDITION = re.compile(r"^(\S+) ((?:\w+=\S+)(?: \w+=\S+)*)$")

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"
ROUTED = "routed layout"
NOT_BUILT = "not built"
NOT_RUN = "not run"

# Command testbenches cannot be read for a netlist, so their mark is fixed.
COMMAND_MARKS = {"model": MODEL, "ctrl": MODEL, "flow": ROUTED}


class DatasheetError(Exception):
    """An input of the datasheet that is missing, garbled or inconsistent."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    locked: bool
    line: dict = field(default_factory=dict)
    values: list = field(default_factory=list)
    item: dict | None = None
    mark: str = ""
    result: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Run:
    name: str
    config: Path
    folder: Path
    revision: dict
    report: dict
    rows: list
    benches: dict
    corners: list
    cells: list
    settings: list = field(default_factory=list)
    labels: set = field(default_factory=set)

    @property
    def short(self):
        return self.revision["commit"][:7]

    @property
    def tag(self):
        return self.short + ("_dirty" if self.revision["dirty"] == "yes" else "")

    @property
    def command(self):
        return self.revision["command"]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name}: no row {name}")


# ------------------------------------------------------------------ inputs
def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def _checked(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def load_config(path, root):
    """Rows, benches, corners and cells of a configuration with its includes, in file order."""
    merged = {"spec": [], "bench": [], "corner": [], "cell": []}

    def visit(file, chain):
        if file in chain:
            raise DatasheetError(f"{file} includes itself")
        try:
            data = tomllib.loads(_text(file))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(root / include, chain | {file})
        for key, entries in merged.items():
            for entry in data.get(key, []):
                entries.append(dict(entry, locked=file.name.endswith(".limits.toml")))

    visit(Path(path), frozenset())
    rows = []
    for entry in merged["spec"]:
        if "name" not in entry or "figure" not in entry or "." not in entry["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
        rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                        unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"),
                        stretch=bool(entry.get("stretch", False)), locked=entry["locked"]))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    benches = {entry["name"]: entry for entry in merged["bench"]}
    return rows, benches, merged["corner"], merged["cell"]


def read_spec_table(path):
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line[:60]}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if set("".join(cells(lines[1]))) - set("-: "):
        raise DatasheetError(f"{path}: no separator under the header")
    table = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(values)} cells, not {len(TABLE_HEADER)}: {line[:60]}")
        entry = dict(zip(TABLE_HEADER, values))
        if not STATUS.match(entry["Status"]):
            raise DatasheetError(f"{path}: unknown status {entry['Status']!r} of {entry['Row'][:40]}")
        table.append(entry)
    return table


def read_values(path):
    """{row: [(where, value, unit)]} from spec/values.csv."""
    values = {}
    with open(_checked(path), newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}, line {number}: {len(record)} fields")
            try:
                value = float(record[2])
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: {record[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: {record[2]} is not finite")
            values.setdefault(record[0], []).append((record[1], value, record[3]))
    return values


def read_report(path):
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    spec = report["checks"].get("spec")
    if not spec or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_revision(path, report_path):
    """command, commit and tree state of the run, checked against the report it made."""
    revision = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key not in REVISION_KEYS or key in revision or not value:
            raise DatasheetError(f"{path}, line {number}: not one of {', '.join(REVISION_KEYS)} = value")
        revision[key] = value
    missing = [key for key in REVISION_KEYS if key not in revision]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{40}", revision["commit"]):
        raise DatasheetError(f"{path}: commit {revision['commit']!r} is not a git commit")
    if revision["dirty"] not in TREE_STATES:
        raise DatasheetError(f"{path}: dirty must be one of {', '.join(TREE_STATES)}")
    digest = hashlib.sha256(Path(_checked(report_path)).read_bytes()).hexdigest()
    if digest != revision["report"]:
        raise DatasheetError(f"{report_path} is not the report that {path} records (run make signoff again)")
    return revision


def read_pending(path):
    pending = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}, line {number}: {parts[0]} has no reason")
        pending.append((parts[0], parts[1]))
    return pending


def pending_reason(pending, key):
    """The first pending row whose key matches, as (pattern, reason), or None."""
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return pattern, reason
    return None


# ------------------------------------------------------------------ marks
def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_mark(folder, cells):
    """The mark of one testbench run from the deck that it simulated.

    A drawn cell is held extracted when the deck's top level reaches it
    through its instances and its subcircuit comes under the sign-off tool's
    'extracted' label.
    """
    folder = Path(folder)
    decks = sorted(folder.glob("*.spice")) + [folder / "run.sp"]
    lines = [line for deck in decks for line in _logical_lines(_text(deck))]
    children, labels, inside, comments = {None: set()}, {}, [], []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0].startswith("*"):
            comments.append(line.lower())
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside.append(words[1])
            children.setdefault(words[1], set())
            labels.setdefault(words[1], list(comments))
        elif words[0] == ".ends" and inside:
            inside.pop()
        elif words[0].startswith("x"):
            children.setdefault(inside[-1] if inside else None, set()).add(_instance_of(line))
        comments = []

    reached, waiting = set(), [None]
    while waiting:
        for child in children.get(waiting.pop(), ()):
            if child not in reached:
                reached.add(child)
                waiting.append(child)
    for cell in (cell.lower() for cell in cells):
        if cell not in reached:
            continue
        if cell not in labels:
            raise DatasheetError(f"{folder}: {cell} is instantiated but defined in no deck")
        if any("extracted" in label for label in labels[cell]):
            return EXTRACTED
    return SCHEMATIC


def _instance_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else ""


def bench_mark(folder, bench, benches, cells):
    """The mark of every row of one testbench, or NOT_BUILT when it is not configured."""
    if bench not in benches:
        return NOT_BUILT
    if "command" in benches[bench]:
        if bench not in COMMAND_MARKS:
            raise DatasheetError(f"command bench {bench} has no mark")
        return COMMAND_MARKS[bench]
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        return None
    marks = {deck_mark(run, cells) for run in runs}
    if len(marks) != 1:
        raise DatasheetError(f"{folder}: the runs of bench {bench} differ in their netlists")
    return marks.pop()


# ------------------------------------------------------------------ one run
def load_run(root, name, config):
    root = Path(root)
    folder = root / "build" / "signoff" / name
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing: make signoff writes it")
    report = read_report(report_path)
    revision = read_revision(root / "build" / "runs" / f"{name}.revision", report_path)
    rows, benches, corners, cells = load_config(root / config, root)
    table = read_spec_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    drawn = [cell["name"] for cell in cells if cell.get("layout")]

    if len(table) != len(rows):
        raise DatasheetError(f"{folder}: table.md holds {len(table)} rows and {config} {len(rows)}")
    run = Run(name=name, config=Path(config), folder=folder, revision=revision, report=report,
              rows=rows, benches=benches, corners=[corner["name"] for corner in corners], cells=drawn,
              settings=corners)
    marks = {}
    for row, line in zip(rows, table):
        if line["Row"] not in (row.about, row.name):
            raise DatasheetError(f"{folder}: table.md row {line['Row'][:40]!r} is not {row.name}")
        row.line = line
        row.values = values.get(row.name, [])
        status, label = STATUS.match(line["Status"]).groups()
        row.result = status
        if label:
            run.labels.add(label.replace("(stretch)", "").strip())
        if row.name in items:
            row.item = items[row.name]
        elif not row.stretch:
            raise DatasheetError(f"{report_path}: no spec item {row.name}")
        if row.bench not in marks:
            marks[row.bench] = bench_mark(folder, row.bench, benches, drawn)
        row.mark = marks[row.bench]
        if row.mark is None:
            if row.values:
                raise DatasheetError(f"{folder}: {row.name} has values but bench {row.bench} left no run folder")
            row.mark = NOT_RUN
        if status == "not measured" and row.values:
            raise DatasheetError(f"{folder}: {row.name} is not measured but has values")
        if status != "not measured" and not row.values:
            raise DatasheetError(f"{folder}: {row.name} is {status} but has no values")
    run.labels.discard("")
    return run


# ------------------------------------------------------------------ layout size
def _real8(data):
    sign = -1 if data[0] & 0x80 else 1
    return sign * int.from_bytes(data[1:8], "big") / 2 ** 56 * 16.0 ** ((data[0] & 0x7F) - 64)


def gds_size(path):
    """Width and height in um of everything drawn in a flat GDS."""
    data = Path(_checked(path)).read_bytes()
    offset, metres, low, high = 0, None, [math.inf, math.inf], [-math.inf, -math.inf]
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise DatasheetError(f"{path}: broken record at byte {offset}")
        body = data[offset + 4:offset + length]
        if kind == 0x03:
            metres = _real8(body[8:16])
        elif kind == 0x10:
            points = struct.unpack(f">{len(body) // 4}i", body)
            for axis in (0, 1):
                low[axis] = min(low[axis], *points[axis::2])
                high[axis] = max(high[axis], *points[axis::2])
        elif kind == 0x04:
            break
        offset += length
    else:
        raise DatasheetError(f"{path}: no end of library, the file is cut short")
    if metres is None or math.isinf(low[0]):
        raise DatasheetError(f"{path}: no units or no shapes")
    return tuple((high[axis] - low[axis]) * metres * 1e6 for axis in (0, 1))
