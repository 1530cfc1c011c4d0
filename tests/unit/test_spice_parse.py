# Strict parsing of deck output
import pytest

from epoch_sentry import spice

FIELDS = ["d1", "s1"]


def output(*lines, cases=2):
    body = ["@ cal span = 1e-10", "@ cal short = 0", *lines, f"@ done cases = {cases}"]
    return "\n".join(["Circuit: test", *body]) + "\n"


def test_complete_output_parses():
    results, calibration = spice.parse_output(
        output("@ 0 d1 = 1.5E-11", "@ 0 s1 = 2e-11", "@ 1 d1 = -3e-12", "@ 1 s1 = 4e-11"), [0, 1], FIELDS)
    assert results[1]["d1"] == -3e-12
    assert calibration["span"] == 1e-10


def test_missing_measure_line_fails():
    with pytest.raises(spice.SpiceError, match="case 1: no 's1' value"):
        spice.parse_output(output("@ 0 d1 = 1e-11", "@ 0 s1 = 2e-11", "@ 1 d1 = 1e-11"), [0, 1], FIELDS)


def test_failed_measure_fails():
    text = output("@ 0 d1 = 1e-11", " meas tran s1 trig v(y) val=0.35 fall=1 failed!", "@ 0 s1 =")
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.parse_output(text, [0], FIELDS)


def test_garbled_number_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_output(output("@ 0 d1 = 1.2.3e-11", "@ 0 s1 = 2e-11", cases=1), [0], FIELDS)


def test_empty_value_fails():
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        spice.parse_output(output("@ 0 d1 =", "@ 0 s1 = 2e-11", cases=1), [0], FIELDS)


def test_duplicate_value_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse_output(output("@ 0 d1 = 1e-11", "@ 0 d1 = 1e-11", "@ 0 s1 = 2e-11", cases=1), [0], FIELDS)


def test_deck_that_stops_early_fails():
    text = "@ cal span = 1e-10\n@ 0 d1 = 1e-11\n@ 0 s1 = 2e-11\n"
    with pytest.raises(spice.SpiceError, match="did not reach its end"):
        spice.parse_output(text, [0], FIELDS)


def test_wrong_case_count_fails():
    with pytest.raises(spice.SpiceError, match="ran 2 cases, 1 expected"):
        spice.parse_output(output("@ 0 d1 = 1e-11", "@ 0 s1 = 2e-11"), [0], FIELDS)


def test_error_line_fails():
    text = output("Error: &d1: no such variable.", "@ 0 d1 = 1e-11", "@ 0 s1 = 2e-11", cases=1)
    with pytest.raises(spice.SpiceError, match="no such variable"):
        spice.parse_output(text, [0], FIELDS)


def test_value_for_an_unknown_case_fails():
    text = output("@ 0 d1 = 1e-11", "@ 0 s1 = 2e-11", "@ 7 d1 = 1e-11", cases=1)
    with pytest.raises(spice.SpiceError, match="unexpected values"):
        spice.parse_output(text, [0], FIELDS)


def test_non_finite_value_fails():
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_output(output("@ 0 d1 = nan", "@ 0 s1 = 2e-11", cases=1), [0], FIELDS)
