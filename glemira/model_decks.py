# =============================================================================
# model_decks.py: block and filter decks of the model bench
# =============================================================================
"""Sizes, padding and wiring are read from spice/, so that the decks follow
the circuit. Each deck includes the corner's header and the cells' netlist
that the sign-off command hands over, the extracted pair among them.
"""

from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .data import MeasurementError

RANGE_KEYS = ("a", "b")
ROTATIONS = {"pos": -90, "neg": 90}     # phase of the Q test current against the I one
SWEEP = "ac dec 40 10k 20meg"
INJECTED = 1e-6                 # node test current, per side
DC_SPAN = 0.2                   # transconductor input sweep, volts differential
DC_STEP = 0.005
OPTRAN = "optran 1 1 1 1u 1m 0"

SUPPLY = """\
vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k
"""

# ------------------------------------------------------------------ layout of the filter


@dataclass
class Transconductor:
    """One transconductor role of the model and the size that the filter gives it."""
    key: str          # parameter stem in the model, e.g. gm1_1 or gc_main
    size: dict        # glemira_ota parameters


@dataclass
class Node:
    """One node position of the I path and the nets that name it."""
    key: str          # n1_1, n2_1, n1_2, n2_2: node, then section
    section: str      # instance of the biquad
    node: list        # i_p i_n q_p q_n inside the biquad
    summing: list     # si_p si_n sq_p sq_n inside the biquad


ROLES = {"xgm1": "gm1", "xgm2": "gm2", "xgq": "gq", "xgm4": "gm4"}
GC_ROLES = {"xgc": "gc_main", "xgcx": "gc_cancel"}


def role(instance_name, table):
    stem = instance_name.rsplit("_", 1)[0]
    if stem not in table:
        raise MeasurementError(f"{instance_name}: not a transconductor of the model")
    return table[stem]


def sections(levels):
    """Biquad instances of the top level, in signal order, with their parameters."""
    top, biquad = levels["glemira"], levels["glemira_biquad"]
    found = [item for item in netlist.instances(top) if item.cell == "glemira_biquad"]
    if len(found) != 2:
        raise MeasurementError(f"glemira holds {len(found)} biquads, not 2")
    return [(item, biquad.params | item.params) for item in found]


def transconductors(levels):
    """Each transconductor role with its size, sections numbered from 1."""
    found = {}
    biquad = levels["glemira_biquad"]
    for index, (_, scope) in enumerate(sections(levels), start=1):
        for instance in netlist.instances(biquad, netlist.OTA):
            key = f"{role(instance.name, ROLES)}_{index}"
            size = netlist.ota_size(instance, scope)
            if found.setdefault(key, size) != size:
                raise MeasurementError(f"{key}: the I and Q instances differ in size")
    pair = levels[netlist.INTEGRATOR]
    for instance in netlist.instances(pair, netlist.OTA):
        key = role(instance.name, GC_ROLES)
        size = netlist.ota_size(instance, pair.params)
        if found.setdefault(key, size) != size:
            raise MeasurementError(f"{key}: the I and Q instances differ in size")
    missing = {f"{name}_{index}" for name in ROLES.values() for index in (1, 2)} | set(GC_ROLES.values())
    missing -= set(found)
    if missing:
        raise MeasurementError(f"no transconductor for {', '.join(sorted(missing))}")
    return [Transconductor(key, size) for key, size in found.items()]


def nodes(levels):
    """The four node positions of the I path, node 1 then node 2 of each section."""
    biquad = levels["glemira_biquad"]
    pairs = [item for item in netlist.instances(biquad) if item.cell == netlist.INTEGRATOR]
    if len(pairs) != 2:
        raise MeasurementError(f"glemira_biquad holds {len(pairs)} integrator pairs, not 2")
    found = []
    for index, (section, _) in enumerate(sections(levels), start=1):
        for number, pair in enumerate(pairs, start=1):
            found.append(Node(f"n{number}_{index}", section.name, pair.nets[0:4], pair.nets[4:8]))
    return found


# ------------------------------------------------------------------ net names


def outer_name(net, section, levels, dut="xdut"):
    """The deck's name for a net inside one biquad instance of the filter under xdut."""
    biquad, top = levels["glemira_biquad"], levels["glemira"]
    if net in biquad.ports:
        net = section.nets[biquad.ports.index(net)]
        if net in top.ports:
            return FIXTURE_PORTS[top.ports.index(net)]
        return f"{dut}.{net}"
    return f"{dut}.{section.name}.{net}"


# glemira's ports as the fixture (benches/fixture.spice) connects them
FIXTURE_PORTS = ["vdd", "0", "in_i_p", "in_i_n", "in_q_p", "in_q_n", "out_i_p", "out_i_n", "out_q_p", "out_q_n",
                 "iref", "range_b", "vcm"]


