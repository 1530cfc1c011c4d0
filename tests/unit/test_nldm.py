# Table interpolation and regridding
import pytest

from epoch_sentry import nldm

# interpolation on a table whose corners all differ: value = 3 + 2 s + 5 l + 0.5 s l
SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [0.36, 0.72, 1.44]
TABLE = [[3 + 2 * s + 5 * l + 0.5 * s * l for l in LOADS] for s in SLEWS]


def exact(slew, load):
    return 3 + 2 * slew + 5 * load + 0.5 * slew * load


@pytest.mark.parametrize("slew, load", [(7.5, 0.5), (30.0, 1.0), (39.0, 1.4), (5.0, 0.36), (40.0, 1.44),
                                        (12.0, 0.72), (20.0, 1.1)])
def test_interpolation_off_the_grid_and_in_the_last_interval(slew, load):
    assert nldm.interpolate(TABLE, SLEWS, LOADS, slew, load) == pytest.approx(exact(slew, load), abs=1e-9)


def test_interpolation_is_not_a_nearest_point():
    # each corner of the last cell differs, so a value that took one corner would be off
    corners = {TABLE[2][1], TABLE[2][2], TABLE[3][1], TABLE[3][2]}
    assert len(corners) == 4
    assert nldm.interpolate(TABLE, SLEWS, LOADS, 30.0, 1.08) not in corners


@pytest.mark.parametrize("slew, load", [(4.0, 0.5), (41.0, 0.5), (10.0, 0.3), (10.0, 1.5)])
def test_interpolation_outside_the_grid_fails(slew, load):
    with pytest.raises(nldm.GridError, match="outside"):
        nldm.interpolate(TABLE, SLEWS, LOADS, slew, load)


def test_regrid_from_a_thinned_grid():
    # every value of a bilinear surface comes back from the corners of a thinned grid
    slews, loads = [5.0, 20.0, 40.0], [0.36, 1.44]
    thinned = [[exact(slew, load) for load in loads] for slew in slews]
    full = nldm.regrid(thinned, slews, loads, SLEWS, LOADS)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert full[i][j] == pytest.approx(exact(slew, load), abs=1e-9)


def test_regrid_keeps_the_thinned_points_and_interpolates_between():
    slews, loads = [5.0, 20.0, 40.0], [0.36, 1.44]
    thinned = [[1.0, 2.0], [3.0, 5.0], [11.0, 7.0]]
    full = nldm.regrid(thinned, slews, loads, SLEWS, LOADS)
    assert full[0][0] == 1.0 and full[2][2] == 5.0 and full[3][0] == 11.0 and full[3][2] == 7.0
    # 30 ps, 0.72 fF: a third of the load interval, half of the last slew interval
    y = (0.72 - 0.36) / (1.44 - 0.36)
    expected = 0.5 * ((1 - y) * 3.0 + y * 5.0) + 0.5 * ((1 - y) * 11.0 + y * 7.0)
    assert nldm.regrid(thinned, slews, loads, [30.0], [0.72])[0][0] == pytest.approx(expected, abs=1e-12)


def test_regrid_outside_its_grid_fails():
    with pytest.raises(nldm.GridError, match="outside"):
        nldm.regrid([[1.0, 2.0], [3.0, 4.0]], [5.0, 20.0], [0.36, 1.44], [5.0, 40.0], [0.36])
