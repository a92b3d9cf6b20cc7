"""Function errors of the diegate macro bench: prescaler ratio and a keyed pulse sequence."""

import os
import sys

import numpy as np

from measure.pulse import Parser, crossings, run, spectrum
from measure.rawfile import MeasureError, find_vector, read_raw

# levels that tell a pulse from an idle antenna
PULSE_V = 0.1
IDLE_V = 0.05

# a pulse carries at least this many carrier cycles
CARRIER_CYCLES = 8

# slot window around its start
SLOT_LEAD_S = 0.5e-9
SLOT_LENGTH_S = 6e-9

STEP_S = 1e-12


def parse_windows(text):
    try:
        windows = [tuple(float(edge) for edge in item.split(":")) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"--windows must be START:STOP pairs in seconds, got {text!r}") from None
    if not windows or any(len(window) != 2 or window[0] >= window[1] for window in windows):
        raise MeasureError(f"--windows must be START:STOP pairs in seconds, got {text!r}")
    return windows


def parse_slots(text):
    """START:SPACING:PATTERN, with + a pulse of DATA 1, - one of DATA 0 (inverted), 0 no pulse."""
    parts = text.split(":")
    try:
        start, spacing = float(parts[0]), float(parts[1])
    except (ValueError, IndexError):
        raise MeasureError(f"--slots must be START:SPACING:PATTERN, got {text!r}") from None
    pattern = parts[2] if len(parts) == 3 else ""
    if spacing <= 0 or not pattern or set(pattern) - set("+-0") or pattern[0] != "+":
        raise MeasureError(f"--slots pattern must be of + - 0 and start with +, got {text!r}")
    return [(start + number * spacing, symbol) for number, symbol in enumerate(pattern)]


def divide_errors(time, clock, divided, window, ratio):
    """Divided periods inside window that do not hold exactly ratio clock periods, or 1 if none is seen."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {window} holds no record")
    clock_level = (clock[inside].max() + clock[inside].min()) / 2
    divided_level = (divided[inside].max() + divided[inside].min()) / 2
    clock_edges = crossings(time, clock, clock_level, rising=True)
    divided_edges = crossings(time, divided, divided_level, rising=True)
    divided_edges = divided_edges[(divided_edges >= window[0]) & (divided_edges <= window[1])]
    if len(divided_edges) < 3:
        return 1, []
    counts = [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
              for first, second in zip(divided_edges[:-1], divided_edges[1:])]
    return sum(count != ratio for count in counts), counts


def slot_phase(time, diff, edge, frequency):
    """Phase of the fundamental at frequency, time zero at the slot's ON edge."""
    grid = np.arange(edge - SLOT_LEAD_S, edge + SLOT_LENGTH_S, STEP_S)
    values = np.interp(grid, time, diff)
    return np.angle(np.sum(values * np.exp(-2j * np.pi * frequency * (grid - edge)))), values


def carrier_cycles(values):
    """Half-cycles of a carrier counted as sign changes between samples above IDLE_V, halved."""
    signs = np.sign(values[np.abs(values) > IDLE_V])
    return np.count_nonzero(np.diff(signs)) / 2


def slot_errors(time, diff, on, slots):
    """Missing, extra and wrongly keyed pulses over the slots, and output before the first slot."""
    level = (on.max() + on.min()) / 2
    rises = crossings(time, on, level, rising=True)
    errors, notes = 0, []

    # no output while DRV is low before the sequence
    before = time < slots[0][0] - SLOT_LEAD_S
    if np.count_nonzero(before) and np.max(np.abs(diff[before])) > IDLE_V:
        errors += 1
        notes.append("output before the first slot")

    reference = None
    for start, symbol in slots:
        window = (time >= start - SLOT_LEAD_S) & (time < start + SLOT_LENGTH_S)
        if np.count_nonzero(window) < 10:
            raise MeasureError(f"slot at {start:.4g} s lies outside the record")
        peak = np.max(np.abs(diff[window]))
        edges = rises[(rises >= start - SLOT_LEAD_S) & (rises < start + SLOT_LENGTH_S)]
        if symbol == "0":
            if peak > IDLE_V or len(edges):
                errors += 1
                notes.append(f"extra pulse at {start * 1e9:.1f} ns")
            continue
        if peak < PULSE_V or len(edges) != 1:
            errors += 1
            notes.append(f"missing pulse at {start * 1e9:.1f} ns")
            continue
        _, values = slot_phase(time, diff, edges[0], 0.0)
        if carrier_cycles(values) < CARRIER_CYCLES:
            errors += 1
            notes.append(f"no carrier at {start * 1e9:.1f} ns ({carrier_cycles(values):.1f} cycles)")
            continue
        sign = 0.0 if symbol == "+" else np.pi
        if reference is None:
            frequency, magnitude = spectrum(values)
            carrier = frequency > 1e9
            reference_hz = frequency[carrier][np.argmax(magnitude[carrier])]
            reference = (slot_phase(time, diff, edges[0], reference_hz)[0] - sign, reference_hz)
        phase = slot_phase(time, diff, edges[0], reference[1])[0] - sign
        offset = np.degrees(abs(np.angle(np.exp(1j * (phase - reference[0])))))
        if offset >= 90:
            errors += 1
            notes.append(f"wrong polarity at {start * 1e9:.1f} ns ({offset:.0f} deg from the first pulse)")
    return errors, notes


def macro_figures(argv):
    parser = Parser(prog="measure.macro")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR/macro.raw")
    parser.add_argument("--ratio", type=int, default=64)
    parser.add_argument("--windows", required=True, help="prescaler windows, START:STOP[,START:STOP]")
    parser.add_argument("--slots", required=True, help="START:SPACING:PATTERN of + - 0")
    options = parser.parse_args(argv)
    if options.signoff == bool(options.raw):
        raise MeasureError("give either RAW or --signoff")
    path = options.raw or os.path.join(os.environ.get("SIGNOFF_DIR") or "", "macro.raw")
    windows, slots = parse_windows(options.windows), parse_slots(options.slots)

    _, vectors = read_raw(path)
    time = find_vector(vectors, "time", path)
    # the SCL divider switches at the crossing of CP and CN, whose common mode drifts as the bias settles
    clock = find_vector(vectors, "v(xdut.cp)", path) - find_vector(vectors, "v(xdut.cn)", path)
    divided = find_vector(vectors, "v(div)", path)
    on = find_vector(vectors, "v(on)", path)
    diff = find_vector(vectors, "v(outp)", path) - find_vector(vectors, "v(outn)", path)

    errors, lines = 0, []
    for number, window in enumerate(windows):
        missed, counts = divide_errors(time, clock, divided, window, options.ratio)
        errors += missed
        lines.append(f"ring_periods_window{number} = {min(counts) if counts else 0}")
    missed, notes = slot_errors(time, diff, on, slots)
    errors += missed
    for note in notes:
        print(f"measure.macro: {note}", file=sys.stderr)
    return lines + [f"errors = {errors}"]


if __name__ == "__main__":
    sys.exit(run("measure.macro", macro_figures, sys.argv[1:]))
