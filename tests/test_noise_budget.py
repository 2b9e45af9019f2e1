import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise_budget as nb  # noqa: E402
from model import noise_decks  # noqa: E402

ALPHA_ONE = 0x01
NO_INTEGRATOR = 0x00


# Loop in the z-domain

def test_gain_bytes_decode():
    assert nb.gain_value(0x3A) == 1.25
    assert nb.gain_value(0xAD) == 13 / 1024
    assert nb.iir_shifts(0x00) == []
    assert nb.iir_shifts(0x09) == [1, 2]
    assert nb.iir_shifts(0x55) == [1, 1, 1, 1]


def test_type_one_characteristic_at_two_and_a_half_cycles():
    k, alpha = 0.05, 1.25
    expected = [1.0, -1.0, 0.0, k * alpha / 2, k * alpha / 2]
    assert np.allclose(nb.characteristic(k, 2.5, 0x3A, NO_INTEGRATOR, 0), expected)


def test_type_one_pole_without_latency():
    # the code acting over the cycle it was measured in: e[n+1] = (1 - K alpha) e[n], one pole at 1 - K
    k = 0.2
    poles = nb.closed_loop_poles(k, 0.0, ALPHA_ONE, NO_INTEGRATOR, 0)
    assert poles.size == 1
    assert poles[0].real == pytest.approx(1 - k)


def test_bandwidth_of_a_first_order_loop_by_hand():
    # H = K / (z - 1 + K); |H| = 1/sqrt(2) where |z - 1 + K|^2 = 2 K^2
    k = 0.05
    cos_w = ((1 - k) ** 2 + 1 - 2 * k * k) / (2 * (1 - k))
    expected = math.acos(cos_w) / (2 * math.pi) * nb.F_REF / 1e6
    bandwidth, peaking = nb.loop_response(k, 0.0, ALPHA_ONE, NO_INTEGRATOR, 0)
    assert bandwidth == pytest.approx(expected, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_loop_gain_of_the_design_point():
    assert nb.loop_gain(8e-12, 200e3) == pytest.approx(0.05)
    assert nb.loop_gain(16e-12, 200e3) == pytest.approx(0.025)


def test_design_point_and_a_doubled_k():
    bandwidth, peaking = nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0)
    assert 1.7 < bandwidth < 1.9
    assert 0.9 < peaking < 1.1
    doubled, doubled_peaking = nb.loop_response(0.10, 2.5, 0x3A, 0xAD, 0)
    assert doubled > 1.8 * bandwidth
    assert doubled_peaking < peaking


def test_latency_changes_the_loop():
    late = nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0x55)
    early = nb.loop_response(0.05, 1.5, 0x3A, 0xAD, 0x55)
    assert late[0] - early[0] > 0.1
    assert late[1] - early[1] > 0.05
    assert not np.allclose(nb.characteristic(0.05, 1.5, 0x3A, 0, 0)[:4],
                           nb.characteristic(0.05, 2.5, 0x3A, 0, 0)[:4])


def test_second_accumulator_characteristic_by_hand():
    # no latency: 1 - z^-1 for the DCO, (alpha + rho - alpha z^-1) / (1 - z^-1) + c z^-2 / (1 - z^-1)^2
    k, alpha, rho, c = 0.2, 1.25, 13 / 1024, 2.0 ** -15
    expected = [1.0, -3.0 + k * (alpha + rho), 3.0 - k * (2 * alpha + rho), -1.0 + k * (alpha + c)]
    assert np.allclose(nb.characteristic(k, 0.0, 0x3A, 0xAD, 0, 15), expected, rtol=0, atol=1e-12)


def test_second_accumulator_removes_the_lag_to_a_frequency_ramp():
    # E = 1 / (1 + G) falls as f^2 at low frequency in type-II and as f^3 with the second accumulator
    low = np.array([1e3, 2e3])
    for shift, slope in ((None, 2.0), (15, 3.0)):
        error = np.abs(nb.transfers(low, 0.05, 2.5, 0x3A, 0xAD, 0, shift)["E"])
        assert math.log2(error[1] / error[0]) == pytest.approx(slope, abs=0.02)


