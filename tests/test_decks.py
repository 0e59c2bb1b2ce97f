# =============================================================================
# test_decks.py: testbench decks agree with the filter and the measurements
# =============================================================================

import re
from pathlib import Path

import pytest

from glemira import benches

ROOT = Path(__file__).resolve().parents[1]


def text(path):
    return (ROOT / path).read_text()


def params(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def deck_param(deck, name):
    match = re.search(rf"(?m)^\.param {name}=(\S+)", text(deck))
    assert match, f"{deck} has no .param {name}"
    value = match[1].lower()
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def sections():
    """gq, pad1 and pad2 of each glemira_biquad instance of the top cell."""
    found = re.findall(r"glemira_biquad gq=(\S+) pad1=(\S+) pad2=(\S+)", text("spice/glemira.spice"))
    assert len(found) == 2
    return found


def grounded():
    """The grounded MIM side at node 1 of each section and at the section 1 output."""
    node1 = re.findall(r"glemira_biquad gq=\S+ pad1=\S+ pad2=\S+ gnd1=(\S+)", text("spice/glemira.spice"))
    middle = re.findall(r"(?m)^xgmid_[iq]_[pn] mid_\S+ vss \S+ w=(\S+) l=\S+$", text("spice/glemira.spice"))
    assert len(node1) == 2 and len(middle) == 4 and len(set(middle)) == 1
    return node1[0], middle[0], node1[1]


def test_ratio_bench_pads_are_the_filters():
    (_, pad1_1, pad2_1), (_, pad1_2, pad2_2) = sections()
    expected = {"n1_1": pad1_1, "n2_1": pad2_1, "n1_2": pad1_2, "n2_2": pad2_2}
    found = dict(re.findall(r"(?m)^xpad_(n\d_\d)_i0 \S+ \S+ \S+ w=(\S+)", text("benches/ratios.sp")))
    assert found == expected


def test_ratio_bench_grounded_capacitors_are_the_filters():
    expected = dict(zip(("n1_1", "n2_1", "n1_2"), grounded()))
    deck = text("benches/ratios.sp")
    for node, side in expected.items():
        found = re.findall(rf"(?m)^xgnd_{node}_[iq][pn] {node}_[iq]_[pn] 0 \S+ w=(\S+) l=(\S+)$", deck)
        assert found == [(side, side)] * 4, node
    assert not re.search(r"(?m)^xgnd_n2_2", deck)


def test_ratio_bench_transconductors_are_the_filters():
    biquad = {name: params(line) for name, line in re.findall(r"(?m)^x(gm\d|gq)_i (.*)$", text("spice/glemira_biquad.spice"))}
    gq = [section[0] for section in sections()]
    readers_and_feeders = re.findall(r"(?m)^x[fr]_n\d_\d_(gm\d|gq)_i (.*)$", text("benches/ratios.sp"))
    assert len(readers_and_feeders) == 15
    for role, line in readers_and_feeders:
        assert params(line)["tail"] == biquad[role].get("tail", "0.45"), role
        if role != "gq":
            assert params(line)["units"] == biquad[role]["units"], role
    for section, units in enumerate(gq, 1):
        lines = re.findall(rf"(?m)^x[fr]_n1_{section}_gq_i (.*)$", text("benches/ratios.sp"))
        assert lines and all(params(line)["units"] == units for line in lines)


def test_ota_bench_gc_is_the_integrators():
    integrator = re.findall(r"(?m)^xgcx?_i .* (units=\S+ tail=\S+)$", text("spice/glemira_integrator.spice"))
    bench = re.findall(r"(?m)^xgcx? .* (units=\S+ tail=\S+)$", text("benches/ota.sp"))
    assert integrator == bench


@pytest.mark.parametrize("key", ["a", "b"])
def test_offset_windows_sit_inside_their_range(key):
    switch, stop = deck_param("benches/offset.sp", "t_switch"), deck_param("benches/offset.sp", "t_stop")
    start, end = benches.OFFSET_WINDOWS[key]
    assert (end < switch) if key == "a" else (switch < start and end <= stop)


def test_im3_window_matches_the_deck():
    start, length = benches.IM3_WINDOW
    assert start == pytest.approx(deck_param("benches/im3.sp", "t_start"))
    assert start + length == pytest.approx(deck_param("benches/im3.sp", "t_stop"))


def test_range_step_events_match_the_deck():
    assert benches.STEP_END == pytest.approx(deck_param("benches/range_step.sp", "t_stop"))
    assert benches.STEP_LATENCY > 3 * deck_param("benches/range_step.sp", "t_clock")
    stop = re.search(r"(?m)^tran \S+ (\S+)u ", text("benches/range_step.sp"))
    assert stop and float(stop[1]) * 1e-6 == pytest.approx(benches.STEP_END)


@pytest.mark.parametrize("deck, prefix, ramps, windows, kick", [
    ("benches/startup.sp", "fast slow", benches.STARTUP_RAMPS, benches.STARTUP_WINDOWS, benches.STARTUP_KICK),
    ("records/startup_long.sp", "short long", benches.STARTUP_LONG_RAMPS, benches.STARTUP_LONG_WINDOWS,
     benches.STARTUP_LONG_KICK),
])
def test_startup_windows_follow_the_deck(deck, prefix, ramps, windows, kick):
    first, second = prefix.split()
    kick_case = "kick" if first == "fast" else "down"
    for case in (first, second):
        assert ramps[case] == pytest.approx(deck_param(deck, f"t_{case}"))
    start, end = kick
    assert start == pytest.approx(deck_param(deck, "t_kick"))
    assert end == pytest.approx(start + deck_param(deck, "t_kick_len"))
    assert windows[first][0] >= 3 * ramps[first] * (1 - 1e-9) and windows[first][1] <= start
    assert end < windows[kick_case][0] and windows[kick_case][1] == pytest.approx(deck_param(deck, f"t_stop_{first}"))
    assert windows[second][0] >= ramps[second] + 20e-6
    assert windows[second][1] == pytest.approx(deck_param(deck, f"t_stop_{second}"))


@pytest.mark.parametrize("deck, cases", [("benches/startup.sp", ("fast", "slow")),
                                         ("records/startup_long.sp", ("short", "long"))])
def test_startup_runs_follow_the_deck(deck, cases):
    """Each range runs the first ramp with the kick, then the second without, and writes them under their names."""
    stops = [deck_param(deck, f"t_stop_{case}") for case in cases]
    runs = re.findall(r"(?m)^tran \S+ (\S+) ", text(deck))
    assert [float(value[:-1]) * {"u": 1e-6, "m": 1e-3}[value[-1]] for value in runs] == pytest.approx(stops * 2)
    files = re.findall(r"(?m)^wrdata (\S+)", text(deck))
    assert files == [f"startup_{key}_{case}.txt" for key in "ab" for case in cases]
    settings = re.findall(r"(?m)^alterparam (\w+)=(\S+)", text(deck))
    assert settings == [("t_ramp", f"t_{cases[1]}"), ("i_kick", "0"), ("range", "1"), ("t_ramp", f"t_{cases[0]}"),
                        ("i_kick", "i_kick_on"), ("t_ramp", f"t_{cases[1]}"), ("i_kick", "0")]


def test_pair_bench_loads_are_section_one_node_one():
    (_, pad1, _), _ = sections()
    deck = text("benches/pair.sp")
    assert re.findall(r"(?m)^xpad_[iq]\d \S+ \S+ \S+ w=(\S+)", deck) == [pad1] * 4
    assert re.findall(r"(?m)^xgnd_[iq][pn] \S+ 0 \S+ w=(\S+)", deck) == [grounded()[0]] * 4
    biquad = {name: params(line) for name, line in re.findall(r"(?m)^x(gm\d|gq)_i (.*)$", text("spice/glemira_biquad.spice"))}
    gq = sections()[0][0]
    for role, line in re.findall(r"(?m)^x[fr]_(gm\d|gq)_[iq] (.*)$", deck):
        assert params(line)["tail"] == biquad[role].get("tail", "0.45"), role
        assert params(line)["units"] == (gq if role == "gq" else biquad[role]["units"]), role
