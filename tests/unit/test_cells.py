# Functions, side states and arcs
import tomllib
from pathlib import Path

import pytest

from epoch_sentry import bench, cells

CASES = tomllib.loads((Path(__file__).parents[1] / "cases" / "side_states.toml").read_text())


@pytest.mark.parametrize("kind", sorted(CASES))
def test_side_states_match_the_written_table(kind):
    function = cells.Function(CASES[kind]["function"])
    found = [[pin, sense, side] for pin in function.pins for side, sense in cells.side_states(function, pin)]
    expected = [[pin, sense, dict(side)] for pin, sense, side in CASES[kind]["states"]]
    key = lambda entry: (entry[0], entry[1], sorted(entry[2].items()))
    assert sorted(found, key=key) == sorted(expected, key=key)


def test_operator_forms_agree():
    values = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    for text in ("!(A B)", "!(A*B)", "!(A & B)", "(A B)'", "!A + !B", "A' | B'"):
        function = cells.Function(text)
        assert [function(value) for value in values] == [1, 1, 1, 0], text


def test_xor_binds_tighter_than_and():
    function = cells.Function("A B ^ C")
    assert function({"A": 1, "B": 1, "C": 1}) == 0
    assert function({"A": 1, "B": 0, "C": 1}) == 1


@pytest.mark.parametrize("text", ["", "!(A B", "A + ", "A $ B", "A )"])
def test_garbled_function_fails(text):
    with pytest.raises(cells.FunctionError):
        cells.Function(text)


def test_pin_that_never_controls_fails():
    with pytest.raises(cells.FunctionError, match="never controls"):
        cells.arcs_of(cells.Function("A + !A + B"), pins=["A"])


def test_nand_has_one_unconditional_arc_per_pin():
    arcs = cells.arcs_of(cells.Function("!(A B)"))
    assert [(arc.pin, arc.conditional, arc.when) for arc in arcs] == [("A", False, "B"), ("B", False, "A")]


def test_aoi21_b_arcs_and_strings():
    arcs = [arc for arc in cells.arcs_of(cells.Function("!((A1 A2) + B)")) if arc.pin == "B"]
    conditional = [arc for arc in arcs if arc.conditional]
    assert [arc.when for arc in conditional] == ["!A1 * !A2", "!A1 * A2", "A1 * !A2"]
    assert [arc.sdf_cond for arc in conditional] == ["~A1 & ~A2", "~A1 & A2", "A1 & ~A2"]
    slowest_arc = [arc for arc in arcs if not arc.conditional]
    assert len(slowest_arc) == 1 and len(slowest_arc[0].states) == 3
    assert slowest_arc[0].label == "B_slowest"


def test_xnor2_arcs_are_conditional_both_senses():
    arcs = [arc for arc in cells.arcs_of(cells.Function("!(A ^ B)")) if arc.pin == "A"]
    assert [(arc.sense, arc.when, arc.sdf_cond, arc.conditional) for arc in arcs] == [
        ("negative_unate", "!B", "~B", True), ("positive_unate", "B", "B", True)]


def test_slowest_state_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    assert cells.choose_states({"s1": first, "s2": second}) == [["s2", "s1"], ["s2", "s1"]]
    assert cells.choose_states({"s2": second, "s1": first}) == [["s2", "s1"], ["s2", "s1"]]


def test_slowest_nominal_state_is_chosen_whatever_its_sigma():
    # state P is 0.2 ps slower nominally, state Q has more sigma and would be later at three sigma;
    # the unconditional arc takes P, as its delay must be that of the slowest state
    nominal = {"P": [[80.0, 50.0]], "Q": [[79.8, 50.5]]}
    sigma = {"P": [[4.0, 3.0]], "Q": [[4.64, 2.0]]}
    for order in (["P", "Q"], ["Q", "P"]):
        chosen = cells.choose_states({state: nominal[state] for state in order})
        assert chosen == [["P", "Q"]]
        assert bench.pick(chosen, {state: nominal[state] for state in order}) == [[80.0, 50.5]]
        assert bench.pick(chosen, {state: sigma[state] for state in order}) == [[4.0, 2.0]]


def test_choice_among_nothing_fails():
    with pytest.raises(ValueError):
        cells.choose_states({})
