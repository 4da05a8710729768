import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from jorvel import loop as pll
from jorvel import model
from jorvel.measure import MeasurementError
from jorvel.model import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

VREF = 1.2
IUNIT = VREF / model.UNIT_RESISTANCE


def fit_data(mids, kvco=-150e6, currents=None, vctl=(0.55, 0.6, 0.725, 0.85, 0.975, 1.1, 1.15)):
    """A fit with straight tuning curves: band b runs at mids[b] at the mid tap, with slope kvco."""
    vctl = np.array(vctl)
    kvco = np.broadcast_to(kvco, (32,))
    rows = [[mid + slope * (v - model.TAP_MID * VREF) for v in vctl] for mid, slope in zip(mids, kvco)]
    currents = IUNIT * (8 + np.arange(32)) if currents is None else np.broadcast_to(currents, (32,))
    return {"corner": "tt", "vdd_v": 1.8, "temp_c": 27, "reference_hz": 50e6, "vctl_v": vctl.tolist(),
            "frequency_hz": rows, "pump_up_a": list(currents), "pump_dn_a": list(currents),
            "filter_r_ohm": 50e3, "filter_c1_f": 11.6e-12, "filter_c2_f": 0.58e-12, "vref_v": VREF,
            "detector_delay_s": 0.85e-9, "reset_delay_s": 0.45e-9, "vreg_recovery_s": 1e-7,
            "supply_sensitivity_per_v": None}


def geometric_mids(lowest=300e6, step=1.033):
    return [lowest * step**band for band in range(32)]


@pytest.fixture
def geometric():
    return model.fit_from_dict(fit_data(geometric_mids()))


# TRIM GAIN
def test_trim_gain_from_the_nominal_design():
    omega = 2 * math.pi * 1.2e6
    impedance = abs(pll.filter_impedance(1j * omega, 50e3, 11.6e-12, 0.58e-12))
    assert model.TRIM_GAIN == pytest.approx(omega * 192 * (10 / 24) * 2e6 / (4 * 50e6 * impedance))
    assert model.TRIM_GAIN == pytest.approx(126.1, abs=0.1)
    assert model.TRIM_GAIN_X16 == 2018


def test_calibrated_loop_crosses_over_at_1p2_mhz(geometric):
    # Straight curves and currents of exactly vref/R_unit x (8 + trim): only the trim step and the counts err.
    for n in (8, 10, 12):
        point = model.lock_point(geometric, n)
        assert pll.crossover_frequency(point.loop) == pytest.approx(1.2e6, rel=0.06)


def test_rtl_takes_the_same_trim_gain():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL to compare with"
    found = [int(match) for path in sources
             for match in re.findall(r"parameter\s+(?:int\s+)?(?:unsigned\s+)?TRIM_GAIN_X16\s*=\s*(\d+)", path.read_text())]
    assert found, "no TRIM_GAIN_X16 parameter in rtl/"
    assert set(found) == {model.TRIM_GAIN_X16}


# GAIN CALIBRATION ON HAND-MADE COUNTS
@pytest.mark.parametrize("count_lo, count_hi, n, trim", [
    (540, 500, 12, 30),  # 126.125 x 12 / 40 = 37.84, rounds to 38
    (560, 500, 12, 17),  # 25.225 rounds to 25
    (360, 300, 8, 9),  # 16.82 rounds to 17
    (301, 250, 8, 12),  # 19.78 rounds to 20
])
def test_trim_from_counts(count_lo, count_hi, n, trim):
    assert model.gain_calibration(count_lo, count_hi, n) == (trim, trim, False)


def test_trim_rounds_half_up():
    assert model.gain_calibration(160, 100, 12, trim_gain_x16=1960)[0] == 17  # 24.5 rounds to 25
    assert model.gain_calibration(160, 100, 12, trim_gain_x16=1959)[0] == 16  # 24.49 rounds to 24
    assert model.gain_calibration(160, 100, 12, trim_gain_x16=2000)[0] == 17  # 25.0 exactly


