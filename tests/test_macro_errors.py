"""Macro bench errors on synthetic records of known faults."""

import numpy as np
import pytest

from conftest import CHANNEL_HZ, VDD, uneven_time, write_raw
from measure.macro import macro_figures
from measure.rawfile import MeasureError

CLOCK_HZ = 4.6e9
WINDOW = (5e-9, 40e-9)
SLOT_START = 50e-9
SLOT_SPACING = 10e-9


def record(path, ratio=64, pattern="+-+0", flip=None, skip=None, extra=None, early=False, flat=None, drift=0.0):
    """Clock and divided clock, then one slot per symbol; flip, skip and extra plant faults."""
    time = uneven_time(SLOT_START + SLOT_SPACING * len(pattern), seed=3)
    swing = 0.2 * np.sin(2 * np.pi * CLOCK_HZ * time)
    common = 1.5 - drift * time / time[-1]
    # divided edges half a clock period away from the rising crossings, so no count is ambiguous
    cycles = np.floor(time * CLOCK_HZ - 0.5)
    divided = VDD * ((cycles // (ratio // 2)) % 2 == 1)
    diff = np.zeros_like(time)
    on = np.zeros_like(time)
    for number, symbol in enumerate(pattern):
        edge = SLOT_START + SLOT_SPACING * number
        send = symbol != "0" and number != skip
        if number == extra:
            send = True
        if not send:
            continue
        sign = -1.0 if (symbol == "-") != (number == flip) else 1.0
        delay = time - edge
        inside = (delay >= 0) & (delay < 3e-9)
        carrier = 1.0 if number == flat else np.sin(2 * np.pi * CHANNEL_HZ * delay)
        diff += np.where(inside, sign * 0.3 * carrier, 0.0)
        on += VDD * inside
    if early:
        diff += np.where((time > 20e-9) & (time < 21e-9), 0.2 * np.sin(2 * np.pi * CHANNEL_HZ * time), 0.0)
    vectors = {"v(xdut.cp)": common + swing, "v(xdut.cn)": common - swing, "v(div)": divided, "v(on)": on,
               "v(outp)": 0.9 + diff / 2, "v(outn)": 0.9 - diff / 2}
    return str(write_raw(path / "macro.raw", time, vectors))


def errors(path, pattern="+-+0"):
    arguments = [path, "--windows", f"{WINDOW[0]}:{WINDOW[1]}", "--slots", f"{SLOT_START}:{SLOT_SPACING}:{pattern}"]
    figures = dict(line.split(" = ") for line in macro_figures(arguments))
    return int(figures["errors"]), figures


def test_clean_record_has_no_error(tmp_path):
    count, figures = errors(record(tmp_path))
    assert count == 0
    assert figures["ring_periods_window0"] == "64"


def test_drifting_clock_common_mode_counts_true(tmp_path):
    # CP alone leaves its own mid-level here and reads 2 errors
    count, figures = errors(record(tmp_path, drift=2.0))
    assert count == 0 and figures["ring_periods_window0"] == "64"


def test_divide_by_62_is_caught(tmp_path):
    count, figures = errors(record(tmp_path, ratio=62))
    assert count >= 2
    assert figures["ring_periods_window0"] == "62"


def test_inverted_pulse_is_caught(tmp_path):
    assert errors(record(tmp_path, flip=2))[0] == 1


def test_swapped_symbols_are_caught(tmp_path):
    assert errors(record(tmp_path, flip=1))[0] == 1


def test_missing_pulse_is_caught(tmp_path):
    assert errors(record(tmp_path, skip=2))[0] == 1


def test_pulse_without_carrier_is_caught(tmp_path):
    assert errors(record(tmp_path, flat=0))[0] == 1


def test_extra_pulse_is_caught(tmp_path):
    assert errors(record(tmp_path, extra=3))[0] == 1


def test_output_before_sequence_is_caught(tmp_path):
    assert errors(record(tmp_path, early=True))[0] == 1


def test_slot_outside_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        errors(record(tmp_path), pattern="+-+0++++")


def test_bad_pattern_fails(tmp_path):
    with pytest.raises(MeasureError):
        errors(record(tmp_path), pattern="-+")
