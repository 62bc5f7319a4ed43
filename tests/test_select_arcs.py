"""The muxes' select arc: one timing group per side state, and one per sense without when."""

import shutil
import subprocess

import pytest

from swidri.liberty import characterise, syntax
from swidri.liberty.characterise import Grid
from swidri.liberty.syntax import LibertyError
from swidri.verilog import module, specify_delays
from swidri import spice

MUX = {"pins": {"A0": "input", "A1": "input", "S": "input", "Y": "output"},
       "function": {"Y": "!((A0 & !S) | (A1 & S))"}, "class": "row"}
GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.001, 1.0)
# Y follows S with A0 high and A1 low, and opposes it with A0 low and A1 high
FOLLOWS = {"A0": 1, "A1": 0}
OPPOSES = {"A0": 0, "A1": 1}
# Delays in ps after the rising and the falling S of each state, one slow and one fast
SLOW, FAST = (100.0, 90.0), (40.0, 50.0)


def point(rising_ps, falling_ps, follows, vdd=1.2):
    """delay, slew, q_vdd, q_vss, q_pin and final of a rising and a falling S, slew equal to delay,
    3 fF on the pin and Y settled on the rail it moves to."""
    rising, falling = rising_ps * 1e-12, falling_ps * 1e-12
    charge = 3e-15 * vdd
    finals = (vdd, 0.0) if follows else (0.0, vdd)
    return [rising, falling, rising, falling, 0.0, 0.0, 0.0, 0.0, -charge, charge, *finals]


def results(delays, drop=None):
    """Results of every run that build_model reads for a mux; delays maps each S state to (rising, falling)
    in ps. The A0 and A1 arcs take 30 ps, and drop leaves one S state out."""
    found = {("leakage", "mux"): [[1e-10]] * 8}
    for arc in syntax.cell_arcs("mux", MUX):
        for side, follows in arc.states:
            if arc.pin == "S" and side == drop:
                continue
            rising, falling = delays[tuple(side.items())] if arc.pin == "S" else (30.0, 30.0)
            found[arc.key("mux", side)] = [point(rising, falling, follows)] * 4
    for passive in syntax.passive_inputs("mux", MUX):
        width = len(passive.edges) * len(characterise.PASSIVE_FIELDS)
        for side in passive.states:
            found[passive.key("mux", side)] = [[0.0] * width] * len(GRID.slews)
    return found


def mux_model(tmp_path, slow_state, drop=None):
    (tmp_path / "mux.lef").write_text("MACRO mux\n  SIZE 5.76 BY 3.78 ;\nEND mux\n")
    fast_state = OPPOSES if slow_state == FOLLOWS else FOLLOWS
    delays = {tuple(slow_state.items()): SLOW, tuple(fast_state.items()): FAST}
    return characterise.build_model("mux", MUX, GRID, results(delays, drop), 1.2, tmp_path)


def write(tmp_path, model):
    condition = spice.corner("tt")
    return syntax.write_library(syntax.library_path(tmp_path, condition), condition, [model])


def edges_ps(state, slow_state):
    """(cell_rise, cell_fall) in ps of one state: Y follows S, or opposes it, after the state's delays."""
    rising, falling = SLOW if state == slow_state else FAST
    return (rising, falling) if state == FOLLOWS else (falling, rising)


def read(path, when, sense, kind):
    library = syntax.read_liberty(path)
    return syntax.arc_table(library, "mux", "Y", "S", kind, path, when=when, sense=sense)[2][0][0] * 1e3


# Groups of the arc

def test_select_arc_has_a_group_per_state_and_per_sense():
    arc = next(a for a in syntax.cell_arcs("mux", MUX) if a.pin == "S")
    groups = syntax.timing_groups(arc)
    found = sorted((g.sense, g.when, [side for side, _ in g.arc.states]) for g in groups)
    assert found == [("negative_unate", "", [OPPOSES]), ("negative_unate", "!A0&A1", [OPPOSES]),
                     ("positive_unate", "", [FOLLOWS]), ("positive_unate", "A0&!A1", [FOLLOWS])]
    assert syntax.sdf_cond(OPPOSES) == "A0 == 1'b0 & A1 == 1'b1"


def test_unate_arcs_stay_one_group():
    for arc in syntax.cell_arcs("mux", MUX):
        if arc.pin != "S":
            assert [(g.sense, g.when) for g in syntax.timing_groups(arc)] == [("negative_unate", "")]


# Tables of each group, with the slower state first and second

@pytest.mark.parametrize("slow_state", [FOLLOWS, OPPOSES], ids=["follows_slow", "opposes_slow"])
def test_each_group_holds_its_own_state(tmp_path, slow_state):
    path = write(tmp_path, mux_model(tmp_path, slow_state))
    for state, sense, when in ((FOLLOWS, "positive_unate", "A0&!A1"), (OPPOSES, "negative_unate", "!A0&A1")):
        rise, fall = edges_ps(state, slow_state)
        for group_when in (when, ""):
            assert read(path, group_when, sense, "cell_rise") == pytest.approx(rise)
            assert read(path, group_when, sense, "cell_fall") == pytest.approx(fall)