def test_trim_out_of_range_is_clamped_and_flagged():
    assert model.gain_calibration(510, 500, 12) == (31, 143, True)  # diff 10: 151.35
    trim, unclamped, error = model.gain_calibration(700, 500, 8)  # diff 200: 5.05 rounds to 5
    assert (trim, unclamped, error) == (0, -3, True)


@pytest.mark.parametrize("count_lo, count_hi", [(500, 500), (480, 500)])
def test_no_or_reversed_difference_is_an_error(count_lo, count_hi):
    trim, unclamped, error = model.gain_calibration(count_lo, count_hi, 12)
    assert error and unclamped is None


# BAND SEARCH
def with_mid(band, frequency):
    mids = geometric_mids()
    mids[band] = frequency
    return mids


def test_band_below_the_target_is_kept_when_nearer():
    mids = geometric_mids(lowest=598e6 / 1.033**13)  # band 13 at 598 MHz, band 14 at 617.7 MHz
    fit = model.fit_from_dict(fit_data(mids))
    assert model.band_search(fit, 12) == (13, False)


def test_band_above_the_target_is_taken_when_nearer():
    # Band 13 counts 189 of 192 on 64 cycles, band 14 counts 194, though it counts 97 > 96 on 32 cycles.
    mids = geometric_mids(lowest=593e6 / 1.033**13)
    mids[14] = 606.5e6
    fit = model.fit_from_dict(fit_data(mids))
    assert model.band_search(fit, 12) == (14, False)


def tie_fit(below_hz, above_hz, band=13):
    """Band b at below_hz and b + 1 at above_hz at the mid tap, and the bands around far off."""
    mids = geometric_mids(lowest=below_hz / 1.033**band)
    mids[band + 1] = above_hz
    return model.fit_from_dict(fit_data(mids))


def test_tie_keeps_the_lower_band():
    # N = 12: target 192 on 64 cycles. Counts 190 and 194 sum to exactly 384, so b stays, as in the RTL.
    fit = tie_fit(594.0e6, 606.5e6)
    assert [model.count(fit.frequency(band, fit.taps["mid"]), 64) for band in (13, 14)] == [190, 194]
    assert model.band_search(fit, 12) == (13, False)


def test_one_count_under_the_tie_takes_the_upper_band():
    fit = tie_fit(594.0e6, 603.5e6)  # 190 + 193 = 383 < 384
    assert [model.count(fit.frequency(band, fit.taps["mid"]), 64) for band in (13, 14)] == [190, 193]
    assert model.band_search(fit, 12) == (14, False)


def test_band_search_follows_the_divide_ratio(geometric):
    for n in (8, 10, 12):
        band, miss = model.band_search(geometric, n)
        assert not miss
        target = n * 50e6
        assert abs(geometric.frequency(band, geometric.taps["mid"]) / target - 1) < 0.033


def test_target_below_every_band_recounts_at_hi():
    mids = geometric_mids(lowest=405e6)  # band 0 reaches 400 MHz only with the filter at hi
    assert model.band_search(model.fit_from_dict(fit_data(mids)), 8) == (0, False)
    mids = geometric_mids(lowest=450e6)
    assert model.band_search(model.fit_from_dict(fit_data(mids)), 8) == (0, True)


def test_target_above_every_band_recounts_at_lo():
    top = 590e6
    mids = geometric_mids(lowest=top / 1.033**31)
    assert model.band_search(model.fit_from_dict(fit_data(mids)), 12) == (31, False)
    mids = geometric_mids(lowest=560e6 / 1.033**31)
    assert model.band_search(model.fit_from_dict(fit_data(mids)), 12) == (31, True)


def test_miss_stops_the_calibration():
    fit = model.fit_from_dict(fit_data(geometric_mids(lowest=450e6)))
    assert model.calibrate(fit, 8).band_miss
    with pytest.raises(model.LockPointError):
        model.lock_point(fit, 8)


def test_counts_of_a_known_frequency():
    assert model.count(600e6, 32) == 96
    assert model.count(599.9e6, 32) == 95
    assert model.count(600e6, 192) == 576