def check_fixture(text):
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == "xdut":
            if [word.lower() for word in words[1:-1]] != FIXTURE_PORTS or words[-1].lower() != "glemira":
                raise MeasurementError("benches/fixture.spice no longer connects glemira as the model bench expects")
            return
    raise MeasurementError("benches/fixture.spice has no xdut line")


# ------------------------------------------------------------------ deck text


def header(corner_header, cells):
    return (f".include {corner_header}\n"
            f".include {cells}\n"
            ".param range=0\n")


def levels_text(root, open_loops=False, levels=None):
    """glemira and glemira_biquad as the filter has them, or with the loops opened.

    The pair (glemira_integrator) is left to the cells' netlist.
    """
    text = netlist.without_includes((root / "spice" / "glemira.spice").read_text())
    biquad = (root / "spice" / "glemira_biquad.spice").read_text()
    if open_loops:
        biquad = opened_biquad(levels["glemira_biquad"])
    return biquad + "\n" + text


def opened_biquad(biquad):
    """glemira_biquad with each transconductor split in two.

    The feeding copy keeps its output on its summing node with its input at
    vcm, and the reading copy keeps its input on its node with its outputs on
    the global net hold. So each node carries exactly its own loads while no
    transconductor couples two nodes. Test current sources sit on every node
    and summing node, at zero until the deck turns them on.
    """
    lines = [f".subckt glemira_biquad {' '.join(biquad.ports)} "
             + " ".join(f"{key}={value}" for key, value in biquad.params.items())]
    for line in biquad.body:
        words = line.split()
        if words[0].lower().startswith("x"):
            plain, params = netlist.split_params(words[1:])
            if plain[-1].lower() == netlist.OTA:
                nets = plain[:-1]
                extras = " ".join(f"{key}={value}" for key, value in params.items())
                lines.append(" ".join([f"{words[0]}_feed", "vcm", "vcm", *nets[2:], plain[-1], extras]))
                lines.append(" ".join([f"{words[0]}_read", *nets[:2], "hold", "hold", *nets[4:], plain[-1], extras]))
                continue
        lines.append(line)
    pairs = [item for item in netlist.instances(biquad) if item.cell == netlist.INTEGRATOR]
    for pair in pairs:
        for net in pair.nets[0:8]:
            lines.append(f"itest_{net} 0 {net} dc 0 ac 0")
    lines.append(".ends glemira_biquad")
    return "\n".join(lines) + "\n"


def operating_point_lines(key, dut_nodes):
    """op, then idd, vcm and each integrator node's common mode into op_KEY.txt."""
    lines = ["op", "let idd = -i(vsup)", "let vref = v(vcm)"]
    for index, (plus, minus) in enumerate(dut_nodes):
        lines.append(f"let cm_{index} = (v({plus}) + v({minus})) / 2")
    names = " ".join(f"cm_{index}" for index in range(len(dut_nodes)))
    lines.append(f"wrdata op_{key}.txt idd vref {names}")
    return lines


def filter_nodes(levels):
    """(plus, minus) of all eight integrator nodes, as the deck names them."""
    found = []
    for node in nodes(levels):
        section = next(item for item, _ in sections(levels) if item.name == node.section)
        for first in (0, 2):
            found.append(tuple(outer_name(net, section, levels) for net in node.node[first:first + 2]))
    return found


def control(body):
    return "\n".join([".control", "set num_threads=1",
                      "* a fallback operating point must outlast the CMFB trim, which settles in",
                      "* tens of us; ngspice's own fallback stops after 10 us",
                      OPTRAN, "set wr_vecnames", "set wr_singlescale", *body, ".endc", ".end"]) + "\n"


def range_lines(key):
    return [] if key == "a" else ["alterparam range=1", "reset"]