def test_second_accumulator_raises_peaking_in_order():
    plain = nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0)
    slow = nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0, 16)
    fast = nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0, 14)
    assert plain[1] < slow[1] < fast[1] < 1.5
    assert 1.1 < nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0, 15)[1] < 1.25
    # type-I has no second accumulator
    assert nb.loop_response(0.05, 2.5, 0x3A, NO_INTEGRATOR, 0, 15) == nb.loop_response(0.05, 2.5, 0x3A,
                                                                                          NO_INTEGRATOR, 0)


@pytest.mark.parametrize("shift", [0, -15, 15.0, "15", True, 40])
def test_second_accumulator_shift_out_of_range_fails(shift):
    with pytest.raises(nb.NoiseError):
        nb.loop_response(0.05, 2.5, 0x3A, 0xAD, 0, shift)


def test_unstable_loop_reports_infinite_peaking():
    assert nb.loop_response(0.05 * 8, 2.5, 0x3A, 0xAD, 0xFF) == (math.inf, math.inf)


# IIR legal list

def test_four_stages_at_half_exceed_the_bandwidth_at_the_top_of_the_spread():
    bandwidth, _ = nb.loop_response(0.05 * 1.15, 2.5, 0x3A, 0xAD, 0x55)
    assert bandwidth > nb.BW_MAX_MHZ
    assert 0x55 not in nb.legal_settings()
    assert not (nb.legal_mask(nb.legal_settings()) >> 0x55) & 1


def test_legal_settings_meet_both_limits_over_the_spread():
    for setting in nb.legal_settings(gain_p=0x38):
        for factor in np.linspace(*nb.K_SPREAD, 5):
            assert nb.meets_limits(*nb.loop_response(0.05 * factor, 2.5, 0x38, 0xAD, setting))


def test_mask_bits_are_register_values():
    assert nb.legal_mask([0x00, 0x01, 0x40]) == (1 << 0) | (1 << 1) | (1 << 0x40)


# Budget

def test_tdc_quantisation_of_a_known_step():
    # D^2 / 12 sampled at f_ref: D / sqrt(12) rms, all of it when the whole Nyquist band is integrated
    step = 12e-12
    psd = nb.white_time_psd(step / math.sqrt(12))
    freq = np.geomspace(1.0, nb.F_REF / 2, 2000)
    total = nb.integrate_jitter(freq, np.full_like(freq, psd), band=(1.0, nb.F_REF / 2))
    assert total == pytest.approx(step / math.sqrt(12), rel=1e-3)


def test_integration_of_a_flat_spectrum():
    freq = np.geomspace(1e4, 4e7, 300)
    level = 1e-30
    expected = math.sqrt(level * (4e7 - 1e4))
    assert nb.integrate_jitter(freq, np.full_like(freq, level)) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_a_short_grid_or_bad_values():
    freq = np.geomspace(1e5, 4e7, 100)
    with pytest.raises(nb.NoiseError):
        nb.integrate_jitter(freq, np.ones_like(freq))
    freq = np.geomspace(1e4, 4e7, 100)
    values = np.ones_like(freq)
    values[10] = np.nan
    with pytest.raises(nb.NoiseError):
        nb.integrate_jitter(freq, values)


def quiet_sources():
    freq = np.geomspace(1e3, 1e8, 50)
    return {"freq": freq, "dco_dbc": np.full_like(freq, -300.0), "bias_dbc": np.full_like(freq, -300.0),
            "edge_jitter_s": 0.0}


def test_budget_by_source_adds_in_power():
    result = nb.budget(quiet_sources(), 0.05, 12e-12, 240e3, 2.5, 0x3A, 0xAD, 0)
    parts = result["by_source"]
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())))
    assert parts["dco_device"] < 1e-6
    assert 0.3 < parts["tdc_quantisation"] < 1.5
    doubled = nb.budget(quiet_sources(), 0.05, 24e-12, 240e3, 2.5, 0x3A, 0xAD, 0)
    assert doubled["by_source"]["tdc_quantisation"] == pytest.approx(2 * parts["tdc_quantisation"], rel=1e-6)


def test_budget_needs_sources_over_the_band():
    sources = quiet_sources()
    sources["freq"] = np.geomspace(1e5, 1e8, 50)
    with pytest.raises(nb.NoiseError):
        nb.budget(sources, 0.05, 12e-12, 240e3, 2.5, 0x3A, 0xAD, 0)