# LOOP AT THE LOCK POINT
def test_local_slope_not_secant():
    # A cubic whose slope at the mid tap is -100 MHz/V and whose lo-to-hi secant (0.6 to 1.1 V) is -150 MHz/V.
    data = fit_data(geometric_mids())
    mid = model.TAP_MID * VREF
    data["frequency_hz"] = [[f0 - 100e6 * (v - mid) - 800e6 * (v - mid) ** 3 for v in data["vctl_v"]]
                            for f0 in geometric_mids()]
    fit = model.fit_from_dict(data)
    secant = (fit.frequency(10, fit.taps["hi"]) - fit.frequency(10, fit.taps["lo"])) / (fit.taps["hi"] - fit.taps["lo"])
    assert secant == pytest.approx(-150e6, rel=1e-3)
    assert fit.slope(10, mid) == pytest.approx(-100e6, rel=1e-3)
    assert fit.slope(10, mid + 0.2) == pytest.approx(-196e6, rel=1e-3)
    point = model.lock_point(fit, 12)
    assert point.kvco == pytest.approx(fit.slope(point.calibration.band, point.vctl))


def second_order(n, current=20e-6, kvco=150e6, r=50e3, c1=11.6e-12, delay=0.5 / 50e6):
    """Bandwidth (Hz) and margin (deg) of the type II loop with C2 gone, from the textbook forms."""
    natural = math.sqrt(current * kvco / n / c1)
    zero = r * c1
    damping = zero * natural / 2
    a = 1 + 2 * damping**2
    bandwidth = natural * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)
    crossover = math.sqrt((natural**4 * zero**2 + math.sqrt(natural**8 * zero**4 + 4 * natural**4)) / 2)
    return bandwidth, math.degrees(math.atan(crossover * zero) - crossover * delay)


@pytest.fixture
def plain_loop():
    """Straight curves at -150 MHz/V, 20 uA at every trim code and a negligible C2."""
    data = fit_data(geometric_mids(), kvco=-150e6, currents=20e-6)
    data["filter_c2_f"] = 1e-17
    return model.fit_from_dict(data)


@pytest.mark.parametrize("n", [8, 10, 12])
def test_margin_of_a_second_order_loop(plain_loop, n):
    # The half-cycle sampling delay costs 9 to 11 degrees here, so a delay of the wrong sign is seen.
    point = model.lock_point(plain_loop, n)
    assert point.kvco == pytest.approx(-150e6, rel=1e-6)
    assert pll.phase_margin(point.loop) == pytest.approx(second_order(n)[1], abs=0.05)


@pytest.mark.parametrize("n", [8, 12])
def test_bandwidth_of_a_second_order_loop(plain_loop, monkeypatch, n):
    monkeypatch.setattr(model, "SAMPLING_DELAY_CYCLES", 0.0)
    figures, points, bandwidth, margin = model.loop_figures(plain_loop, ratios=(n,))
    assert bandwidth[n] == pytest.approx(second_order(n, delay=0)[0], rel=0.01)
    assert figures["bandwidth_min_mhz"] == pytest.approx(second_order(n, delay=0)[0] / 1e6, rel=0.01)
    assert figures["phase_margin_min_deg"] == pytest.approx(second_order(n, delay=0)[1], abs=0.05)


def test_worst_bandwidth_is_picked_in_both_orders():
    # With the trim unable to act, bandwidth follows Kvco / N: a flat Kvco puts the widest loop at N = 8,
    # a Kvco rising as f squared puts it at N = 12.
    flat = model.fit_from_dict(fit_data(geometric_mids(), kvco=-150e6, currents=12e-6))
    rising = model.fit_from_dict(fit_data(geometric_mids(), kvco=[-150e6 * (f / 500e6) ** 2 for f in geometric_mids()],
                                          currents=12e-6))
    for fit, widest in ((flat, 8), (rising, 12)):
        figures, points, bandwidth, margin = model.loop_figures(fit)
        assert max(bandwidth, key=bandwidth.get) == widest
        assert figures["bandwidth_max_mhz"] == pytest.approx(bandwidth[widest] / 1e6)
        assert figures["bandwidth_min_mhz"] == pytest.approx(min(bandwidth.values()) / 1e6)
        assert figures["bandwidth_min_mhz"] < figures["bandwidth_max_mhz"]
        assert figures["phase_margin_min_deg"] == pytest.approx(min(margin.values()))


