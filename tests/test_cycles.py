"""Carrier cycles of single pulses on synthetic records with known counts."""

import numpy as np
import pytest

from conftest import CHANNEL_HZ, gated_sine, pulse_record, ramped_square
from measure.cycles import cycles_figures
from measure.rawfile import MeasureError


def figures(tmp_path, waveforms, name="settled", **options):
    pulse_record(tmp_path / f"{name}.raw", waveforms, **options)
    lines = cycles_figures([name, "--folder", str(tmp_path)])
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_full_pulse_counts_every_cycle(tmp_path):
    # 3 ns at 4492.8 MHz holds 13.48 cycles
    result = figures(tmp_path, [gated_sine()])
    assert result["cycles_settled"] == pytest.approx(13.5, abs=0.5)
    assert result["spectral_peak_mhz_settled"] == pytest.approx(CHANNEL_HZ / 1e6, abs=30)
    assert result["peak_diff_mv_settled"] == pytest.approx(300, abs=1)


def test_half_frequency_halves_the_count(tmp_path):
    result = figures(tmp_path, [gated_sine(frequency=CHANNEL_HZ / 2)])
    assert result["cycles_settled"] == pytest.approx(6.75, abs=0.5)


def test_late_carrier_counts_only_its_cycles(tmp_path):
    def late(delay):
        return np.where(delay >= 1.5e-9, gated_sine()(delay), 0.0)
    result = figures(tmp_path, [late])
    assert result["cycles_settled"] == pytest.approx(6.75, abs=0.5)


def test_small_lobes_below_the_share_do_not_count(tmp_path):
    # a full first cycle, then a carrier at a fifth of it
    def fading(delay):
        scale = np.where(delay < 1 / CHANNEL_HZ, 1.0, 0.2)
        return scale * gated_sine()(delay)
    result = figures(tmp_path, [fading])
    assert result["cycles_settled"] <= 1.5


def test_step_with_ripple_is_not_a_carrier(tmp_path):
    def step(delay):
        inside = (delay >= 0) & (delay < 3e-9)
        return np.where(inside, 0.3 + 0.05 * np.cos(2 * np.pi * CHANNEL_HZ * delay), 0.0)
    result = figures(tmp_path, [step])
    assert result["cycles_settled"] == 0.5


def test_square_carrier_counts_as_the_sine(tmp_path):
    result = figures(tmp_path, [ramped_square(0.0)])
    assert result["cycles_settled"] == pytest.approx(13.5, abs=0.5)


def test_flat_record_has_no_cycle_and_no_spectral_peak(tmp_path):
    result = figures(tmp_path, [lambda delay: 1e-7 * np.sin(2 * np.pi * CHANNEL_HZ * delay)])
    assert result["cycles_settled"] == 0
    assert "spectral_peak_mhz_settled" not in result


def test_two_records_in_order(tmp_path):
    pulse_record(tmp_path / "settled.raw", [gated_sine()])
    pulse_record(tmp_path / "after_lead.raw", [gated_sine(frequency=CHANNEL_HZ / 2)])
    lines = cycles_figures(["after_lead", "settled", "--folder", str(tmp_path)])
    result = dict(line.split(" = ") for line in lines)
    assert float(result["cycles_after_lead"]) == pytest.approx(6.75, abs=0.5)
    assert float(result["cycles_settled"]) == pytest.approx(13.5, abs=0.5)


def test_two_pulses_in_one_record_give_the_worse(tmp_path):
    pulse_record(tmp_path / "pulse.raw", [gated_sine(), gated_sine(frequency=CHANNEL_HZ / 2, amplitude=0.2)])
    lines = cycles_figures(["pulse", "--folder", str(tmp_path)])
    result = {key: float(value) for key, value in (line.split(" = ") for line in lines)}
    assert result["cycles_pulse"] == pytest.approx(6.75, abs=0.5)
    assert result["spectral_peak_mhz_pulse"] == pytest.approx(CHANNEL_HZ / 2e6, abs=30)
    assert result["peak_diff_mv_pulse"] == pytest.approx(200, abs=1)


def test_missing_vector_fails(tmp_path):
    pulse_record(tmp_path / "settled.raw", [gated_sine()], drop=("v(outn)",))
    with pytest.raises(MeasureError):
        cycles_figures(["settled", "--folder", str(tmp_path)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        cycles_figures(["settled", "--folder", str(tmp_path)])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "settled.raw").write_bytes(b"Title: x\nNo. Variables: 4\n" + bytes(range(256)) * 8)
    with pytest.raises(MeasureError):
        cycles_figures(["settled", "--folder", str(tmp_path)])