def transconductor_deck(root, corner_header, cells, levels):
    """Each size alone, inputs at vcm +- vd/2, outputs held at the bias replica's summing node."""
    sizes = transconductors(levels)
    lines = ["* transconductors.sp: model bench, every transconductor size of the filter, both ranges",
             header(corner_header, cells), SUPPLY,
             "iref vddref iref dc 10u", "rref vddref iref 20meg",
             "xb vdd 0 iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias",
             "vd inp vcm dc 0 ac 0", "ed inn vcm inp vcm -1", "ehold hold 0 xb.xsum 0 1"]
    for item in sizes:
        name = item.key
        params = " ".join(f"{key}={value}" for key, value in item.size.items())
        lines += [f"vi_{name} {name}_in inp dc 0",
                  f"x_{name} {name}_in inn {name}_p {name}_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota {params}",
                  f"vo_{name}_p {name}_p hold dc 0 ac 0",
                  f"vo_{name}_n {name}_n hold dc 0"]
    body = []
    for key in RANGE_KEYS:
        body += range_lines(key)
        body += ["op", "let idd = -i(vsup)", f"wrdata ota_{key}_op.txt idd"]
        body.append(f"dc vd {-DC_SPAN} {DC_SPAN} {DC_STEP}")
        body += [f"let io_{item.key} = (i(vo_{item.key}_p) - i(vo_{item.key}_n)) / 2" for item in sizes]
        body.append(f"wrdata ota_{key}_dc.txt " + " ".join(f"io_{item.key}" for item in sizes))
        body.append("alter @vd[acmag] = 0.5")
        body.append(SWEEP)
        body += [f"let gm_{item.key} = (i(vo_{item.key}_p) - i(vo_{item.key}_n)) / 2" for item in sizes]
        body.append(f"wrdata ota_{key}_gm.txt " + " ".join(f"gm_{item.key}" for item in sizes))
        body.append("alter @vd[acmag] = 0")
        body += [f"alter @vo_{item.key}_p[acmag] = 1" for item in sizes]
        body.append(SWEEP)
        body += [f"let yo_{item.key} = -i(vo_{item.key}_p)" for item in sizes]
        body.append(f"wrdata ota_{key}_out.txt " + " ".join(f"yo_{item.key}" for item in sizes))
        body += [f"alter @vo_{item.key}_p[acmag] = 0" for item in sizes]
    return "\n".join(lines) + "\n" + control(body)


def fixture_text(root):
    path = root / "benches" / "fixture.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    check_fixture(text)
    nodesets = root / "benches" / "trim_nodesets.spice"
    return text.replace(".include trim_nodesets.spice", f".include {nodesets}")


def node_deck(root, corner_header, cells, levels):
    """The filter with its loops opened, and quadrature test currents at each node and summing node.

    The two rotations of the Q current against the I current, with both node
    voltages of each, give the pair's 2 x 2 admittance matrix; the same with
    the current into the summing nodes gives the cascode's transfer.
    """
    positions = nodes(levels)
    section_of = {item.name: item for item, _ in sections(levels)}
    lines = ["* nodes.sp: model bench, each node's admittance and cascode transfer, both ranges",
             header(corner_header, cells), ".global hold", levels_text(root, True, levels),
             fixture_text(root), SUPPLY,
             "ehold hold 0 xdut.xbias.xsum 0 1",
             "vsi_p si_p vcm dc 0", "vsi_n si_n vcm dc 0", "vsq_p sq_p vcm dc 0", "vsq_n sq_n vcm dc 0"]
    body = []
    for key in RANGE_KEYS:
        body += range_lines(key)
        body += operating_point_lines(key, filter_nodes(levels))
        for where, index in (("node", 0), ("sum", 4)):
            for rotation, phase in ROTATIONS.items():
                body += injection(positions, index, phase, INJECTED)
                body.append(SWEEP)
                for node in positions:
                    section = section_of[node.section]
                    for side, first in (("i", 0), ("q", 2)):
                        plus, minus = (outer_name(net, section, levels) for net in node.node[first:first + 2])
                        body.append(f"let v{side}_{node.key} = v({plus}) - v({minus})")
                body.append(f"wrdata nodes_{key}_{where}_{rotation}.txt "
                            + " ".join(f"vi_{node.key} vq_{node.key}" for node in positions))
                body += injection(positions, index, phase, 0)
    return "\n".join(lines) + "\n" + control(body)


def injection(positions, first, phase, amount):
    """alter lines for a quadrature current pair into the I and Q nets of every position."""
    lines = []
    for node in positions:
        nets = (node.node if first == 0 else node.summing)
        for net, angle in zip(nets, (0, 180, phase, phase + 180)):
            source = f"@i.xdut.{node.section}.itest_{net}"
            lines.append(f"alter {source}[acmag] = {amount:g}")
            lines.append(f"alter {source}[acphase] = {angle}")
    return lines


def filter_deck(root, corner_header, cells, levels):
    """The ac testbench as it stands, on the levels above the pair and the given cells."""
    path = root / "benches" / "ac.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    # The corner's header sets vdd, and header() the range parameter.
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not line.startswith((".param range=", ".param vdd=")))
    includes = {".include ../spice/glemira.spice": header(corner_header, cells) + levels_text(root),
                ".include fixture.spice": fixture_text(root)}
    for line, replacement in includes.items():
        if line not in text:
            raise MeasurementError(f"{path}: no line '{line}'")
        text = text.replace(line, replacement)
    lines = text.splitlines()
    lines[0] = "* filter.sp: model bench, " + lines[0].lstrip("* ")
    return "\n".join(lines) + "\n"


def write(root, folder, corner_header, cells):
    """Write the three decks, each in its own folder under `folder`."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    levels = netlist.read(root / "spice")
    decks = {"transconductors": transconductor_deck, "nodes": node_deck, "filter": filter_deck}
    paths = {}
    for name, make in decks.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / f"{name}.sp").write_text(make(root, corner_header, cells, levels))
        paths[name] = run / f"{name}.sp"
    return paths, levels
