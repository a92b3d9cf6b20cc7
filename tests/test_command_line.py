"""Command-line use of measure.pulse and measure.spectrum."""

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, gated_sine, pulse_record

FIGURES = ["centre_error_mhz", "rise90_ns", "bpsk_error_deg", "sidelobe_dbc", "peak_diff_mv", "centre_mhz", "bandwidth_mhz"]


def command(module, *arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)


@pytest.fixture
def bpsk_pair(tmp_path):
    return pulse_record(tmp_path / "pulse.raw", [gated_sine(), gated_sine(phase_deg=185.0)])


def test_pulse_prints_every_figure(bpsk_pair):
    result = command("measure.pulse", bpsk_pair)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in lines)
    assert "bpsk_error_deg = 5.0" in result.stdout


def test_pulse_without_both_data_values_omits_bpsk(bpsk_pair):
    result = command("measure.pulse", bpsk_pair, "--data", "1,1")
    assert result.returncode == 0, result.stderr
    assert "bpsk_error_deg" not in result.stdout
    assert len(result.stdout.splitlines()) == len(FIGURES) - 1


def test_pulse_signoff_reads_the_run_folder(bpsk_pair):
    environment = dict(os.environ, SIGNOFF_DIR=str(bpsk_pair.parent))
    result = command("measure.pulse", "--signoff", environment=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout == command("measure.pulse", bpsk_pair).stdout


def test_spectrum_prints_a_table(bpsk_pair):
    result = command("measure.spectrum", bpsk_pair)
    assert result.returncode == 0, result.stderr
    assert "-10 dB bandwidth" in result.stdout
    assert "first sidelobe" in result.stdout
    assert re.search(r"BPSK phase error\s+5\.0\d deg", result.stdout)
    assert len(re.findall(r"^\s+[12]\s+[01]\s+449\d\.\d", result.stdout, re.MULTILINE)) == 2


@pytest.mark.parametrize("module", ["measure.pulse", "measure.spectrum"])
@pytest.mark.parametrize("case", ["garbled", "empty", "no v(on)", "too few pulses", "bad data"])
def test_errors_exit_nonzero_without_numbers(tmp_path, module, case):
    path = tmp_path / "pulse.raw"
    arguments = [path]
    if case == "garbled":
        path.write_bytes(b"\x00\x17garbage" * 500)
    elif case == "empty":
        path.write_bytes(b"")
    elif case == "no v(on)":
        pulse_record(path, [gated_sine(), gated_sine(phase_deg=180.0)], drop=["v(on)"])
    elif case == "too few pulses":
        pulse_record(path, [gated_sine()])
    else:
        pulse_record(path, [gated_sine(), gated_sine(phase_deg=180.0)])
        arguments += ["--data", "1,2"]

    result = command(module, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "error:" in result.stderr


def test_signoff_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = command("measure.pulse", "--signoff", environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# two records, one pulse each, as the polarity pair writes them

@pytest.fixture
def record_pair(tmp_path):
    pulse_record(tmp_path / "one.raw", [gated_sine()])
    pulse_record(tmp_path / "zero.raw", [gated_sine(phase_deg=185.0)])
    return tmp_path


def test_pulse_signoff_reads_records_in_order(record_pair):
    environment = dict(os.environ, SIGNOFF_DIR=str(record_pair))
    result = command("measure.pulse", "--signoff", "--records", "one.raw,zero.raw", environment=environment)
    assert result.returncode == 0, result.stderr
    assert "bpsk_error_deg = 5.0" in result.stdout


@pytest.mark.parametrize("records", ["one.raw,missing.raw", "one.raw", ","])
def test_pulse_signoff_records_that_cannot_serve_fail(record_pair, records):
    environment = dict(os.environ, SIGNOFF_DIR=str(record_pair))
    result = command("measure.pulse", "--signoff", "--records", records, environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr
