"""ngspice raw files: real ngspice output, and files that must be refused."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, gated_sine, gated_sine_figures, pulse_record
from measure.pulse import measure_record
from measure.rawfile import MeasureError, read_raw

CASES = ROOT / "tests" / "cases"


def test_binary_and_ascii_read_alike(tmp_path):
    binary = read_raw(pulse_record(tmp_path / "binary.raw", [gated_sine()], binary=True))[1]
    ascii = read_raw(pulse_record(tmp_path / "ascii.raw", [gated_sine()], binary=False))[1]
    assert list(binary) == ["time", "v(outp)", "v(outn)", "v(on)"]
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-25)


def test_reads_ngspice_output(tmp_path):
    # A missing ngspice fails this test rather than skipping it.
    deck = CASES / "gated_cosine.cir"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    binary = read_raw(tmp_path / "binary.raw")[1]
    ascii = read_raw(tmp_path / "ascii.raw")[1]
    assert np.ptp(np.diff(binary["time"])) > 1e-13
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-12)

    centre, bandwidth, sidelobe = gated_sine_figures()
    for path in (tmp_path / "binary.raw", tmp_path / "ascii.raw"):
        record = measure_record(path, [1])
        assert record.pulses[0].edge == pytest.approx(1e-9, abs=1e-13)
        assert record.centre_mhz * 1e6 == pytest.approx(centre, abs=1e6)
        assert record.bandwidth_mhz * 1e6 == pytest.approx(bandwidth, abs=2e6)
        assert record.sidelobe_dbc == pytest.approx(sidelobe, abs=0.05)
        assert record.peak_diff_mv == pytest.approx(300.0, abs=0.5)


# records that must be refused, defined in tests/cases/write_damaged.py and written here,
# since no raw file is committed

sys.path.insert(0, str(CASES))
from write_damaged import RECORDS  # noqa: E402


def damaged(tmp_path, name):
    path = tmp_path / name
    path.write_bytes(RECORDS[name]())
    return path


DAMAGED = [
    ("garbled.raw", "not an ngspice raw file"),
    ("garbled_header.raw", "No. Points"),
    ("garbled_values.raw", "not finite"),
    ("garbled_ascii.raw", "garbled ASCII data"),
    ("truncated_binary.raw", "truncated"),
    ("truncated_ascii.raw", "truncated"),
    ("truncated_header.raw", "truncated header"),
    ("empty.raw", "empty raw file"),
]


@pytest.mark.parametrize("name, message", DAMAGED, ids=[case[0] for case in DAMAGED])
def test_damaged_file_is_refused(tmp_path, name, message):
    with pytest.raises(MeasureError, match=message):
        measure_record(damaged(tmp_path, name), [1, 0])


@pytest.mark.parametrize("name, vector", [("no_on.raw", "v(on)"), ("no_outp.raw", "v(outp)"), ("no_outn.raw", "v(outn)")])
def test_missing_vector_is_refused(tmp_path, name, vector):
    with pytest.raises(MeasureError, match=rf"no vector {vector.replace('(', '.').replace(')', '.')}"):
        measure_record(damaged(tmp_path, name), [1, 0])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_record(tmp_path / "absent.raw", [1, 0])

