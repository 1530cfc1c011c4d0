# Cubic output crossings
import math

import pytest

from epoch_sentry import crossing, nldm


def _samples(wave, start, step):
    times = [start + index * step for index in range(4)]
    return times, [wave(time) for time in times]


def test_cubic_crossing_of_a_cubic_is_exact():
    def wave(time):
        return 0.1 + 2.0 * time - 0.5 * time ** 2 + 0.3 * time ** 3

    times, values = _samples(wave, 0.0, 0.25)
    level = wave(0.4)
    assert crossing.cubic_time(times, values, level) == pytest.approx(0.4, abs=1e-12)
    # the line through the middle samples misses a bent edge
    assert abs(crossing.linear_time(times, values, level) - 0.4) > 1e-4


@pytest.mark.parametrize("step", [2e-12, 5e-13])
def test_falling_edge_by_hand(step):
    # a 0.5 V edge of 20 ps time constant, as an RC output falls
    tau, vdd = 20e-12, 0.5
    exact = tau * math.log(2.0)

    def wave(time):
        return vdd * math.exp(-time / tau)

    times, values = _samples(wave, exact - 1.3 * step, step)
    cubic = crossing.cubic_time(times, values, 0.5 * vdd)
    linear = crossing.linear_time(times, values, 0.5 * vdd)
    print(f"step {step * 1e12:g} ps: exact {exact * 1e12:.6f} ps, cubic {cubic * 1e12:.6f} ps, "
          f"linear {linear * 1e12:.6f} ps")
    assert abs(cubic - exact) < 0.01 * abs(linear - exact)
    assert abs(cubic - exact) < 1e-16


def test_crossing_in_the_first_interval_is_found():
    # meas kept the crossing time to seven digits, and the stencil starts one sample late
    times = [1.0, 2.0, 3.0, 4.0]
    values = [0.04, 0.0500001, 0.058, 0.066]
    found = crossing.cubic_time(times, values, 0.05)
    assert 1.0 < found < 2.0
    assert crossing.linear_time(times, values, 0.05) == pytest.approx(1.0 + 0.01 / 0.0100001)


def test_crossing_on_a_sample():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.1, 0.25, 0.4]
    assert crossing.cubic_time(times, values, 0.25) == 2.0


@pytest.mark.parametrize("values", [[0.3, 0.32, 0.34, 0.36], [0.1, 0.2, 0.3]])
def test_samples_that_do_not_cross_fail(values):
    times = [0.0, 1.0, 2.0, 3.0][:len(values)]
    with pytest.raises(crossing.CrossingError):
        crossing.cubic_time(times, values, 0.25)


def test_times_that_do_not_rise_fail():
    with pytest.raises(crossing.CrossingError, match="do not rise"):
        crossing.cubic_time([0.0, 2.0, 1.0, 3.0], [0.0, 0.2, 0.3, 0.4], 0.25)


def _row(sense):
    """A run whose printed samples lie on straight edges through each crossing level."""
    row = {"d1": 50e-12, "d2": 60e-12, "s1": 30e-12, "s2": 40e-12}
    vdd = 0.5
    for name in crossing.CROSSINGS:
        level = crossing.LEVELS[name[0]] * vdd
        falling = (sense == "negative_unate") == name.endswith("1")
        slope = -1e10 if falling else 1e10
        times = [100e-12 + index * 1e-12 for index in range(4)]
        values = [level + slope * (time - 101.5e-12) for time in times]
        row[f"x{name}"] = 101.5e-12
        row.update({f"x{name}_t{index}": time for index, time in enumerate(times)})
        row.update({f"x{name}_v{index}": value for index, value in enumerate(values)})
    return row


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_straight_samples_leave_meas_values(sense):
    assert crossing.refine(_row(sense), sense, 0.5) == pytest.approx(
        {"d1": 50e-12, "d2": 60e-12, "s1": 30e-12, "s2": 40e-12}, abs=1e-20)


@pytest.mark.parametrize("sense, first_end, second_end",
                         [("negative_unate", "l1", "h2"), ("positive_unate", "h1", "l2")])
def test_corrections_move_the_ends_of_each_slew(sense, first_end, second_end):
    # bend the last sample of the end crossing of each slew, so only the cubic moves
    row = _row(sense)
    for name in (first_end, second_end):
        row[f"x{name}_v3"] += 0.001 if row[f"x{name}_v3"] > row[f"x{name}_v0"] else -0.001
    plain = crossing.refine(_row(sense), sense, 0.5)
    moved = crossing.refine(row, sense, 0.5)
    assert moved["d1"] == plain["d1"] and moved["d2"] == plain["d2"]
    first = crossing.correction(row, first_end, 0.5)
    second = crossing.correction(row, second_end, 0.5)
    assert first != 0 and second != 0
    assert moved["s1"] == pytest.approx(plain["s1"] + first, abs=1e-22)
    assert moved["s2"] == pytest.approx(plain["s2"] + second, abs=1e-22)


def test_missing_sample_fails_with_the_run():
    row = _row("negative_unate")
    del row["xh2_v1"]
    with pytest.raises(crossing.CrossingError, match="xh2_v1"):
        crossing.refine(row, "negative_unate", 0.5)
    row.update({"v_end1": 0.0, "v_end2": 0.5, "settle": 1e-10})
    stored = {"key": "case", "cases": [{"slew_ps": 5, "load_ff": 0.36, "shifts": {}}], "results": [row]}
    with pytest.raises(nldm.MeasurementError, match="case: no sample"):
        nldm.figures("case", stored, "negative_unate", 0.5, 0.02)


def test_rows_without_samples_keep_meas_values():
    row = {"d1": 1e-12, "d2": 2e-12, "s1": 3e-12, "s2": 4e-12, "v_end1": 0.0}
    assert nldm.edge_times("key", {"slew_ps": 5, "load_ff": 1}, row, "negative_unate", 0.5) == {
        "d1": 1e-12, "d2": 2e-12, "s1": 3e-12, "s2": 4e-12}


def test_samples_of_another_crossing_fail():
    # a failed index in the deck would leave the samples of an earlier crossing
    row = _row("negative_unate")
    row["xl2"] = 150e-12
    with pytest.raises(crossing.CrossingError, match="outside its samples"):
        crossing.refine(row, "negative_unate", 0.5)


def test_crossing_time_rounded_to_seven_digits_passes_and_beyond_fails():
    row = _row("negative_unate")
    row["xl2"] = 102e-12 * (1 + 0.9e-6)
    crossing.refine(row, "negative_unate", 0.5)
    row["xl2"] = 102e-12 * (1 + 1.1e-6)
    with pytest.raises(crossing.CrossingError, match="outside its samples"):
        crossing.refine(row, "negative_unate", 0.5)