# Noise output files

def write_spectrum(path, freq, values):
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in zip(freq, values)))


def test_noise_output_reads_back(tmp_path):
    freq = noise_decks.noise_points(1e3, 1e10, 5)
    write_spectrum(tmp_path / "good.txt", freq, np.full_like(freq, 2e-12))
    assert np.allclose(noise_decks.read_spectrum(tmp_path / "good.txt", freq), 4e-24)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "nan", "empty"])
def test_garbled_or_missing_noise_output_fails(tmp_path, damage):
    freq = noise_decks.noise_points(1e3, 1e10, 5)
    path = tmp_path / "noise.txt"
    if damage != "missing":
        write_spectrum(path, freq, np.full_like(freq, 2e-12))
        lines = path.read_text().splitlines()
        if damage == "garbled":
            lines[5] = lines[5].replace("e-12", "e-1x")
        elif damage == "short":
            lines = lines[:-3]
        elif damage == "nan":
            lines[7] = f" {freq[7]:.8e}  nan "
        elif damage == "empty":
            lines = []
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise_decks.DeckError):
        noise_decks.read_spectrum(path, freq)


# Impulse sensitivity

def synthetic_tank(times, charge, gamma):
    period = 250e-12
    time = np.arange(0.0, times[-1] + 6 * period, 1e-12)
    phase = 2 * np.pi * time / period
    for at in times:
        theta = np.mod(2 * np.pi * at / period, 2 * np.pi)
        phase = phase + np.where(time > at, gamma(theta) * charge, 0.0)
    swing = 0.3 * np.sin(phase)
    return {"time": time, "tp": 0.6 + swing, "tn": 0.6 - swing}


def test_impulse_sensitivity_of_known_kicks():
    def gamma(theta):
        return 3e11 * np.cos(theta) + 2e10

    times = noise_decks.kick_times()
    charge = noise_decks.KICK_CHARGE
    reference = synthetic_tank(times, 0.0, gamma)
    kicked = synthetic_tank(times, charge, gamma)
    isf = nb.impulse_sensitivity(reference, kicked, times, charge)
    assert np.allclose(isf["gamma"], gamma(isf["theta"]), atol=0.02 * 3e11)
    assert isf["period"] == pytest.approx(250e-12, rel=1e-4)


def test_kicks_that_move_the_tank_too_far_fail():
    def gamma(theta):
        return 5e12 * np.cos(theta)

    times = noise_decks.kick_times()
    reference = synthetic_tank(times, 0.0, gamma)
    kicked = synthetic_tank(times, 20 * noise_decks.KICK_CHARGE, gamma)
    with pytest.raises(nb.NoiseError):
        nb.impulse_sensitivity(reference, kicked, times, noise_decks.KICK_CHARGE)


def test_white_noise_and_ptat_gain_of_a_known_tank():
    # Gamma_P = g cos(theta) and flat, uncorrelated currents S give L = g^2 S / (2 (2 pi f)^2); a
    # varactor charge c sin(theta) on TP (and its mirror on TN) gives g c omega0 / (2 pi) Hz/V
    g, level, c, period = 3e11, 1e-21, 1e-14, 250e-12
    isf = {"model": lambda theta: g * np.cos(theta), "period": period}
    theta = 2 * np.pi * np.arange(16) / 16
    noise_freq = noise_decks.noise_points(1e3, 1e10, 5)
    flat = np.full_like(noise_freq, level)
    noise = [{"p": flat, "n": flat, "s": 2 * flat} for _ in theta]
    omega_ac = 2 * np.pi * noise_decks.AC_FREQ
    ac = [(complex(0, c * np.sin(t) * omega_ac), complex(0, -c * np.sin(t) * omega_ac)) for t in theta]
    freq = np.array([1e5, 1e6])
    device, bias, extra = nb.dco_spectra(isf, theta, noise, ac, flat, noise_freq, freq)
    expected = 10 * np.log10(g ** 2 * level / (2 * (2 * np.pi * freq) ** 2))
    assert np.allclose(device, expected, atol=0.01)
    assert extra["k_ptat_hz_per_v"] == pytest.approx(g * c * 2 * np.pi / period / (2 * np.pi), rel=1e-6)
