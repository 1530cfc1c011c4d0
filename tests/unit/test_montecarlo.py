# Monte Carlo draws, interpolation and gate figures
import math

import numpy
import pytest

from epoch_sentry import montecarlo


def test_whitened_draws_have_exact_moments():
    draws = montecarlo.draws(1207, 200, 6)
    assert draws.shape == (200, 6)
    assert numpy.abs(draws.mean(axis=0)).max() < 1e-12
    covariance = numpy.cov(draws, rowvar=False, ddof=1)
    assert numpy.abs(covariance - numpy.eye(6)).max() < 1e-12


def test_same_seed_gives_the_same_draws_and_another_seed_does_not():
    assert numpy.array_equal(montecarlo.draws(1207, 200, 4), montecarlo.draws(1207, 200, 4))
    assert not numpy.allclose(montecarlo.draws(1207, 200, 4), montecarlo.draws(1208, 200, 4))


def test_generator_gives_the_stream_of_the_baseline():
    # the baseline's Monte Carlo and ring figures hold only while numpy draws this stream (numpy 2.4.6)
    first = numpy.random.default_rng(1207).standard_normal(3)
    assert numpy.allclose(first, [-0.23930865243622787, 1.1929430547525757, 0.7479611810944449], rtol=0,
                          atol=1e-15)


def test_too_few_samples_cannot_be_whitened():
    with pytest.raises(montecarlo.MonteCarloError, match="cannot be whitened"):
        montecarlo.whiten(numpy.ones((3, 4)))


def test_singular_draws_fail():
    column = numpy.arange(10.0)
    with pytest.raises(montecarlo.MonteCarloError, match="singular"):
        montecarlo.whiten(numpy.stack([column, 2 * column], axis=1))


def test_checked_points():
    assert montecarlo.checked_points([5, 10, 20, 40, 80], [0.36, 0.72, 1.44]) == [(20, 0.72), (60.0, 0.36)]


# sample statistics
def test_sample_statistics_by_hand():
    mean, deviation, skewness = montecarlo.sample_statistics("x", [1.0, 2.0, 3.0, 10.0], 4)
    assert mean == 4.0
    assert deviation == pytest.approx(math.sqrt((9 + 4 + 1 + 36) / 3), abs=1e-12)
    centred = [-3.0, -2.0, -1.0, 6.0]
    biased = math.sqrt(sum(value ** 2 for value in centred) / 4)
    assert skewness == pytest.approx(sum(value ** 3 for value in centred) / 4 / biased ** 3, abs=1e-12)


@pytest.mark.parametrize("values, message", [([1.0, 2.0], "2 samples, 3 expected"),
                                             ([1.0, 2.0, 3.0, 4.0], "4 samples, 3 expected"),
                                             ([1.0, float("nan"), 3.0], "not a finite number"),
                                             ([1.0, "2.0.1", 3.0], "not a finite number"),
                                             ([1.0, None, 3.0], "not a finite number"),
                                             ([2.0, 2.0, 2.0], "do not vary")])
