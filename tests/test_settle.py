"""Bias settling figures on synthetic start-up records."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, VDD, uneven_time, write_raw
from measure.rawfile import MeasureError
from measure.settle import BAND, settle_figures

EDGE_S = 2e-9
EDGE_LENGTH_S = 100e-12
RING_START_S = 1e-9
RING_HZ = 4e9
FINAL_A = 1.2e-3
STEP_FRACTION = 0.5
RIPPLE_A = 0.4e-3
STOP_S = 225e-9


def record(path, tau, stop=STOP_S, ring=True, drop=(), seed=5, small_swing=False):
    """PDB rising at EDGE_S; current settling as exp(-t / tau) with a ripple locked to v(cp).

    With small_swing, v(cp) ramps up from 0 V with the supply and the ring swings 0.3 V
    below VDD, as a CML output does.
    """
    time = uneven_time(stop, seed)
    delay = time - EDGE_S
    pdb = VDD * np.clip(delay / EDGE_LENGTH_S + 0.5, 0.0, 1.0)

    # ring from RING_START_S after PDB, rising through half swing at each cycle start
    phase = 2 * np.pi * RING_HZ * (delay - RING_START_S)
    running = delay >= RING_START_S
    sharpness = 2.0 / (20e-12 * 2 * np.pi * RING_HZ)
    square = np.clip(sharpness * np.sin(phase), -1.0, 1.0)
    clock = np.where(running & ring, VDD / 2 * (1 + square), 0.0)
    if small_swing:
        supply = VDD * np.clip(delay / 5e-9, 0.0, 1.0)
        clock = np.where(running & ring, supply - 0.15 * (1 - square), supply)

    settling = np.where(delay > 0, 1 - STEP_FRACTION * np.exp(-np.maximum(delay, 0) / tau), 0.0)
    ripple = np.where(running, np.sin(phase) + 0.6 * np.sin(2 * phase + 1.0), 0.0)
    vectors = {"v(pdb)": pdb, "v(cp)": clock, "core_current": FINAL_A * settling + RIPPLE_A * ripple}
    for name in drop:
        del vectors[name]
    return str(write_raw(path, time, vectors))


def expected_ns(tau):
    """End of the last cycle whose mean of the exponential lies outside the band, from PDB rising."""
    period = 1 / RING_HZ
    starts = RING_START_S + period * np.arange(int((STOP_S - EDGE_S) / period))
    error = STEP_FRACTION * np.exp(-starts / tau) * tau / period * (1 - np.exp(-period / tau))
    return (starts[np.flatnonzero(error > BAND)[-1]] + period) * 1e9


def figures(argv):
    return {name: float(value) for name, value in (line.split(" = ") for line in settle_figures(argv))}


def test_known_settling_within_a_cycle(tmp_path):
    measured = figures([record(tmp_path / "bias_code0.raw", 3e-9)])
    assert measured["settle_ns"] == pytest.approx(expected_ns(3e-9), abs=1e9 / RING_HZ)
    assert measured["settle_code0_ns"] == measured["settle_ns"]


def test_small_swing_after_a_supply_ramp(tmp_path):
    # the switching level must come from the settled swing, not from the ramp from 0 V
    measured = figures([record(tmp_path / "bias_code0.raw", 3e-9, small_swing=True)])
    assert measured["settle_ns"] == pytest.approx(expected_ns(3e-9), abs=2e9 / RING_HZ)


def test_twice_the_time_constant_reads_longer(tmp_path):
    short = figures([record(tmp_path / "short.raw", 3e-9)])["settle_ns"]
    long = figures([record(tmp_path / "long.raw", 6e-9)])["settle_ns"]
    assert long == pytest.approx(expected_ns(6e-9), abs=1e9 / RING_HZ)
    assert long > 1.7 * short


def test_worst_of_two_records_in_either_order(tmp_path):
    fast = record(tmp_path / "bias_code0.raw", 3e-9)
    slow = record(tmp_path / "bias_code127.raw", 5e-9, seed=6)
    forward = figures([fast, slow])
    backward = figures([slow, fast])
    assert forward["settle_ns"] == backward["settle_ns"] == forward["settle_code127_ns"]
    assert forward["settle_code0_ns"] < forward["settle_code127_ns"]


def test_signoff_reads_both_codes(tmp_path):
    record(tmp_path / "bias_code0.raw", 3e-9)
    record(tmp_path / "bias_code127.raw", 4e-9, seed=6)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.settle", "--signoff"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_ns", "settle_code0_ns", "settle_code127_ns"]
    assert all(re.fullmatch(r"\w+ = \d+\.\d+", line) for line in lines)


def test_record_short_of_the_reference_fails(tmp_path):
    with pytest.raises(MeasureError, match="200 ns"):
        settle_figures([record(tmp_path / "short.raw", 3e-9, stop=EDGE_S + 150e-9)])


def test_record_without_ring_cycles_fails(tmp_path):
    with pytest.raises(MeasureError, match="no ring cycles"):
        settle_figures([record(tmp_path / "stopped.raw", 3e-9, ring=False)])


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="core_current"):
        settle_figures([record(tmp_path / "missing.raw", 3e-9, drop=("core_current",))])


def test_garbled_record_fails_without_a_number(tmp_path):
    path = tmp_path / "garbled.raw"
    data = open(record(path, 3e-9), "rb").read()
    path.write_bytes(data[: len(data) // 2])
    result = subprocess.run([sys.executable, "-m", "measure.settle", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "truncated" in result.stderr
