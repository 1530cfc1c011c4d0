# Strict parsing of deck output
import pytest

from epoch_sentry import spice

FIELDS = ["d1", "s1"]
CALIBRATION = ["span", "short"]


def block(case, *lines):
    return [f"@ case {case}", *lines, f"@ end {case}"]


def output(*lines, cases=2, calibration=True):
    head = block("cal", "span = 1e-10", "short = 0") if calibration else []
    body = ["Circuit: test", *head, *lines, f"@ done cases {cases}"]
    return "\n".join(body) + "\n"


def parse(text, cases=(0, 1), calibration=CALIBRATION):
    return spice.parse_output(text, list(cases), FIELDS, calibration)


def test_complete_output_parses():
    text = output(*block(0, "tran1.d1 = 1.5E-11", "s1 = 2e-11"), *block(1, "d1 = -3e-12", "const.s1 = 4e-11"))
    results, calibration = parse(text)
    assert results[1]["d1"] == -3e-12
    assert results[0]["d1"] == 1.5e-11
    assert calibration["span"] == 1e-10


def test_parsed_value_keeps_twelve_significant_digits():
    text = output(*block(0, "d1 = 3.333333333333e-11", "s1 = -2.12345678901e-11"), cases=1)
    results, _ = parse(text, cases=(0,))
    assert results[0]["d1"] == 3.333333333333e-11
    assert f"{results[0]['d1']:.12e}" == "3.333333333333e-11"
    assert results[0]["s1"] == -2.12345678901e-11


def test_deck_without_calibration_parses():
    results, calibration = parse(output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), cases=1, calibration=False),
                                 cases=(0,), calibration=None)
    assert calibration is None and results[0]["s1"] == 2e-11


def test_missing_calibration_fails():
    with pytest.raises(spice.SpiceError, match="case cal: no values"):
        parse(output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), cases=1, calibration=False), cases=(0,))


def test_missing_measure_line_fails():
    text = output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), *block(1, "d1 = 1e-11"))
    with pytest.raises(spice.SpiceError, match="case 1: no 's1' value"):
        parse(text)


def test_failed_measure_fails():
    text = output(" meas tran s1 trig v(y) val=0.35 fall=1 failed!", *block(0, "d1 = 1e-11", "s1 = 2e-11"), cases=1)
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        parse(text, cases=(0,))


def test_garbled_number_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        parse(output(*block(0, "d1 = 1.2.3e-11", "s1 = 2e-11"), cases=1), cases=(0,))


def test_empty_value_fails():
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        parse(output(*block(0, "d1 =", "s1 = 2e-11"), cases=1), cases=(0,))


def test_stray_line_inside_a_block_fails():
    with pytest.raises(spice.SpiceError, match="cannot parse 'Reset re-loads circuit'"):
        parse(output(*block(0, "d1 = 1e-11", "Reset re-loads circuit", "s1 = 2e-11"), cases=1), cases=(0,))


def test_duplicate_value_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        parse(output(*block(0, "d1 = 1e-11", "d1 = 1e-11", "s1 = 2e-11"), cases=1), cases=(0,))


def test_duplicate_case_fails():
    text = output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), *block(0, "d1 = 1e-11", "s1 = 2e-11"), cases=1)
    with pytest.raises(spice.SpiceError, match="case 0 printed twice"):
        parse(text, cases=(0,))


def test_block_without_end_fails():
    text = "\n".join(["@ case 0", "d1 = 1e-11", "s1 = 2e-11", "@ done cases 1"])
    with pytest.raises(spice.SpiceError, match="inside the block of case 0|cannot parse"):
        parse(text, cases=(0,), calibration=None)


def test_deck_that_stops_early_fails():
    text = "\n".join(block("cal", "span = 1e-10", "short = 0") + block(0, "d1 = 1e-11", "s1 = 2e-11"))
    with pytest.raises(spice.SpiceError, match="did not reach its end"):
        parse(text, cases=(0,))


def test_wrong_case_count_fails():
    text = output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), *block(1, "d1 = 1e-11", "s1 = 2e-11"))
    with pytest.raises(spice.SpiceError, match="ran 2 cases, 1 expected"):
        parse(text, cases=(0,))


def test_error_line_fails():
    text = output("Error: &d1: no such variable.", *block(0, "d1 = 1e-11", "s1 = 2e-11"), cases=1)
    with pytest.raises(spice.SpiceError, match="no such variable"):
        parse(text, cases=(0,))


def test_value_for_an_unknown_case_fails():
    text = output(*block(0, "d1 = 1e-11", "s1 = 2e-11"), *block(7, "d1 = 1e-11", "s1 = 2e-11"), cases=1)
    with pytest.raises(spice.SpiceError, match="unexpected cases"):
        parse(text, cases=(0,))


def test_unexpected_field_fails():
    text = output(*block(0, "d1 = 1e-11", "s1 = 2e-11", "q1 = 1e-15"), cases=1)
    with pytest.raises(spice.SpiceError, match="unexpected values"):
        parse(text, cases=(0,))


def test_non_finite_value_fails():
    with pytest.raises(spice.SpiceError, match="not finite"):
        parse(output(*block(0, "d1 = nan", "s1 = 2e-11"), cases=1), cases=(0,))
