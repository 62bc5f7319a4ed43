import pytest

from swidri.liberty import characterise, syntax
from swidri.liberty.characterise import CellModel, Grid
from swidri.liberty.syntax import LibertyError, Passive
from swidri import spice

MUX = {"pins": {"A0": "input", "A1": "input", "S": "input", "Y": "output"}, "function": {"Y": "!((A0 & !S) | (A1 & S))"},
       "class": "row"}
SLICE = {"pins": {"A": "input", "EN": "input", "Z": "output"}, "function": {"Z": "A"}, "three_state": {"Z": "!EN"},
         "class": "block"}
INVERTER = {"pins": {"A": "input", "Y": "output"}, "function": {"Y": "!A"}, "class": "row"}
GRID = Grid([0.01, 0.1], [0.001, 0.01], 0.1, 0.01, 1.0)
VDD = 1.2


def passive(cell, entry, pin):
    found = [p for p in syntax.passive_inputs(cell, entry) if p.pin == pin]
    assert len(found) == 1
    return found[0]


# Which edges are passive

def test_slice_input_is_passive_while_disabled():
    a = passive("slice", SLICE, "A")
    assert (a.edges, a.states, a.when) == (("rising", "falling"), [{"EN": 0}], "!EN")


def test_slice_disable_edge_is_passive_in_every_state():
    en = passive("slice", SLICE, "EN")
    # the rising edge enables Z and is the enable arc's
    assert (en.edges, en.states, en.when) == (("falling",), [{"A": 0}, {"A": 1}], "")


def test_mux_unselected_inputs_and_select():
    a0, a1, s = (passive("mux", MUX, pin) for pin in ("A0", "A1", "S"))
    assert (a0.edges, a0.states, a0.when) == (("rising", "falling"), [{"A1": 0, "S": 1}, {"A1": 1, "S": 1}], "S")
    assert (a1.states, a1.when) == ([{"A0": 0, "S": 0}, {"A0": 1, "S": 0}], "!S")
    # S switches nothing while both data inputs agree
    assert (s.states, s.when) == ([{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}], "(!A0&!A1) | (A0&A1)")


def test_conditions_read_as_the_states():
    inputs = ("A0", "A1", "S")
    for group in syntax.passive_inputs("mux", MUX):
        tree = syntax.parse_function(group.when)
        others = [p for p in inputs if p != group.pin]
        for a, b in ((0, 0), (0, 1), (1, 0), (1, 1)):
            side = dict(zip(others, (a, b)))
            assert syntax.evaluate(tree, {**side, group.pin: 0}) == (side in group.states)


def test_inverter_has_no_passive_edge():
    assert syntax.passive_inputs("inv", INVERTER) == []


# Tables from the runs

def row(rising, falling):
    """One slew of a passive deck with both edges: energy and settling time of each."""
    return [rising, 1e-9, falling, 1e-9]


def test_slice_input_table():
    a = passive("slice", SLICE, "A")
    results = {a.key("slice", {"EN": 0}): [row(5.9e-15, 10.6e-15), row(5.7e-15, 10.4e-15)]}
    tables = characterise.passive_tables(a, GRID, results, "slice")
    assert tables == {"rise": [5.9e-15, 5.7e-15], "fall": [10.6e-15, 10.4e-15]}


def test_disable_edge_table_is_the_larger_level_and_has_no_rise():
    en = passive("slice", SLICE, "EN")
    results = {en.key("slice", {"A": 0}): [[7.7e-15, 1e-9], [7.6e-15, 1e-9]],
               en.key("slice", {"A": 1}): [[9.9e-15, 1e-9], [7.5e-15, 1e-9]]}
    tables = characterise.passive_tables(en, GRID, results, "slice")
    # the enabling edge's energy is in Z's internal_power from EN
    assert tables == {"rise": [0.0, 0.0], "fall": [9.9e-15, 7.6e-15]}


