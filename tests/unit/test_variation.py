# Sigma from device shifts
import math

import pytest

from epoch_sentry import config, kit, variation


def test_device_sigma_scales_with_fin_count():
    library = config.Library()
    netlist = kit.read_cell("NAND2xp5_ASAP7_75t_L")
    sigmas = {device.name: variation.device_sigma(library, netlist, device) for device in netlist.devices}
    assert sigmas["M0"] == pytest.approx(0.028 / math.sqrt(3))
    assert sigmas["M2"] == pytest.approx(0.020 / math.sqrt(2))


def test_shift_cases_alternate_raised_then_lowered():
    settings = {(5, 1.0): {"settle_s": 1e-10, "window": {}}, (10, 1.0): {"settle_s": 2e-10, "window": {}}}
    cases = variation.shift_cases([5, 10], [1.0], "dvt_M0", 0.01, settings)
    assert [case["shifts"]["dvt_M0"] for case in cases] == [-0.01, 0.01, -0.01, 0.01]
    assert [case["slew_ps"] for case in cases] == [5, 5, 10, 10]
    assert [case["settle_s"] for case in cases] == [1e-10, 1e-10, 2e-10, 2e-10]


def test_root_sum_square_by_hand():
    first = {name: [[3.0, 1.0]] for name in variation.LVF_TABLES}
    second = {name: [[-4.0, 0.0]] for name in variation.LVF_TABLES}
    sigma = variation.sigma_tables({"M0": first, "M1": second})
    assert sigma["ocv_sigma_cell_fall"] == [[5.0, 1.0]]


def test_no_devices_fails():
    with pytest.raises(ValueError):
        variation.root_sum_square([])


def test_unknown_flavour_sigma_fails():
    with pytest.raises(config.ConfigError):
        config.Library().sigma_vt("XL", "n", 1)


def test_corner_without_slew_index_fails():
    with pytest.raises(config.ConfigError, match="no slew index for corner nowhere"):
        config.Library().slews_ps(config.Corner("nowhere", "tt", 0.7, 25, "x"))