def test_trim_margin_counts_from_the_nearer_end():
    assert model.Calibration(n=12, band=3, band_miss=False, trim_unclamped=29).trim_margin == 2
    assert model.Calibration(n=12, band=3, band_miss=False, trim_unclamped=1).trim_margin == 1
    assert model.Calibration(n=12, band=3, band_miss=False, trim_unclamped=-3).trim_margin == -3


def test_short_trims_are_named_in_either_order():
    def calibration(n, trim):
        return model.Calibration(n=n, band=3, band_miss=False, trim_unclamped=trim, trim=min(max(trim, 0), 31))

    assert model.short_trims([calibration(8, 2), calibration(12, 29)]) == []
    assert model.short_trims([calibration(8, 1), calibration(12, 15)]) == [8]
    assert model.short_trims([calibration(8, 15), calibration(12, 30)]) == [12]
    assert model.short_trims([calibration(9, 33), calibration(10, -1)]) == [9, 10]


def test_short_trims_without_a_calibration_fail():
    with pytest.raises(model.LockPointError):
        model.short_trims([model.Calibration(n=8, band=0, band_miss=True)])


# FIT FILE
def test_fit_round_trip(tmp_path):
    data = fit_data(geometric_mids())
    data["noise_sources"] = {"pump_a2_per_hz": 1e-24}
    model.write_fit(data, tmp_path / "fit.json")
    fit = model.read_fit(tmp_path / "fit.json")
    assert fit.frequency(5, 0.725) == pytest.approx(data["frequency_hz"][5][2])
    assert fit.extra["noise_sources"] == {"pump_a2_per_hz": 1e-24}
    assert fit.supply_sensitivity_per_v is None


def test_handmade_case_is_read():
    fit = model.read_fit(CASES / "fit_model_handmade.json")
    assert fit.corner == "tt" and fit.frequency_hz.shape == (32, 7)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(FitError):
        model.read_fit(tmp_path / "fit.json")


def test_garbled_fit_fails():
    with pytest.raises(FitError):
        model.read_fit(CASES / "fit_model_garbled.json")


@pytest.mark.parametrize("name", model.REQUIRED)
def test_missing_field_fails(name):
    data = fit_data(geometric_mids())
    del data[name]
    with pytest.raises(FitError):
        model.fit_from_dict(data)


@pytest.mark.parametrize("change", [
    {"pump_up_a": [1e-5] * 31},
    {"frequency_hz": [[5e8] * 7] * 31},
    {"vctl_v": [0.55, 0.6, 0.725, 0.85]},
    {"filter_r_ohm": "50e3"},
    {"filter_c1_f": True},
    {"vref_v": float("nan")},
    {"filter_c2_f": -0.58e-12},
    {"vref_v": 1.5},  # hi tap at 1.375 V, past the sweep
    {"vreg_recovery_s": "fast"},
])
def test_bad_field_fails(change):
    data = dict(fit_data(geometric_mids()), **change)
    with pytest.raises(FitError):
        model.fit_from_dict(data)


def test_rising_band_fails():
    data = fit_data(geometric_mids())
    data["frequency_hz"][17] = data["frequency_hz"][17][::-1]
    with pytest.raises(FitError, match="band 17"):
        model.fit_from_dict(data)


# PHASE STEP AGAINST THE TRANSISTOR LOOP
@pytest.fixture
def lock_run():
    loop = pll.nominal_loop()
    edges = 60e-9 + np.arange(120) / 50e6
    return loop, edges


def test_sampled_model_matches_the_impulse_form_for_small_steps(lock_run):
    loop, edges = lock_run
    step = 20e-12  # pulses far shorter than a period
    assert np.allclose(model.step_trajectory(loop, edges, step), pll.phase_error_sampled_response(loop, 120, step),
                       atol=0.002 * step)


