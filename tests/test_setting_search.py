import math
from pathlib import Path

import numpy as np
import pytest

from jorvel import model
from jorvel.model import LockPointError

CASES = Path(__file__).parent / "cases"

# STRAIGHT TUNING CURVES
# Band b runs at 300 + 20 b MHz at 0.85 V with a slope of -800 MHz/V, so band 15 runs at 600 MHz there.
CENTRE = 0.85
KVCO = -800e6
VCTL = (0.5, 0.6, 0.725, 0.85, 0.975, 1.1, 1.2)


def straight(band, vctl):
    return 300e6 + 20e6 * band + KVCO * (vctl - CENTRE)


def straight_fit(vref=1.2):
    rows = [[straight(band, v) for v in VCTL] for band in range(model.BANDS)]
    currents = [10e-6] * model.TRIM_CODES
    return model.fit_from_dict({
        "corner": "tt", "vdd_v": 1.8, "temp_c": 27, "reference_hz": 50e6, "vctl_v": list(VCTL),
        "frequency_hz": rows, "pump_up_a": currents, "pump_dn_a": currents, "filter_r_ohm": 50e3,
        "filter_c1_f": 11.6e-12, "filter_c2_f": 0.58e-12, "vref_v": vref, "detector_delay_s": 0.85e-9,
        "reset_delay_s": 0.45e-9, "vreg_recovery_s": 1e-7, "supply_sensitivity_per_v": None})


@pytest.fixture
def fit():
    return straight_fit()


def test_curves_and_window_as_built(fit):
    assert fit.frequency(15, CENTRE) == pytest.approx(600e6)
    assert fit.slope(15, CENTRE) == pytest.approx(KVCO)
    assert fit.taps["lo"] == pytest.approx(0.6)
    assert fit.taps["mid"] == pytest.approx(0.85)
    assert fit.taps["hi"] == pytest.approx(1.1)


# RUN ON THE FIT
def test_run_on_the_fit_gives_the_fits_own_vctl(fit):
    # 560 MHz at 0.9 V is the fit itself, and 605 MHz lies 5 MHz above 600 MHz at 0.85 V.
    band, vctl = model.setting_for_frequency(fit, 15, 0.9, 560e6, 605e6)
    assert band == 15
    assert vctl == pytest.approx(0.84375, abs=1e-6)
    assert vctl == pytest.approx(fit.control_for(15, 605e6), abs=1e-6)


def test_run_at_the_target_stays_put(fit):
    assert model.setting_for_frequency(fit, 15, 0.8, 640e6, 640e6) == (15, pytest.approx(0.8, abs=1e-6))


# SCALED BY THE RUN
def test_slow_run_lowers_vctl_by_the_scaled_amount(fit):
    assert fit.slope(15, CENTRE) < 0
    band, vctl = model.setting_for_frequency(fit, 15, CENTRE, 0.9 * 600e6, 600e6)
    expected = CENTRE + (600e6 / 0.9 - 600e6) / KVCO  # 0.76667 V
    assert band == 15
    assert vctl < CENTRE
    assert vctl == pytest.approx(expected, abs=1e-3)


def test_fast_run_raises_vctl_by_the_scaled_amount(fit):
    band, vctl = model.setting_for_frequency(fit, 15, CENTRE, 1.1 * 600e6, 600e6)
    expected = CENTRE + (600e6 / 1.1 - 600e6) / KVCO  # 0.91818 V
    assert band == 15
    assert vctl > CENTRE
    assert vctl == pytest.approx(expected, abs=1e-3)


# BAND CHANGE
def test_band_is_kept_inside_the_window(fit):
    # Band 6 reaches 600 MHz at 0.625 V, inside the taps, although band 15 sits at mid.
    band, vctl = model.setting_for_frequency(fit, 6, CENTRE, straight(6, CENTRE), 600e6)
    assert band == 6
    assert vctl == pytest.approx(0.625, abs=1e-6)


