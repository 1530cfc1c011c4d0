# Output slew of the final transition in ngspice
import subprocess

import pytest

from epoch_sentry import decks, spice

DECK = """* final transition of a piecewise-linear output
vy y 0 pwl({points})
ry y 0 1meg
.control
set noaskquit
set numdgt=12
let vhalf = 0.5
let vlow = 0.1
let vhigh = 0.9
tran 0.1p 100p
{measure}
echo "@ case 0"
print s1
echo "@ end 0"
echo "@ done cases 1"
.endc
.end
"""

# a straight edge from 0.95 V at 30 ps to the far rail at 50 ps takes 16/0.95 ps from 10% to 90%
EDGE_PS = 20 * 0.8 / 0.95


def slew_ps(tmp_path, edge, corners):
    """10-90% slew of a 1 V output given as (ps, V) corners, measured by the decks' own macro."""
    measure = decks._ENV.from_string('{% from "slew.j2" import final_slew %}'
                                     f'{{{{ final_slew("s1", "x", "1", "y", "{edge}", "") }}}}').render()
    points = " ".join(f"{time}p {value}" for time, value in corners)
    (tmp_path / "deck.sp").write_text(DECK.format(points=points, measure=measure))
    result = subprocess.run([spice.ngspice_binary(), "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=spice.run_environment(tmp_path))
    print(result.stdout)
    results, _ = spice.parse_output(result.stdout + result.stderr, [0], ["s1"])
    return results[0]["s1"] * 1e12


def falling(dips, plateau=0.95):
    """1 V until 10 ps, one 4 ps dip to each level and back to the plateau, then a 20 ps edge from 30 ps."""
    corners, time = [(0, 1.0), (10, 1.0)], 10
    for depth in dips:
        corners += [(time + 2, depth), (time + 4, plateau)]
        time += 4
    return corners + [(30, plateau), (50, 0.0)]


def test_dip_that_returns_above_90_percent_does_not_start_the_edge(tmp_path):
    assert slew_ps(tmp_path, "fall", falling([0.85])) == pytest.approx(EDGE_PS, abs=1e-6)


def test_dip_that_stays_below_90_percent_starts_the_edge(tmp_path):
    # crosses 90% once, at 11 + 1/3 ps on the way down to 0.85 V, and ends at 10% on the last edge
    end = 30 + 20 * 0.78 / 0.88
    assert slew_ps(tmp_path, "fall", falling([0.85], plateau=0.88)) == pytest.approx(end - (10 + 2 / 1.5),
                                                                                     abs=1e-6)


@pytest.mark.parametrize("depth", [0.8999, 0.9001])
def test_dip_just_past_and_just_short_of_90_percent(tmp_path, depth):
    assert slew_ps(tmp_path, "fall", falling([depth])) == pytest.approx(EDGE_PS, abs=1e-6)


@pytest.mark.parametrize("dips", [[0.8, 0.85], [0.85, 0.8]])
def test_two_unequal_dips_in_both_orders(tmp_path, dips):
    assert slew_ps(tmp_path, "fall", falling(dips)) == pytest.approx(EDGE_PS, abs=1e-6)


def test_bump_above_10_percent_before_a_rising_edge(tmp_path):
    corners = [(time, 1.0 - value) for time, value in falling([0.85])]
    assert slew_ps(tmp_path, "rise", corners) == pytest.approx(EDGE_PS, abs=1e-6)


def test_clean_edge_gives_the_plain_10_to_90_percent_time(tmp_path):
    assert slew_ps(tmp_path, "fall", [(0, 1.0), (30, 1.0), (50, 0.0)]) == pytest.approx(16.0, abs=1e-6)


def test_edge_that_stops_short_of_10_percent_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        slew_ps(tmp_path, "fall", [(0, 1.0), (30, 1.0), (50, 0.3)])


def test_output_that_starts_below_90_percent_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        slew_ps(tmp_path, "fall", [(0, 0.85), (30, 0.85), (50, 0.0)])


def test_output_that_never_crosses_50_percent_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        slew_ps(tmp_path, "fall", [(0, 1.0), (30, 1.0), (50, 0.6)])


def test_edge_of_the_wrong_direction_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        slew_ps(tmp_path, "rise", [(0, 1.0), (30, 1.0), (50, 0.0)])