def test_own_trajectory_agrees(lock_run):
    loop, edges = lock_run
    errors = model.step_trajectory(loop, edges, 2.1e-9) + 15e-12  # with a static offset
    assert model.model_error_pct(edges, errors, loop) < 0.5


def test_factor_of_two_in_gain_is_seen(lock_run):
    loop, edges = lock_run
    errors = model.step_trajectory(pll.with_gain_error(loop, 2.0), edges, 2.1e-9)
    assert model.model_error_pct(edges, errors, loop) > 20
    errors = model.step_trajectory(pll.with_gain_error(loop, 0.5), edges, 2.1e-9)
    assert model.model_error_pct(edges, errors, loop) > 20


def test_swapped_sign_is_seen(lock_run):
    loop, edges = lock_run
    errors = model.step_trajectory(loop, edges, 2.1e-9)
    errors[1:] = 2 * errors[0] - errors[1:]
    errors[-10:] = 0
    assert model.model_error_pct(edges, errors, loop) > 100


def test_preset_offset_is_modelled(lock_run):
    loop, edges = lock_run
    # 10 mV high at -160 MHz/V: the ring starts 1.6 MHz slow, so the feedback drifts late.
    errors = model.step_trajectory(loop, edges, 2.1e-9, vctl_offset=0.01)
    assert errors[1] - errors[0] > model.step_trajectory(loop, edges, 2.1e-9)[1] - 2.1e-9
    assert model.model_error_pct(edges, errors, loop, vctl_offset=0.01) < 0.5
    assert model.model_error_pct(edges, errors, loop) > 5


def test_bad_runs_fail(lock_run):
    loop, edges = lock_run
    errors = model.step_trajectory(loop, edges, 2.1e-9)
    slipped = errors.copy()
    slipped[40] = np.nan
    with pytest.raises(ValueError):
        model.model_error_pct(edges, slipped, loop)
    with pytest.raises(ValueError):
        model.model_error_pct(edges[:-1], errors, loop)
    with pytest.raises(ValueError):
        model.model_error_pct(edges[:15], errors[:15], loop)


# BENCH MEASUREMENTS
def test_filter_values_recovered():
    frequency = np.logspace(4, np.log10(5e7), 60)
    admittance = blocks.filter_admittance(frequency, 52e3, 11.1e-12, 0.63e-12)
    (r, c1, c2), worst = blocks.fit_filter(frequency, admittance)
    assert (r, c1, c2) == pytest.approx((52e3, 11.1e-12, 0.63e-12), rel=1e-4)
    assert worst < 1e-6


def test_filter_with_capacitors_swapped_is_told_apart():
    frequency = np.logspace(4, np.log10(5e7), 60)
    (r, c1, c2), _ = blocks.fit_filter(frequency, blocks.filter_admittance(frequency, 50e3, 0.58e-12, 11.6e-12))
    assert c2 > c1  # the large capacitor across the output, not behind R


def test_filter_that_is_no_rc_fails():
    frequency = np.logspace(4, np.log10(5e7), 60)
    with pytest.raises(MeasurementError):
        blocks.fit_filter(frequency, 1 / (2j * np.pi * frequency * 1e-3))  # an inductor
    with pytest.raises(MeasurementError):
        blocks.fit_filter(frequency[:5], blocks.filter_admittance(frequency[:5], 50e3, 11.6e-12, 0.58e-12))


def detector_waves(delay=0.85e-9, overlap=0.45e-9, skew=0.0, cycles=10, step=5e-12):
    """Detector outputs in lock: up at each reference edge, dn skew later, both reset overlap after the later."""
    period = 20e-9
    time = np.arange(0, cycles * period, step)

    def pulse(start, stop):
        return 1.8 * (np.mod(time - 2e-9 - start, period) < stop - start)

    later = max(0.0, skew)
    waves = {"up": pulse(0, later + overlap), "dn": pulse(skew, later + overlap),
             "ref_late": pulse(delay, delay + 10e-9), "fb_late": pulse(skew + delay, skew + delay + 10e-9),
             "ok": np.full(time.size, 1.8)}
    waves = {name: np.convolve(value, np.ones(6) / 6, mode="same") for name, value in waves.items()}
    return time, waves


