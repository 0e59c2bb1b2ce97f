# =============================================================================
# netlist.py: read the filter's hand-written SPICE levels
# =============================================================================
"""Subcircuits, instances and net names of spice/glemira*.spice.

The model's block decks are typed out from these files, so that a change of a
transconductor size or of the node padding reaches the model without an edit.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .data import MeasurementError

OTA = "glemira_ota"
INTEGRATOR = "glemira_integrator"
OTA_DEFAULTS = {"units": "1", "tail": "0.45", "pw": "1", "pl": "1", "cq": "0.3475"}


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict = field(default_factory=dict)

    def line(self):
        words = [self.name, *self.nets, self.cell] + [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    body: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_params(words):
    """Nets and cell of an instance line, and its key=value parameters."""
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return plain, params


def subckts(text):
    """{name: Subckt} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            plain, params = split_params(words[1:])
            current = Subckt(plain[0].lower(), [net.lower() for net in plain[1:]], params, [])
        elif head == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise MeasurementError(f"{current.name}: no .ends")
    return found


def instances(subckt, cell=None):
    """Subcircuit instances (x lines) of a subckt, of one cell if given."""
    found = []
    for line in subckt.body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain, params = split_params(words[1:])
        instance = Instance(words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), params)
        if cell is None or instance.cell == cell:
            found.append(instance)
    return found


def resolve(value, scope):
    """A parameter value with {name} taken from the enclosing instance's parameters."""
    match = re.fullmatch(r"\{\s*([a-z_]\w*)\s*\}", value.strip().lower())
    if match:
        name = match.group(1)
        if name not in scope:
            raise MeasurementError(f"parameter {name} is not set by the enclosing instance")
        return scope[name]
    if "{" in value or "'" in value:
        raise MeasurementError(f"expression {value} is not a plain number or parameter")
    return value


def ota_size(instance, scope):
    """A transconductor's full parameter set as text, defaults filled in."""
    size = dict(OTA_DEFAULTS)
    for key, value in instance.params.items():
        if key not in size:
            raise MeasurementError(f"{instance.name}: unknown transconductor parameter {key}")
        size[key] = resolve(value, scope)
    return size


def read(folder):
    """The three hand-written levels from a spice/ folder, as {name: Subckt}."""
    folder = Path(folder)
    found = {}
    for name in ("glemira.spice", "glemira_biquad.spice", "glemira_integrator.spice"):
        path = folder / name
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        found |= subckts(path.read_text())
    for name in ("glemira", "glemira_biquad", INTEGRATOR):
        if name not in found:
            raise MeasurementError(f"{folder}: no subckt {name}")
    return found


def without_includes(text):
    """A netlist's text with its .include lines dropped."""
    return "\n".join(line for line in text.splitlines() if not line.strip().lower().startswith(".include")) + "\n"