@pytest.mark.parametrize("slow_state", [FOLLOWS, OPPOSES], ids=["follows_slow", "opposes_slow"])
def test_energy_and_whole_arc_keep_the_slower_state(tmp_path, slow_state):
    model = mux_model(tmp_path, slow_state)
    tables = model.tables[("Y", "S", "combinational")]
    follows, opposes = edges_ps(FOLLOWS, slow_state), edges_ps(OPPOSES, slow_state)
    assert tables["cell_rise"][0][0] * 1e12 == pytest.approx(max(follows[0], opposes[0]))
    assert tables["cell_fall"][0][0] * 1e12 == pytest.approx(max(follows[1], opposes[1]))
    text = write(tmp_path, model).read_text()
    # four timing groups and one internal_power
    assert text.count('related_pin : "S";') == 5
    assert "non_unate" not in text


@pytest.mark.parametrize("slow_state", [FOLLOWS, OPPOSES], ids=["follows_slow", "opposes_slow"])
def test_verilog_has_a_conditional_path_per_state(tmp_path, slow_state):
    path = write(tmp_path, mux_model(tmp_path, slow_state))
    grid = tmp_path / "grid.yaml"
    grid.write_text("slews_ns: [0.01, 0.1]\nbase_loads_pf: [0.001, 0.01]\n"
                    "nominal: {slew_ns: 0.01, base_load_pf: 0.001}\ncells: {mux: {drive: 1}}\n")
    delays, _ = specify_delays("mux", MUX, path, grid)
    assert sorted(delays) == [("A0", "Y", ""), ("A1", "Y", ""), ("S", "Y", "A0 & ~A1"), ("S", "Y", "~A0 & A1")]
    assert delays[("S", "Y", "A0 & ~A1")] == pytest.approx(tuple(v / 1e3 for v in edges_ps(FOLLOWS, slow_state)))
    assert delays[("S", "Y", "~A0 & A1")] == pytest.approx(tuple(v / 1e3 for v in edges_ps(OPPOSES, slow_state)))
    text = module("mux", MUX, delays)
    rise, fall = edges_ps(FOLLOWS, slow_state)
    assert f"    if (A0 & ~A1) (S => Y) = ({rise / 1e3:.3f}, {fall / 1e3:.3f});\n" in text
    assert "    (S => Y)" not in text


# Refused

def test_missing_side_state_is_refused(tmp_path):
    with pytest.raises(LibertyError, match=r"S \(A0=0 A1=1\): no result"):
        mux_model(tmp_path, FOLLOWS, drop=OPPOSES)


def test_model_without_a_group_is_not_written(tmp_path):
    model = mux_model(tmp_path, FOLLOWS)
    key = next(key for key in model.groups if key[4] == "!A0&A1")
    del model.groups[key]
    with pytest.raises(LibertyError, match="S to Y when !A0&A1: no tables"):
        write(tmp_path, model)
    assert not syntax.library_path(tmp_path, spice.corner("tt")).exists()


def test_liberty_without_a_state_fails_the_reader(tmp_path):
    path = write(tmp_path, mux_model(tmp_path, FOLLOWS))
    text = path.read_text().replace('when : "!A0&A1";', 'when : "A0&A1";')
    path.write_text(text)
    with pytest.raises(LibertyError, match="no combinational cell_rise from S to Y when !A0&A1"):
        read(path, "!A0&A1", "negative_unate", "cell_rise")


def test_two_groups_without_when_need_a_sense(tmp_path):
    path = write(tmp_path, mux_model(tmp_path, FOLLOWS))
    with pytest.raises(LibertyError, match="2 timing groups"):
        read(path, "", None, "cell_rise")


# OpenSTA on the written groups

STA_SCRIPT = """\
read_liberty {library}
read_verilog top.v
link_design top
# every port is timed against one edge of a 2 ns clock, so a path's arrival is 2 ns less its slack
create_clock -name clk -period 2
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.01 [all_inputs]
set_load 0.001 [all_outputs]
foreach enabled {{1 0}} {{
  sta::set_cond_default_arcs_enabled $enabled
  foreach from {{rise fall}} {{
    foreach to {{rise fall}} {{
      set path [find_timing_paths -from [get_ports s] -${{from}}_through [get_pins m/S] -${{to}}_to [get_ports y]]
      puts "arrival $enabled $from $to [expr {{2.0 - [get_property $path slack]}}]"
    }}
  }}
}}
"""
TOP = """\
module top (a0, a1, s, y);
  input a0, a1, s;
  output y;
  mux m (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
"""


@pytest.mark.parametrize("slow_state", [FOLLOWS, OPPOSES], ids=["follows_slow", "opposes_slow"])
def test_opensta_pairs_each_select_edge_with_its_state(tmp_path, slow_state):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = write(tmp_path, mux_model(tmp_path, slow_state))
    (tmp_path / "top.v").write_text(TOP)
    (tmp_path / "arcs.tcl").write_text(STA_SCRIPT.format(library=path))
    run = subprocess.run([sta, "-no_init", "-exit", "arcs.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    arrivals = {}
    for line in run.stdout.splitlines():
        if line.startswith("arrival "):
            _, enabled, source, target, value = line.split()
            arrivals[(enabled, source, target)] = float(value) * 1e3
    assert len(arrivals) == 8, run.stdout + run.stderr
    follows, opposes = edges_ps(FOLLOWS, slow_state), edges_ps(OPPOSES, slow_state)
    # with the groups without when in use, as OpenSTA starts, and without them
    for enabled in ("1", "0"):
        assert arrivals[(enabled, "rise", "rise")] == pytest.approx(follows[0], abs=0.01)
        assert arrivals[(enabled, "fall", "fall")] == pytest.approx(follows[1], abs=0.01)
        assert arrivals[(enabled, "fall", "rise")] == pytest.approx(opposes[0], abs=0.01)
        assert arrivals[(enabled, "rise", "fall")] == pytest.approx(opposes[1], abs=0.01)
