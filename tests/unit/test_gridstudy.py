# Sensitivity grid study
import math

import pytest

from epoch_sentry import gridstudy, variation

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0]
LOADS = [1.0, 2.0, 4.0]


def surface(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


def terms_of(slope, curve=lambda slew, load: 0.0):
    return {name: (surface(slope), surface(curve)) for name in variation.TIMING}


def bumped(size, at=(10.0, 1.0)):
    return lambda slew, load: size if (slew, load) == at else 0.0


def test_thinned_axes_keep_the_last_value():
    assert gridstudy.thinned(SLEWS, 2) == [5.0, 20.0, 80.0]
    assert gridstudy.thinned([5, 10, 20, 40], 2) == [5, 20, 40]
    assert gridstudy.thinned(LOADS, 1) == LOADS


def test_bilinear_terms_interpolate_exactly():
    terms = {"big": terms_of(lambda s, l: 10 + 0.1 * s + 2 * l + 0.01 * s * l, lambda s, l: 0.2 + 0.001 * s),
             "small": terms_of(lambda s, l: -1 + 0.05 * s * l)}
    rows = gridstudy.compare_terms(terms, SLEWS, LOADS, 2, 0.05)
    assert len(rows) == 4
    for row in rows:
        assert row["share"] == pytest.approx(0.0, abs=1e-12)
        assert row["sigma_change"] == pytest.approx(0.0, abs=1e-12)
        assert row["passed"]


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False)])
def test_bump_at_a_dropped_point_against_the_bound(share, passed):
    # device "big" alone sets sigma to 10 ps except where "small" adds its bump b: share = b / sqrt(100 + b^2)
    size = 10 * share / math.sqrt(1 - share ** 2)
    terms = {"big": terms_of(lambda s, l: 10.0), "small": terms_of(bumped(size))}
    rows = gridstudy.compare_terms(terms, SLEWS, LOADS, 2, 0.05)
    for row in rows:
        assert row["share"] == pytest.approx(share, rel=1e-9)
        assert (row["device"], row["term"], row["slew_ps"], row["load_ff"]) == ("small", "slope", 10.0, 1.0)
        assert row["passed"] is passed
        # sigma at the bump: sqrt(100 + b^2) in full, 10 when the bump is interpolated away
        assert row["sigma_change"] == pytest.approx(1 - 10 / math.sqrt(100 + size ** 2), rel=1e-9)


def test_curvature_counts_as_well_as_slope():
    terms = {"big": terms_of(lambda s, l: 10.0), "small": terms_of(lambda s, l: 0.0, bumped(1.0, (40.0, 2.0)))}
    row = gridstudy.compare_terms(terms, SLEWS, LOADS, 2, 0.05)[0]
    assert (row["device"], row["term"], row["slew_ps"], row["load_ff"]) == ("small", "curvature", 40.0, 2.0)
    assert row["share"] == pytest.approx(1.0 / math.sqrt(100 + 2 * 1.0), rel=1e-9)
    assert not row["passed"]


@pytest.mark.parametrize("order", [["first", "second"], ["second", "first"]])
def test_worst_device_in_both_orders(order):
    made = {"first": terms_of(bumped(0.3)), "second": terms_of(bumped(0.8, (20.0, 2.0)))}
    terms = {"big": terms_of(lambda s, l: 10.0), **{name: made[name] for name in order}}
    row = gridstudy.compare_terms(terms, SLEWS, LOADS, 2, 0.05)[0]
    assert row["device"] == "second" and (row["slew_ps"], row["load_ff"]) == (20.0, 2.0)


def test_garbled_term_fails():
    terms = {"big": terms_of(lambda s, l: 10.0), "bad": terms_of(lambda s, l: math.nan if s == 40.0 else 0.0)}
    with pytest.raises((gridstudy.GridStudyError, variation.VariationError)):
        gridstudy.compare_terms(terms, SLEWS, LOADS, 2, 0.05)


def test_no_terms_fails():
    with pytest.raises(gridstudy.GridStudyError, match="no device terms"):
        gridstudy.compare_terms({}, SLEWS, LOADS, 2, 0.05)


def test_summary_of_nothing_fails():
    with pytest.raises(gridstudy.GridStudyError, match="no rows"):
        gridstudy.print_study([], {"step": 2, "bound": 0.05}, None)