def test_detector_delay_and_overlap():
    time, waves = detector_waves(delay=0.85e-9, overlap=0.45e-9)
    figures = blocks.detector_figures(time, waves, 0.9, 50e-9)
    assert figures["detector_delay_s"] == pytest.approx(0.85e-9, abs=10e-12)
    assert figures["reset_delay_s"] == pytest.approx(0.45e-9, abs=10e-12)


def test_overlap_runs_from_the_later_edge():
    time, waves = detector_waves(overlap=0.4e-9, skew=0.1e-9)
    assert blocks.detector_figures(time, waves, 0.9, 50e-9)["reset_delay_s"] == pytest.approx(0.4e-9, abs=10e-12)
    time, waves = detector_waves(overlap=0.4e-9, skew=-0.1e-9)
    assert blocks.detector_figures(time, waves, 0.9, 50e-9)["reset_delay_s"] == pytest.approx(0.4e-9, abs=10e-12)


def test_detector_without_lock_fails():
    time, waves = detector_waves()
    waves["ok"] = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        blocks.detector_figures(time, waves, 0.9, 50e-9)
    time, waves = detector_waves()
    waves["dn"] = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        blocks.detector_figures(time, waves, 0.9, 50e-9)


def test_tuning_figures_of_known_curves():
    # Bands 3 % apart, each spanning 10 % over 0.6 to 1.1 V: overlap (1.10 - 1.03) / 0.10 = 70 %, span 10 / 3 steps.
    vctl = np.array([0.55, 0.6, 0.725, 0.85, 0.975, 1.1, 1.15])
    curves = np.array([[400e6 * 1.03**band * (1.1 - 0.2 * (v - 0.6)) for v in vctl] for band in range(32)])
    figures = blocks.tuning_figures(vctl, curves)
    assert figures["osc_fmin_mhz"] == pytest.approx(400, rel=1e-6)
    assert figures["osc_fmax_mhz"] == pytest.approx(440 * 1.03**31, rel=1e-6)
    assert figures["band_overlap_min_pct"] == pytest.approx(70, abs=0.01)
    assert figures["fine_span_min_steps"] == pytest.approx(10 / 3, rel=1e-3)
    assert figures["kvco_negative_all_bands"] == 1
    curves[9] = curves[9][::-1]
    assert blocks.tuning_figures(vctl, curves)["kvco_negative_all_bands"] == 0


def test_sweep_covers_taps_and_window():
    for vref in (1.10, 1.165, 1.25):
        points = blocks.control_voltages(vref)
        assert np.all(np.diff(points) > 0)
        assert points[0] < min(0.6, 0.5 * vref) and points[-1] > max(1.1, 22 / 24 * vref)
        for fraction in (12 / 24, 17 / 24, 22 / 24):
            assert fraction * vref in points


def test_tuning_plan_sweeps_each_vctl_down_from_band_31():
    plan = blocks.tuning_plan(5)
    assert len(plan) == 5
    assert sorted(slot for run in plan for slot in run) == [(band, index) for band in range(32) for index in range(5)]
    for index, run in enumerate(plan):
        assert [band for band, _ in run] == list(range(31, -1, -1))
        assert {point for _, point in run} == {index}


def test_schedule_leads_once_then_settles_each_band():
    rows = blocks.schedule([(31, 2), (30, 2), (1, 2), (0, 2)])
    assert rows[0][1] == blocks.LEAD
    assert rows[1][1] - rows[1][0] == pytest.approx(blocks.SETTLE)
    assert rows[3][1] - rows[3][0] == pytest.approx(blocks.SETTLE)
    assert rows[0][2] - rows[0][1] == pytest.approx(blocks.WINDOW[31])
    assert rows[3][2] - rows[3][1] == pytest.approx(blocks.WINDOW[0])
    assert all(later[0] == earlier[2] for earlier, later in zip(rows, rows[1:]))


