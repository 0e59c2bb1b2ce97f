# =============================================================================
# headroom.py: saturation margin of every transistor of the leaves
# =============================================================================
"""V_DS - V_DSAT of each transistor at an operating point, from ngspice's
`show` listing (altshow form) and the netlists that were simulated.

The devices are taken from the netlists, so a redesigned leaf is covered as
it stands. ngspice's BSIM4 gives V_DS and V_DSAT in the device's own
polarity, so a saturated PMOS has both positive like an NMOS.
"""

import re
from pathlib import Path

from .data import MeasurementError

RANGE_NETS = {"range_b", "rb", "rbn"}
OFF_CURRENT = 10e-9             # amperes
PARKED_VDS = 5e-3               # volts, with under PARKED_CURRENT
PARKED_CURRENT = 100e-9
PRIMITIVE = "sky130_fd_pr__"


def _logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance(line):
    words = [word for word in re.sub(r"'[^']*'|\{[^}]*\}", "", line).split() if "=" not in word]
    if len(words) < 3:
        raise MeasurementError(f"unreadable instance line: {line[:60]}")
    return words[0], words[1:-1], words[-1]


def read_netlist(*texts):
    """Subcircuits {name: (ports, [(instance, nets, cell)])} and the top-level instances."""
    cells, top, current = {}, [], None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = ([word for word in words[2:] if "=" not in word], [])
                cells[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                (current[1] if current else top).append(_instance(line))
    return cells, top


def read_show(path):
    """{device: {parameter: value}} from `show` with altshow set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    devices, name = {}, None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if not line.startswith(" ") and line.endswith(":"):
            name = line[:-1].lower()
            devices[name] = {}
            continue
        if name is None:
            raise MeasurementError(f"{path}: a value before any device")
        words = line.split()
        if words[0] == "model":
            devices[name]["model"] = words[-1]
            continue
        try:
            devices[name][words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'") from None
    if not devices:
        raise MeasurementError(f"{path}: no devices")
    return devices


def primitives(cells, top):
    """Every kit device of the deck: (leaf, instance path, local name, [deck nets], kit cell)."""
    found = []

    def walk(path, cell, nets):
        ports, instances = cells[cell]
        local = dict(zip(ports, nets))
        prefix = ".".join(path)

        def resolve(net):
            return local.get(net, f"{prefix}.{net}")

        for name, connections, inner in instances:
            if inner.startswith(PRIMITIVE):
                found.append((cell, prefix, name, [resolve(net) for net in connections], inner))
            elif inner in cells:
                walk(path + [name], inner, [resolve(net) for net in connections])

    for name, connections, cell in top:
        if cell in cells:
            walk([name], cell, connections)
    return found


def transistors(cells, top):
    """Every MOS of the deck: {show name: (leaf, local name, {d, g, s, b: deck net}, model)}."""
    found = {}
    for cell, prefix, name, nets, inner in primitives(cells, top):
        if "fet" not in inner:
            continue
        if len(nets) != 4:
            raise MeasurementError(f"{prefix}.{name}: {len(nets)} terminals, not 4")
        found[f"m.{prefix}.{name}.m{inner}"] = (cell, name, dict(zip("dgsb", nets)), inner[len(PRIMITIVE):])
    return found


def stack_lowers(cells, top, found):
    """The lower devices of series stacks that act as one long transistor.

    A stack is two devices of one model with gate and bulk in common, the
    lower's drain being the upper's source and touching nothing else. The
    lower one works in triode by design; the stack is judged by its upper
    device's own margin, which leaves out the lower device's drop and so
    errs low.
    """
    degree = {}
    for *_, nets, inner in primitives(cells, top):
        for net in nets[:3] if "fet" in inner else nets[:2]:
            degree[net] = degree.get(net, 0) + 1
    lowers = set()
    for lower, (_, _, low, model) in found.items():
        for upper, (_, _, high, other) in found.items():
            if (upper != lower and other == model and high["s"] == low["d"] and high["g"] == low["g"]
                    and high["b"] == low["b"] and degree.get(low["d"]) == 2):
                lowers.add(lower)
    return lowers


def left_out(terminals, values, stacked=False):
    """The reason a device is not judged, or None."""
    if stacked:
        return "lower half of a series stack (judged by its upper half)"
    if terminals["g"] in RANGE_NETS:
        return "gate on the range select (switch or logic)"
    if terminals["d"] == terminals["s"]:
        return "drain tied to source (MOS capacitor)"
    if abs(values["id"]) < OFF_CURRENT:
        return f"off (under {OFF_CURRENT * 1e9:g} nA)"
    if abs(values["vds"]) < PARKED_VDS and abs(values["id"]) < PARKED_CURRENT:
        return "parked (both ends held at one level)"
    return None


def margins(show_path, cells, top):
    """Least margin of each leaf {leaf: (volts, device, vds, vdsat)} and {reason: [devices]}."""
    devices = read_show(show_path)
    expected = transistors(cells, top)
    missing = sorted(set(expected) - set(devices))
    if missing:
        raise MeasurementError(f"{show_path}: {len(missing)} transistors not listed, for example {missing[0]}")
    lowers = stack_lowers(cells, top, expected)
    least, skipped = {}, {}
    for name, (leaf, _, terminals, model) in sorted(expected.items()):
        values = devices[name]
        for key in ("id", "vds", "vdsat"):
            if key not in values:
                raise MeasurementError(f"{show_path}: {name} has no {key}")
        short = name[2:name.rindex(".m")]
        reason = left_out(terminals, values, name in lowers)
        if reason:
            skipped.setdefault(reason, []).append(short)
            continue
        if values["vdsat"] <= 0:
            raise MeasurementError(f"{short}: V_DSAT {values['vdsat']:g} V is not positive ({model})")
        margin = values["vds"] - values["vdsat"]
        if leaf not in least or margin < least[leaf][0]:
            least[leaf] = (margin, short, values["vds"], values["vdsat"])
    leaves = {leaf for leaf, *_ in expected.values()}
    if leaves - set(least):
        raise MeasurementError(f"{show_path}: no transistor of {', '.join(sorted(leaves - set(least)))} was judged")
    return least, skipped


def leaf_label(cell):
    return re.sub(r"^glemira_", "", cell)
