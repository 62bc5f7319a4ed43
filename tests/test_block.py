from pathlib import Path

import pytest

from swidri import block, pending
from swidri.kit import load_catalogue
from swidri.spice import EXTRACTED

FIXTURE = Path(__file__).parent / "fixtures" / "block_sta.out"


@pytest.fixture
def text():
    return FIXTURE.read_text()


@pytest.fixture
def catalogue():
    return load_catalogue()


# OpenSTA's report

def test_path_of_the_fixture(text):
    path = block.parse_path(text)
    assert path.worst_slack_ns == pytest.approx(0.55228)
    assert path.slack_ns == pytest.approx(0.55228)
    assert (path.startpoint, path.endpoint) == ("phase$_DFF_PN0_", "q[3]")
    first = next(point for point in path.points if point.pin == "lane[3].ins/A")
    assert (first.cell, first.edge, first.slew_ns, first.time_ns, first.cap_pf) == (
        "swd_inv_1", "rise", 0.20152, 0.62543, None)
    assert path.points[-1].pin == "q[3]"


def test_nets_of_the_fixture(text):
    nets = block.parse_nets(text)
    assert len(nets) == 24
    assert nets["s_n[3]"].drivers == ["lane[3].ins/Y"]
    assert nets["s_n[3]"].wire_pf == pytest.approx(0.00076)
    assert nets["s_n[3]"].loads == {"mux3/S": pytest.approx(0.009965)}
    # a wire capacitance printed as a rise-fall range
    assert nets["a1_n[1]"].wire_pf == pytest.approx(0.00052)


def test_segment_of_the_fixture(text):
    part = block.segment(block.parse_path(text), block.parse_nets(text))
    assert [(s.instance, s.cell, s.pin, s.in_edge, s.out_edge) for s in part.stages] == [
        ("lane[3].ins", "swd_inv_1", "A", "rise", "fall"),
        ("mux3", "swd_mux2aoi_1", "S", "fall", "rise"),
        ("tap3a", "swd_inv_1", "A", "rise", "fall"),
        ("tap3b", "swd_inv_4", "A", "fall", "rise"),
    ]
    assert part.delay_ns == pytest.approx(0.93655 - 0.62543)
    assert part.input_slew_ns == pytest.approx(0.20152)
    # the next stage is simulated, so only the wire stays lumped; the last net keeps the kit buffer's pin
    assert [s.lumped_pf for s in part.stages] == pytest.approx([0.00076, 0.00037, 0.00029, 0.00131 + 0.00226])
    assert [s.delay_ns for s in part.stages] == pytest.approx([0.11761, 0.10768, 0.06015, 0.02481])


@pytest.mark.parametrize("cut, message", [
    ("worst slack max 0.55228\n", "no worst slack"),
    ("                                    0.55228   slack (MET)\n", "no whole path"),
    ("                                    1.04772   data arrival time\n", "no whole path"),
])
def test_report_without_a_part_fails(text, cut, message):
    with pytest.raises(block.BlockError, match=message):
        block.parse_path(text.replace(cut, ""))


def test_path_line_with_two_numbers_fails(text):
    garbled = text.replace("   0.01066    0.07234    0.11761    0.74304 v", "   0.11761    0.74304 v")
    with pytest.raises(block.BlockError, match="cannot read the path line"):
        block.parse_path(garbled)


def test_empty_report_fails():
    with pytest.raises(block.BlockError):
        block.parse_path("")


def test_load_without_capacitance_fails(text):
    garbled = text.replace(" mux3/S input (swd_mux2aoi_1) 0.00991-0.01002", " mux3/S input (swd_mux2aoi_1)")
    with pytest.raises(block.BlockError, match="mux3/S has no capacitance"):
        block.parse_nets(garbled)


def test_garbled_net_row_fails(text):
    with pytest.raises(block.BlockError, match="cannot read"):
        block.parse_nets(text.replace(" mux3/S input (swd_mux2aoi_1) 0.00991-0.01002", " mux3/S ???"))


def test_net_without_wire_capacitance_fails(text):
    with pytest.raises(block.BlockError, match="no wire capacitance"):
        block.parse_nets(text.replace(" Wire capacitance: 0.00076\n", ""))


# The run of our cells

def point(pin, cell, edge, time, cap=None):
    return block.Point(pin, cell, edge, 0.05, time, cap)


def timed(points):
    return block.TimedPath(0.5, 0.5, "start", "end", points)


def test_path_without_our_cells_fails():
    path = timed([point("u1/A", "sg13g2_inv_1", "rise", 0.1), point("u1/Y", "sg13g2_inv_1", "fall", 0.2, 0.01)])
    with pytest.raises(block.BlockError, match="holds 0 runs"):
        block.segment(path, {})


def test_two_runs_of_our_cells_fail():
    path = timed([
        point("a/A", "swd_inv_1", "rise", 0.1), point("a/Y", "swd_inv_1", "fall", 0.2, 0.01),
        point("k/A", "sg13g2_inv_1", "fall", 0.2), point("k/Y", "sg13g2_inv_1", "rise", 0.3, 0.01),
        point("b/A", "swd_inv_1", "rise", 0.3), point("b/Y", "swd_inv_1", "fall", 0.4, 0.01),
    ])
    with pytest.raises(block.BlockError, match="holds 2 runs"):
        block.segment(path, {})


def test_next_stage_not_on_the_net_fails():
    path = timed([
        point("a/A", "swd_inv_1", "rise", 0.1), point("a/Y", "swd_inv_1", "fall", 0.2, 0.01),
        point("b/A", "swd_inv_1", "fall", 0.2), point("b/Y", "swd_inv_1", "rise", 0.3, 0.01),
    ])
    nets = {"n1": block.Net(0.001, ["a/Y"], {"c/A": 0.003}), "n2": block.Net(0.001, ["b/Y"], {})}
    with pytest.raises(block.BlockError, match="b/A is not a load of n1"):
        block.segment(path, nets)