@pytest.mark.parametrize("start, beyond", [(4, 0.575), (26, 1.125)])
def test_band_leaving_the_window_is_changed(fit, start, beyond):
    # The start band still reaches 600 MHz on the fit, but only outside the taps.
    assert fit.control_for(start, 600e6) == pytest.approx(beyond, abs=1e-6)
    band, vctl = model.setting_for_frequency(fit, start, CENTRE, straight(start, CENTRE), 600e6)
    assert band == 15
    assert vctl == pytest.approx(CENTRE, abs=1e-6)
    assert fit.taps["lo"] <= vctl <= fit.taps["hi"]


def test_window_follows_the_fits_taps():
    # At vref 1.3 the taps are 0.65, 0.921 and 1.192 V. Band 6 at 0.625 V now lies below lo, and band 18
    # at 0.925 V lies nearest mid.
    fit = straight_fit(vref=1.3)
    band, vctl = model.setting_for_frequency(fit, 6, CENTRE, straight(6, CENTRE), 600e6)
    assert band == 18
    assert vctl == pytest.approx(0.925, abs=1e-6)


def test_band_nearest_mid_is_taken_from_either_side(fit):
    # The fit runs 10 % fast of the ring, so 600 MHz becomes 666.7 MHz on the fit, nearest mid in band 18.
    for start in (2, 29):
        measured = 0.9 * straight(start, CENTRE)
        band, vctl = model.setting_for_frequency(fit, start, CENTRE, measured, 600e6)
        assert band == 18
        assert vctl == pytest.approx(CENTRE + (600e6 / 0.9 - straight(18, CENTRE)) / KVCO, abs=1e-6)


# OUT OF REACH
@pytest.mark.parametrize("target", [1.5e9, 10e6])
def test_target_no_band_reaches_fails(fit, target):
    with pytest.raises(LockPointError):
        model.setting_for_frequency(fit, 15, CENTRE, 600e6, target)


def test_target_out_of_reach_after_scaling_fails(fit):
    # 900 MHz is in reach on the fit, but a ring at half the fit needs 1.8 GHz of it.
    assert fit.control_for(31, 900e6)
    with pytest.raises(LockPointError):
        model.setting_for_frequency(fit, 15, CENTRE, 300e6, 900e6)


# BAD INPUTS
@pytest.mark.parametrize("measured", [0.0, -600e6, math.nan, math.inf, None, "600e6", True])
def test_bad_measurement_fails(fit, measured):
    with pytest.raises(ValueError):
        model.setting_for_frequency(fit, 15, CENTRE, measured, 600e6)


@pytest.mark.parametrize("target", [0.0, -600e6, math.nan, None])
def test_bad_target_fails(fit, target):
    with pytest.raises(ValueError):
        model.setting_for_frequency(fit, 15, CENTRE, 600e6, target)


@pytest.mark.parametrize("band", [-1, 32, 1.5, None, True])
def test_bad_band_fails(fit, band):
    with pytest.raises(ValueError):
        model.setting_for_frequency(fit, band, CENTRE, 600e6, 600e6)


@pytest.mark.parametrize("vctl", [0.3, 1.4])
def test_vctl_outside_the_fit_fails(fit, vctl):
    with pytest.raises(LockPointError):
        model.setting_for_frequency(fit, 15, vctl, 600e6, 600e6)


# COMMITTED FITS
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_fit_returns_its_own_lock_point(corner):
    fit = model.read_fit(CASES / f"fit_blocks_{corner}.json")
    band = model.calibrate(fit, 12).band
    vctl = fit.control_for(band, 600e6)
    assert fit.slope(band, vctl) < 0
    found, again = model.setting_for_frequency(fit, np.int64(band), vctl, np.float64(600e6), 600e6)
    assert found == band
    assert again == pytest.approx(vctl, abs=1e-5)