@pytest.mark.parametrize("order", [0, 1])
def test_mux_table_takes_the_larger_state_in_either_order(order):
    a0 = passive("mux", MUX, "A0")
    # A1 low gives more on the first slew, A1 high on the second; the rise energies are negative
    low = [row(-0.61e-15, 0.60e-15), row(-0.62e-15, 0.58e-15)]
    high = [row(-0.65e-15, 0.55e-15), row(-0.59e-15, 0.63e-15)]
    states = a0.states if order == 0 else a0.states[::-1]
    rows = {0: low, 1: high}
    results = {a0.key("mux", side): rows[side["A1"]] for side in states}
    tables = characterise.passive_tables(Passive("A0", a0.edges, states), GRID, results, "mux")
    assert tables == {"rise": [-0.61e-15, -0.59e-15], "fall": [0.60e-15, 0.63e-15]}


def test_missing_run_fails():
    a0 = passive("mux", MUX, "A0")
    results = {a0.key("mux", a0.states[0]): [row(1e-15, 1e-15)] * 2}
    with pytest.raises(LibertyError, match=r"A0 passive \(A1=1 S=1\): no result, so no table is written"):
        characterise.passive_tables(a0, GRID, results, "mux")


# Energy of one run

def waveform(peak_a, leakage_a, tail=()):
    """i(vvdd) of one run: the operating point, a triangle of supply current over 100 ps, then leakage."""
    stop = characterise.T1 + characterise.PASSIVE_SETTLE_S
    points = [(0.0, leakage_a), (characterise.T1, leakage_a), (characterise.T1 + 50e-12, -peak_a),
              (characterise.T1 + 100e-12, leakage_a), *tail, (stop, leakage_a)]
    return [t for t, _ in points], [i for _, i in points]


def test_energy_of_an_edge_is_its_charge_above_leakage():
    time, current = waveform(100e-6, -0.2e-9)
    energy, settled = characterise.passive_edge(time, current, VDD)
    # the triangle holds 5 fC above the leakage
    assert energy == pytest.approx(VDD * 0.5 * 100e-12 * (100e-6 - 0.2e-9), rel=1e-9)
    assert settled == pytest.approx(100e-12)


def test_run_that_has_not_returned_to_leakage_fails():
    late = characterise.T1 + 0.7 * characterise.PASSIVE_SETTLE_S
    time, current = waveform(100e-6, -0.2e-9, tail=[(late, -0.2e-9), (late + 1e-9, -2e-9), (late + 2e-9, -0.2e-9)])
    with pytest.raises(LibertyError, match="has not returned to leakage"):
        characterise.passive_edge(time, current, VDD)


def test_returned_charge_counts_with_the_drawn():
    # VSS returns the same triangle that VDD gave: the same energy, with the sign of a returned current
    time, current = waveform(100e-6, -0.2e-9)
    drawn, _ = characterise.passive_edge(time, current, VDD)
    returned, _ = characterise.passive_edge(time, [-i for i in current], VDD, 1)
    assert returned == pytest.approx(drawn)


def waveform_file(vdd_a, vss_a):
    """A passive run's waveform file: VDD gives one triangle and VSS takes another."""
    time, vdd_current = waveform(vdd_a, -0.2e-9)
    _, vss_current = waveform(-vss_a, 0.2e-9)
    lines = ["time i(vvdd) i(vvss)"] + [f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vdd_current, vss_current)]
    return "\n".join(lines) + "\n"


def test_energy_is_the_mean_of_both_supplies():
    # 5 fC drawn from VDD and 3 fC returned to VSS at 1.2 V: 1.2 V x 4 fC
    files = {"passive_0_falling.txt": waveform_file(100e-6, 60e-6)}
    rows = characterise.passive_rows(files, ("falling",), 1, VDD, "here")
    assert rows[0][0] == pytest.approx(VDD * 0.5 * 100e-12 * (80e-6 - 0.2e-9), rel=1e-6)


