"""ngspice raw files: real ngspice output, and files that must be refused."""

import subprocess

import numpy as np
import pytest

from conftest import gated_sine, gated_sine_figures, pulse_record
from measure.pulse import measure_record
from measure.rawfile import MeasureError, read_raw

# A 3 ns gated cosine at 4492.8 MHz from behavioural sources, ON crossing half swing at 1 ns.
DECK = """\
raw file reader check
von on 0 pulse(0 1.8 0.95n 100p 100p 2.9n 20n)
bp outp 0 v = 0.9 + 0.15 * cos(2 * pi * 4.4928g * (time - 1n)) * u(time - 1n) * u(4n - time)
bn outn 0 v = 0.9 - 0.15 * cos(2 * pi * 4.4928g * (time - 1n)) * u(time - 1n) * u(4n - time)
rload outp outn 100
ron on 0 10k
.control
set num_threads=1
tran 1p 8n 0 2p
write {binary} v(outp) v(outn) v(on)
set filetype=ascii
write {ascii} v(outp) v(outn) v(on)
.endc
.end
"""


def test_binary_and_ascii_read_alike(tmp_path):
    binary = read_raw(pulse_record(tmp_path / "binary.raw", [gated_sine()], binary=True))[1]
    ascii = read_raw(pulse_record(tmp_path / "ascii.raw", [gated_sine()], binary=False))[1]
    assert list(binary) == ["time", "v(outp)", "v(outn)", "v(on)"]
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-25)


def test_reads_ngspice_output(tmp_path):
    # A missing ngspice fails this test rather than skipping it.
    deck = tmp_path / "check.cir"
    deck.write_text(DECK.format(binary=tmp_path / "binary.raw", ascii=tmp_path / "ascii.raw"))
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


# files that must be refused

def garbled(path):
    path.write_bytes(np.random.default_rng(3).integers(0, 256, 20000, dtype=np.uint8).tobytes())


def garbled_header(path):
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Points: x", 1))


def garbled_values(path):
    data = bytearray(path.read_bytes())
    start = data.index(b"Binary:\n") + 8
    data[start + 8000:start + 8064] = b"\xff" * 64
    path.write_bytes(bytes(data))


def garbled_text(path):
    data = path.read_bytes()
    start = data.index(b"Values:")
    path.write_bytes(data[:start] + data[start:].replace(b"e-", b"x-", 1))


def truncated(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 3 // 5])


def truncated_header(path):
    path.write_bytes(path.read_bytes()[:150])


def empty(path):
    path.write_bytes(b"")


BAD_FILES = [
    ("garbled", garbled, True, "not an ngspice raw file"),
    ("garbled header", garbled_header, True, "No. Points"),
    ("garbled values", garbled_values, True, "not finite"),
    ("garbled ascii", garbled_text, False, "garbled ASCII data"),
    ("truncated binary", truncated, True, "truncated"),
    ("truncated ascii", truncated, False, "truncated"),
    ("truncated header", truncated_header, True, "truncated header"),
    ("empty", empty, True, "empty raw file"),
]


@pytest.mark.parametrize("damage, binary, message", [case[1:] for case in BAD_FILES], ids=[case[0] for case in BAD_FILES])
def test_damaged_file_is_refused(tmp_path, damage, binary, message):
    path = pulse_record(tmp_path / "pulse.raw", [gated_sine(), gated_sine(phase_deg=180.0)], binary)
    damage(path)
    with pytest.raises(MeasureError, match=message):
        measure_record(path, [1, 0])


@pytest.mark.parametrize("vector", ["v(on)", "v(outp)", "v(outn)"])
def test_missing_vector_is_refused(tmp_path, vector):
    path = pulse_record(tmp_path / "pulse.raw", [gated_sine(), gated_sine(phase_deg=180.0)], drop=[vector])
    with pytest.raises(MeasureError, match=rf"no vector {vector.replace('(', '.').replace(')', '.')}"):
        measure_record(path, [1, 0])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_record(tmp_path / "absent.raw", [1, 0])
