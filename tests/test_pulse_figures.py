"""Pulse figures on synthetic records with known answers."""

import numpy as np
import pytest
from scipy import optimize, stats

from conftest import CHANNEL_HZ, gated_sine, gated_sine_figures, pulse_record, ramped_square
from measure.pulse import ENVELOPE_HALF_BAND_HZ, measure_record, measure_records
from measure.rawfile import MeasureError

CENTRE_TOLERANCE_HZ = 1e6
BANDWIDTH_TOLERANCE_HZ = 2e6
SIDELOBE_TOLERANCE_DB = 0.05
PHASE_TOLERANCE_DEG = 0.1
RISE_TOLERANCE_S = 10e-12


def measure(tmp_path, waveforms, data, binary=True):
    path = pulse_record(tmp_path / "pulse.raw", waveforms, binary)
    return measure_record(path, data)


# gated sine, 3 ns rectangular gate

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("phase_deg", [0.0, 90.0])
def test_gated_sine_spectrum(tmp_path, binary, phase_deg):
    centre, bandwidth, sidelobe = gated_sine_figures(phase_deg=phase_deg)
    record = measure(tmp_path, [gated_sine(phase_deg=phase_deg)], [1], binary)

    assert record.centre_mhz * 1e6 == pytest.approx(centre, abs=CENTRE_TOLERANCE_HZ)
    assert record.centre_error_mhz * 1e6 == pytest.approx(abs(centre - CHANNEL_HZ), abs=CENTRE_TOLERANCE_HZ)
    assert record.bandwidth_mhz * 1e6 == pytest.approx(bandwidth, abs=BANDWIDTH_TOLERANCE_HZ)
    assert record.sidelobe_dbc == pytest.approx(sidelobe, abs=SIDELOBE_TOLERANCE_DB)

    # textbook sinc, less the image's share
    assert record.bandwidth_mhz == pytest.approx(492.0, rel=0.01)
    assert record.sidelobe_dbc == pytest.approx(-13.26, abs=0.5)


def test_half_length_pulse_fails_the_bandwidth_check(tmp_path):
    _, bandwidth, _ = gated_sine_figures()
    _, half_bandwidth, _ = gated_sine_figures(length=1.5e-9)
    record = measure(tmp_path, [gated_sine(length=1.5e-9)], [1])

    assert record.bandwidth_mhz * 1e6 == pytest.approx(half_bandwidth, abs=BANDWIDTH_TOLERANCE_HZ)
    assert abs(record.bandwidth_mhz * 1e6 - bandwidth) > 100 * BANDWIDTH_TOLERANCE_HZ


def test_centre_follows_the_carrier(tmp_path):
    frequency = CHANNEL_HZ + 40e6
    centre, _, _ = gated_sine_figures(phase_deg=45.0, frequency=frequency)
    record = measure(tmp_path, [gated_sine(phase_deg=45.0, frequency=frequency)], [1])
    assert record.centre_mhz * 1e6 == pytest.approx(centre, abs=CENTRE_TOLERANCE_HZ)
    assert record.centre_error_mhz == pytest.approx(40.0, abs=2.0)


# BPSK phase

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("second_phase_deg, expected_deg", [(180.0, 0.0), (0.0, 180.0), (190.0, 10.0), (170.0, 10.0)])
def test_bpsk_error(tmp_path, binary, second_phase_deg, expected_deg):
    waveforms = [gated_sine(phase_deg=30.0), gated_sine(phase_deg=30.0 + second_phase_deg)]
    record = measure(tmp_path, waveforms, [1, 0], binary)
    assert record.bpsk_error_deg == pytest.approx(expected_deg, abs=PHASE_TOLERANCE_DEG)


def test_bpsk_error_needs_both_values(tmp_path):
    record = measure(tmp_path, [gated_sine(), gated_sine(phase_deg=180.0)], [1, 1])
    assert np.isnan(record.bpsk_error_deg)


# rise90 on a gated square carrier

def band_passed_rise90(ramp):
    """90% time of a linear ramp seen through the Gaussian band-pass, in closed form.

    The band-pass acts on the envelope as a Gaussian of sigma = sqrt(ln 2) / (2 pi B), so a ramp
    a(t) = clip(t / R, 0, 1) becomes (F(t) - F(t - R)) / R with F(x) = x Phi(x / sigma) + sigma phi(x / sigma).
    """
    sigma = np.sqrt(np.log(2.0)) / (2 * np.pi * ENVELOPE_HALF_BAND_HZ)
    if ramp == 0:
        return sigma * stats.norm.ppf(0.9)

    def smoothed(x):
        return x * stats.norm.cdf(x / sigma) + sigma * stats.norm.pdf(x / sigma)
    return optimize.brentq(lambda t: (smoothed(t) - smoothed(t - ramp)) / ramp - 0.9, 0.0, ramp + 1e-9)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_rise90_of_a_known_ramp(tmp_path, binary):
    record = measure(tmp_path, [ramped_square(300e-12)], [1], binary)
    assert record.rise90_ns * 1e-9 == pytest.approx(band_passed_rise90(300e-12), abs=RISE_TOLERANCE_S)