def test_bad_samples_fail(values, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.sample_statistics("x", values, 3)


# gate figures
def entry(written, mc_sigma=10.0, written_mean=0.0, mc_shift=0.0, label="p", linear=None):
    return {"written": written, "linear": written if linear is None else linear, "written_mean": written_mean,
            "mc_sigma": mc_sigma, "mc_shift": mc_shift, "label": label}


def test_sigma_figure_just_inside_and_just_past_fifteen_percent():
    inside, *_ = montecarlo.class_figure([entry(11.499), entry(8.501)])
    past, *_ = montecarlo.class_figure([entry(11.501), entry(8.499)])
    assert inside < 0.15 < past


def test_mean_figure_just_inside_and_just_past_a_fifth_of_sigma():
    _, _, inside, *_ = montecarlo.class_figure([entry(10.0, written_mean=1.999), entry(10.0, mc_shift=1.999)])
    _, _, past, *_ = montecarlo.class_figure([entry(10.0, written_mean=2.001), entry(10.0, mc_shift=2.001)])
    assert inside < 0.2 < past


def test_figure_is_root_mean_square_by_hand():
    sigma, linear, mean, *_ = montecarlo.class_figure([entry(12.0, linear=9.0, written_mean=1.0),
                                                       entry(9.0, linear=10.0, mc_shift=0.5)])
    assert sigma == pytest.approx(math.sqrt((0.2 ** 2 + 0.1 ** 2) / 2), abs=1e-12)
    assert linear == pytest.approx(math.sqrt((0.1 ** 2 + 0.0) / 2), abs=1e-12)
    assert mean == pytest.approx(math.sqrt((0.1 ** 2 + 0.05 ** 2) / 2), abs=1e-12)


def test_worst_point_in_both_orders():
    small, large = entry(10.5, label="small"), entry(8.0, label="large")
    for order in ([small, large], [large, small]):
        *_, worst, error = montecarlo.class_figure(order)
        assert worst["label"] == "large" and error == pytest.approx(-0.2)


@pytest.mark.parametrize("bad", [entry(float("nan")), entry(10.0, mc_sigma=0.0), entry(None), entry("1.2.3")])
def test_garbled_entry_fails(bad):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.class_figure([entry(10.0), bad])


def test_no_points_fail():
    with pytest.raises(montecarlo.MonteCarloError, match="no checked points"):
        montecarlo.class_figure([])


# state of the unconditional arc at a checked point
class _Arc:
    def __init__(self, when, nominal):
        self.when = when
        self.moments = {"cell_rise": {"nominal": nominal}}


@pytest.mark.parametrize("order", [["s1", "s2"], ["s2", "s1"]])
def test_slowest_state_at_a_point_between_grid_points(order):
    slews, loads = [10.0, 20.0], [1.0, 2.0]
    # s1 is slower at the first corner, s2 at the others, and s2 wins halfway (2.75 ps against 2.5 ps)
    tables = {"s1": [[7.0, 1.0], [1.0, 1.0]], "s2": [[2.0, 3.0], [3.0, 3.0]]}
    measured = {label: _Arc(f"when_{label}", None) for label in order}
    conditional = {f"when_{label}": _Arc(f"when_{label}", tables[label]) for label in order}
    assert montecarlo.slowest_state(order, measured, conditional, "cell_rise", slews, loads, (15.0, 1.5)) == "s2"
    assert montecarlo.slowest_state(order, measured, conditional, "cell_rise", slews, loads, (10.0, 1.0)) == "s1"


# states whose samples the gate reads
def _aoi21_b(slowest):
    """Plan and model of AOI21xp5's pin B alone, whose state `slowest` has the slowest nominal tables
    everywhere; the other two states are equal."""
    from types import SimpleNamespace

    from epoch_sentry import cells, liberty

    arcs = cells.arcs_of(cells.Function("!((A1 A2) + B)"), pins=["B"])
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0]
    model_arcs = []
    for arc in arcs:
        value = 5.0 if arc.label == slowest else 3.0
        table = [[value + i + j for j in range(3)] for i in range(3)]
        moments = {name: {"nominal": table} for name in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")}
        model_arcs.append(liberty.TimingArc(arc.pin, arc.sense, arc.when if arc.conditional else "", "",
                                            moments=moments))
    library = SimpleNamespace(slews_ps=lambda corner: slews, loads_ff=lambda cell: loads)
    plan = SimpleNamespace(cell="AOI21xp5_ASAP7_75t_SL", corner=SimpleNamespace(name="ss_0p50"), arcs=arcs)
    model = SimpleNamespace(arcs=model_arcs)
    return library, plan, model


@pytest.mark.parametrize("slowest", ["B_A10_A21", "B_A11_A20"])
def test_needed_states_are_the_first_conditional_and_the_slowest(slowest):
    library, plan, model = _aoi21_b(slowest)
    picks = montecarlo.gate_picks(library, plan, model)
    # the unconditional arc and the first conditional arc, two points, four tables
    assert len(picks) == 2 * 2 * 4
    assert montecarlo.needed_states(picks) == {"B_A10_A20", slowest}
    assert {state for arc, _, _, state in picks if not arc.when} == {slowest}


def test_a_checked_arc_without_a_measured_state_fails():
    library, plan, model = _aoi21_b("B_A10_A21")
    plan.arcs = [arc for arc in plan.arcs if arc.label != "B_A10_A20"]
    with pytest.raises(montecarlo.MonteCarloError, match="no measured state"):
        montecarlo.gate_picks(library, plan, model)


# change of the unconditional arc's state
@pytest.mark.parametrize("first, second", [("s1", "s2"), ("s2", "s1")])
def test_choice_change_along_the_slews(first, second):
    chosen = [[first, first], [first, first], [second, first]]
    point, states = montecarlo.choice_change(chosen, [10.0, 20.0, 40.0], [1.0, 2.0])
    assert point == (30.0, 1.0)
    assert states == [first, second]


def test_choice_change_along_the_loads():
    chosen = [["s1", "s1", "s2"], ["s1", "s1", "s2"]]
    point, states = montecarlo.choice_change(chosen, [10.0, 20.0], [1.0, 2.0, 4.0])
    assert point == (10.0, 3.0)
    assert states == ["s1", "s2"]


def test_no_choice_change_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="same at every grid point"):
        montecarlo.choice_change([["s1", "s1"], ["s1", "s1"]], [10.0, 20.0], [1.0, 2.0])


def test_late_value_by_hand():
    # 40 ps nominal, 0.5 ps mean shift, 2 ps sigma: 40 + 0.5 + 6
    assert montecarlo.late_value(40.0, 0.5, 2.0) == pytest.approx(46.5)


@pytest.mark.parametrize("study, message", [
    ({"cell": "AOI21xp5_ASAP7_75t_SL", "corner": "ss_0p50", "pin": "B"}, "no table"),
    ({"cell": "AOI21xp5_ASAP7_75t_SL", "corner": "nokit_0p50", "pin": "B", "table": "cell_fall"}, "nokit_0p50"),
    ({"cell": "AOI21xp5_ASAP7_75t_SL", "corner": "ss_0p50", "pin": "B", "table": "cell_late"}, "cell_late"),
])
def test_bad_state_choice_study_fails(study, message):
    from epoch_sentry import config

    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.state_choice_study(config.Library(), study)