def test_tuning_stimulus_holds_each_slot():
    slots = [(0, 0), (1, 0), (2, 0), (2, 1)]
    text = blocks.tuning_deck(slots, [0.55, 0.6])
    band0 = next(line for line in text.splitlines() if line.startswith("v_band0"))
    assert re.findall(r"\{vdd\*(\d)\}", band0) == ["0", "0", "1", "1", "0"]  # bands 0, 1, 2
    vctl = next(line for line in text.splitlines() if line.startswith("v_vctl"))
    assert re.findall(r"\s(0\.\d+)", vctl) == ["0.55000", "0.55000", "0.60000"]


# VREG WAIT
@pytest.mark.parametrize("recovery, wait", [(100e-9, 120e-9), (120e-9, 120e-9)])
def test_recovery_within_the_wait_passes(recovery, wait):
    blocks.check_vreg_wait(recovery, wait)


@pytest.mark.parametrize("recovery, wait", [(130e-9, 120e-9), (120e-9, 60e-9)])
def test_recovery_past_the_wait_fails(recovery, wait):
    with pytest.raises(RuntimeError, match="after the sequencer"):
        blocks.check_vreg_wait(recovery, wait)


@pytest.mark.parametrize("recovery, wait", [(None, 120e-9), (100e-9, None), (float("nan"), 120e-9),
                                            (-1e-9, 120e-9), ("100n", 120e-9), (True, 120e-9)])
def test_recovery_or_wait_unreadable_fails(recovery, wait):
    with pytest.raises(RuntimeError):
        blocks.check_vreg_wait(recovery, wait)


def test_lock_time_fails_on_a_slow_regulator(monkeypatch, tmp_path, geometric):
    from jorvel import logic_sim

    locked = {"band_miss": False, "cal_error": False, "timeout": False, "monitor_failures": [], "locked": True,
              "lock_time_s": 10e-6, "band": 0, "trim": 0, "vreg_wait_s": 120e-9}
    monkeypatch.setattr(logic_sim, "run_lock", lambda *args: dict(locked))
    assert blocks.lock_time(geometric, tmp_path / "fit.json", tmp_path) == pytest.approx(10e-6)
    slow = dataclasses.replace(geometric, vreg_recovery_s=150e-9)
    with pytest.raises(RuntimeError, match="150.0 ns"):
        blocks.lock_time(slow, tmp_path / "fit.json", tmp_path)


# VREG CORRECTION
def test_slots_move_to_the_settled_vreg():
    curves = np.array([[500e6, 450e6], [600e6, 550e6]])
    vreg = np.array([[1.38, 1.35], [1.33, 1.35]])
    moved = blocks.settled_curves(curves, vreg, 1.35, 1.5)
    assert moved[0, 0] == pytest.approx(500e6 * math.exp(-0.045), rel=1e-9)  # read high, moved down
    assert moved[1, 0] == pytest.approx(600e6 * math.exp(0.03), rel=1e-9)
    assert moved[0, 1] == 450e6 and moved[1, 1] == 550e6


@pytest.mark.parametrize("change", [
    lambda c, v, s, k: (c, v[:, :1], s, k),
    lambda c, v, s, k: (c, np.where(v > 1.36, np.nan, v), s, k),
    lambda c, v, s, k: (-c, v, s, k),
    lambda c, v, s, k: (c, v, None, k),
    lambda c, v, s, k: (c, v, s, 0.0),
    lambda c, v, s, k: (c, v, s, float("inf")),
])
def test_vreg_correction_with_bad_input_fails(change):
    arguments = change(np.array([[500e6, 450e6]]), np.array([[1.38, 1.35]]), 1.35, 1.5)
    with pytest.raises(MeasurementError):
        blocks.settled_curves(*arguments)


@pytest.mark.parametrize("path", sorted(CASES.glob("fit_blocks_*.json")), ids=lambda path: path.stem)
def test_logic_parameters_match_the_blocks_fit(path):
    from jorvel import svfit

    corner = path.stem.removeprefix("fit_blocks_")
    svh = ROOT / "benches" / "logic" / f"fit_{corner}.svh"
    fit = model.read_fit(path)
    assert fit.corner == corner
    command = f"python3 -m jorvel.svfit tests/cases/{path.name} benches/logic/{svh.name}"
    assert svh.read_text() == svfit.svh_text(fit, command)