def test_missing_waveform_fails():
    with pytest.raises(LibertyError, match="ngspice wrote no passive_1_falling.txt"):
        characterise.passive_rows({"passive_0_falling.txt": waveform_file(100e-6, 100e-6)}, ("falling",), 2, VDD,
                                  "here")


def test_waveform_without_the_return_current_fails():
    with pytest.raises(LibertyError, match="columns"):
        characterise.passive_rows({"passive_0_falling.txt": "time i(vvdd)\n0 0\n1 0\n2 0\n"}, ("falling",), 1, VDD,
                                  "here")


# The deck

def test_deck_runs_the_passive_edges_on_the_nominal_load():
    en = passive("swd_slicecc_1", SLICE, "EN")
    grid = Grid([0.01, 0.1], [0.008, 0.04], 0.1, 0.04, 4.0)
    deck = characterise.passive_deck("swd_slicecc_1", en, {"A": 1}, grid, ["Z"], spice.corner("tt"),
                                     runner_kit(), "swd_slicecc_1.spice", ["A", "EN", "Z", "VDD", "VSS"])
    assert "cload_Z Z 0 4e-14" in deck and "vside_A A 0 1.2" in deck
    assert deck.count("\ntran ") == 2 and "passive_1_falling.txt" in deck and "rising" not in deck


def runner_kit():
    from swidri import runner
    return runner.kit()[1]


# Writing

def slice_model():
    arcs = syntax.cell_arcs("swd_slicecc_1", SLICE)
    tables = {}
    for arc in arcs:
        names = syntax.DISABLE_TABLES if arc.kind == "three_state_disable" else syntax.TABLES
        tables[(arc.output, arc.pin, arc.kind)] = {name: [[20e-12, 20e-12], [40e-12, 40e-12]] for name in names}
    caps = {"A": {"rise": 3e-15, "fall": 3e-15}, "EN": {"rise": 8e-15, "fall": 8e-15},
            "Z": {"rise": 6e-15, "fall": 7e-15}}
    leakage = [({"A": a, "EN": e}, 1e-10) for a in (0, 1) for e in (0, 1)]
    model = CellModel("swd_slicecc_1", 23.6, GRID, SLICE["pins"], SLICE["function"], arcs, tables, caps, leakage,
                      SLICE["three_state"])
    model.passive = {("A", "!EN"): {"rise": [5.9e-15, 5.7e-15], "fall": [10.6e-15, 10.4e-15]},
                     ("EN", ""): {"rise": [0.0, 0.0], "fall": [9.9e-15, 7.6e-15]}}
    return model


def test_input_pin_group_text(tmp_path):
    path = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [slice_model()])
    text = path.read_text()
    assert """  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
""" in text
    assert """    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 0.1;
      internal_power () {
        when : "!EN";
        rise_power (passive_2) {
          values ( \\
            "0.0059, 0.0057" \\
          );
        }
        fall_power (passive_2) {
          values ( \\
            "0.0106, 0.0104" \\
          );
        }
      }
    }
""" in text
    en = syntax.cell_group(syntax.read_liberty(path), "swd_slicecc_1", path).find("pin", "EN")[0]
    group = en.find("internal_power")[0]
    assert "when" not in group.attributes
    assert group.find("fall_power")[0].complex["values"] == ["0.0099, 0.0076"]


def test_model_without_passive_inputs_writes_no_template(tmp_path):
    model = slice_model()
    model.passive = {}
    text = syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model]).read_text()
    assert "passive_" not in text and text.count("internal_power") == 2


def test_passive_table_with_a_missing_point_is_not_written(tmp_path):
    model = slice_model()
    model.passive[("A", "!EN")]["fall"] = [10.6e-15]
    with pytest.raises(LibertyError, match="swd_slicecc_1 A passive fall_power"):
        syntax.write_library(tmp_path / "x.lib", spice.corner("tt"), [model])
    assert not (tmp_path / "x.lib").exists()