def test_output_without_its_net_fails():
    path = timed([point("a/A", "swd_inv_1", "rise", 0.1), point("a/Y", "swd_inv_1", "fall", 0.2, 0.01)])
    with pytest.raises(block.BlockError, match="0 nets driven by a/Y"):
        block.segment(path, {})


# Side states

def stage(cell, pin, in_edge, out_edge, output="Y"):
    return block.Stage("u", cell, pin, output, in_edge, out_edge)


@pytest.mark.parametrize("cell", ["swd_mux2aoi_1", "swd_mux2tg_1"])
def test_select_edges_pick_their_side_state(catalogue, cell):
    # Y = !(S ? A1 : A0): S falling selects A0, so Y rises only with A0 low and A1 high
    assert block.side_states(stage(cell, "S", "fall", "rise"), catalogue) == [{"A0": 0, "A1": 1}]
    assert block.side_states(stage(cell, "S", "rise", "rise"), catalogue) == [{"A0": 1, "A1": 0}]


def test_data_input_keeps_both_levels_of_the_other(catalogue):
    sides = block.side_states(stage("swd_mux2aoi_1", "A0", "rise", "fall"), catalogue)
    assert sides == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]


def test_impossible_edge_fails(catalogue):
    with pytest.raises(block.BlockError, match="no side state"):
        block.side_states(stage("swd_inv_1", "A", "rise", "rise"), catalogue)


def test_unknown_cell_fails(catalogue):
    with pytest.raises(block.BlockError, match="not in the cell catalogue"):
        block.side_states(stage("swd_nand_9", "A", "rise", "fall"), catalogue)


def test_too_many_side_states_fail(catalogue):
    stages = [stage("swd_mux2aoi_1", "A0", "rise", "fall")] * 5
    with pytest.raises(block.BlockError, match="32 side-state combinations"):
        block.state_combinations(stages, catalogue)


# Deck

def test_deck_sets_side_sources_and_loads(text, catalogue):
    part = block.segment(block.parse_path(text), block.parse_nets(text))
    combination = block.state_combinations(part.stages, catalogue)[0]
    condition = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    deck = block.path_deck(part, combination, condition, block.runner.kit()[1], EXTRACTED)
    assert "vside2_A0 side2_A0 0 0\n" in deck and "vside2_A1 side2_A1 0 1.2\n" in deck
    assert "x2 side2_A0 side2_A1 n1 n2 vdd vss swd_mux2aoi_1" in deck
    assert "c4 n4 0 3.57e-15" in deck
    assert "trig v(n0) val=0.6 rise=1 targ v(n4) val=0.6 rise=1" in deck


def test_missing_netlist_fails(text, catalogue, tmp_path):
    part = block.segment(block.parse_path(text), block.parse_nets(text))
    combination = block.state_combinations(part.stages, catalogue)[0]
    condition = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    with pytest.raises(block.BlockError, match="swd_inv_1.spice is missing"):
        block.path_deck(part, combination, condition, block.runner.kit()[1], tmp_path)


# Judge

@pytest.mark.parametrize("sta_ns, expected", [(0.1099, True), (0.1101, False), (0.0901, True), (0.0899, False)])
def test_limit_each_way(sta_ns, expected):
    assert block.holds(sta_ns, 0.1) is expected


def test_no_positive_ngspice_delay_fails():
    with pytest.raises(block.BlockError, match="delay of"):
        block.holds(0.1, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_either_order(order):
    delays = [("A1=0", 0.20, []), ("A1=1", 0.25, [])][::order]
    assert block.slowest(delays)[0] == "A1=1"


def test_nothing_simulated_fails():
    with pytest.raises(block.BlockError, match="nothing was simulated"):
        block.slowest([])


# Inputs

def test_missing_block_fails(tmp_path):
    with pytest.raises(block.BlockError, match="6_final.v is missing"):
        block.run_sta([], tmp_path, runs=tmp_path / "runs")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match="not on PATH"):
        block.run_sta([], tmp_path, runs=tmp_path / "runs")


def test_sta_that_fails_fails(tmp_path, monkeypatch):
    for kind in ("v", "spef", "sdc"):
        (tmp_path / f"6_final.{kind}").write_text("")
    fake = tmp_path / "bin" / "sta"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: cannot link'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(block.BlockError, match="OpenSTA failed"):
        block.run_sta([], tmp_path, runs=tmp_path / "runs")


# The pending list

@pytest.mark.parametrize("listed, passed, status, says", [
    (False, True, 0, None),
    (True, True, 1, "nothing fails under"),
    (False, False, 1, None),
    (True, False, 0, "MISS listed"),
])
def test_pending_verdict(tmp_path, listed, passed, status, says):
    path = tmp_path / "pending"
    path.write_text("# open items\nother:row   some reason\n" + ("own:check   a reason\n" if listed else ""))
    result = pending.verdict("own:check", passed, path)
    assert result[0] == status
    assert (result[1] is None) if says is None else (says in result[1])


@pytest.mark.parametrize("body, message", [("own:check\n", "needs a key and a reason"),
                                           ("a:b  one\na:b  two\n", "listed twice")])
def test_garbled_pending_fails(tmp_path, body, message):
    path = tmp_path / "pending"
    path.write_text(body)
    with pytest.raises(pending.PendingError, match=message):
        pending.rows(path)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.verdict("own:check", True, tmp_path / "pending")