def test_halved_ramp_fails_the_rise90_check(tmp_path):
    record = measure(tmp_path, [ramped_square(150e-12)], [1])
    assert record.rise90_ns * 1e-9 == pytest.approx(band_passed_rise90(150e-12), abs=RISE_TOLERANCE_S)
    assert abs(record.rise90_ns * 1e-9 - band_passed_rise90(300e-12)) > 5 * RISE_TOLERANCE_S


def test_rise90_of_a_full_amplitude_start(tmp_path):
    # A plain Hilbert envelope reads 0 here, from its spike at the gate edge.
    record = measure(tmp_path, [ramped_square(0.0)], [1])
    assert record.rise90_ns > 0
    assert record.rise90_ns * 1e-9 == pytest.approx(band_passed_rise90(0.0), abs=RISE_TOLERANCE_S)


# worst case over pulses

def test_worst_case_is_independent_of_order(tmp_path):
    # pulse a: on channel, rectangular gate; pulse b: 40 MHz high, 600 ps ramp, smaller
    a = gated_sine(phase_deg=45.0)
    b = ramped_square(600e-12, frequency=CHANNEL_HZ + 40e6, amplitude=0.25)
    first = measure(tmp_path, [a, b], [1, 0])
    second = measure(tmp_path, [b, a], [0, 1])

    # the two orders sample each pulse at other time points, hence the small tolerances
    tolerances = {"centre_error_mhz": 0.5, "centre_mhz": 0.5, "bandwidth_mhz": 1.0,
                  "sidelobe_dbc": SIDELOBE_TOLERANCE_DB, "rise90_ns": 0.005, "peak_diff_mv": 0.5}
    for name, tolerance in tolerances.items():
        assert getattr(first, name) == pytest.approx(getattr(second, name), abs=tolerance), name

    # each figure comes from the worse pulse
    assert first.centre_error_mhz == pytest.approx(40.0, abs=2.0)
    assert first.rise90_ns * 1e-9 == pytest.approx(band_passed_rise90(600e-12), abs=RISE_TOLERANCE_S)
    assert first.peak_diff_mv == pytest.approx(250.0, abs=1.0)
    assert first.sidelobe_dbc == pytest.approx(gated_sine_figures(phase_deg=45.0)[2], abs=SIDELOBE_TOLERANCE_DB)
    assert first.bandwidth_mhz * 1e6 == pytest.approx(gated_sine_figures(phase_deg=45.0)[1], abs=BANDWIDTH_TOLERANCE_HZ)


def test_worst_bpsk_pair_is_independent_of_order(tmp_path):
    waveforms = [gated_sine(), gated_sine(phase_deg=180.0), gated_sine(phase_deg=20.0)]
    forward = measure(tmp_path, waveforms, [1, 0, 1])
    backward = measure(tmp_path, waveforms[::-1], [1, 0, 1])
    assert forward.bpsk_error_deg == pytest.approx(20.0, abs=PHASE_TOLERANCE_DEG)
    assert backward.bpsk_error_deg == pytest.approx(20.0, abs=PHASE_TOLERANCE_DEG)


def test_fewer_pulses_than_data_values_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 ON pulses in the record, 2 DATA values"):
        measure(tmp_path, [gated_sine()], [1, 0])


def test_flat_record_fails(tmp_path):
    quiet = [gated_sine(amplitude=2e-6), gated_sine(amplitude=2e-6, phase_deg=180.0)]
    with pytest.raises(MeasureError, match="no carrier"):
        measure(tmp_path, quiet, [1, 0])


def test_small_carrier_above_the_floor_is_measured(tmp_path):
    record = measure(tmp_path, [gated_sine(amplitude=0.02), gated_sine(amplitude=0.02, phase_deg=180.0)], [1, 0])
    assert record.peak_diff_mv == pytest.approx(20.0, abs=0.5)
    assert record.bpsk_error_deg == pytest.approx(0.0, abs=PHASE_TOLERANCE_DEG)


# pulses spread over records

def test_records_in_order_pair_their_pulses(tmp_path):
    one = pulse_record(tmp_path / "one.raw", [gated_sine(phase_deg=30.0)])
    zero = pulse_record(tmp_path / "zero.raw", [gated_sine(phase_deg=200.0)])
    record = measure_records([one, zero], [1, 0])
    assert [pulse.number for pulse in record.pulses] == [1, 2]
    assert [pulse.data for pulse in record.pulses] == [1, 0]
    assert record.bpsk_error_deg == pytest.approx(10.0, abs=PHASE_TOLERANCE_DEG)


def test_earlier_record_with_more_pulses_than_data_fails(tmp_path):
    both = pulse_record(tmp_path / "both.raw", [gated_sine(), gated_sine(phase_deg=180.0)])
    last = pulse_record(tmp_path / "last.raw", [gated_sine()])
    with pytest.raises(MeasureError, match="2 ON pulses, 1 DATA values left"):
        measure_records([both, last], [1])
