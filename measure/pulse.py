"""Figures of the diegate pulse bench from an ngspice transient record."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy import signal

from measure.rawfile import MeasureError, find_vector, read_raw

CHANNEL_HZ = 4492.8e6

# uniform time grid and FFT bin spacing
STEP_S = 1e-12
GRID_HZ = 0.5e6

# pulse window start before the ON edge
LEAD_S = 0.5e-9

# envelope band-pass, -3 dB half width
ENVELOPE_HALF_BAND_HZ = 1e9

CARRIER_FLOOR_HZ = 1e9

# A pulse whose differential swing stays below this has no carrier to measure; a flat
# record's microvolt noise would otherwise give a centre and a phase.
CARRIER_FLOOR_V = 5e-3


@dataclass
class Pulse:
    number: int
    data: int
    edge: float
    fall: float
    time: np.ndarray
    diff: np.ndarray
    centre_hz: float = np.nan
    bandwidth_hz: float = np.nan
    sidelobe_db: float = np.nan
    rise90_s: float = np.nan
    peak_v: float = np.nan


@dataclass
class Record:
    pulses: list
    centre_error_mhz: float
    centre_mhz: float  # pulse farthest from the channel
    bandwidth_mhz: float
    sidelobe_dbc: float
    rise90_ns: float
    peak_diff_mv: float
    bpsk_error_deg: float


def parse_data(text):
    try:
        values = [int(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"--data must be a comma-separated list of 0 and 1, got {text!r}") from None
    if not values or any(value not in (0, 1) for value in values):
        raise MeasureError(f"--data must be a comma-separated list of 0 and 1, got {text!r}")
    return values


def load_record(path):
    _, vectors = read_raw(path)
    if "time" not in vectors:
        raise MeasureError(f"{path}: not a transient record (no time vector)")
    time = vectors["time"]
    outp = find_vector(vectors, "v(outp)", path)
    outn = find_vector(vectors, "v(outn)", path)
    on = find_vector(vectors, "v(on)", path)

    step = np.diff(time)
    if len(time) < 2 or np.any(step < 0):
        raise MeasureError(f"{path}: time vector does not increase")
    keep = np.concatenate([[True], step > 0])
    return time[keep], outp[keep] - outn[keep], on[keep]


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def on_edges(time, on, path=""):
    """Rising and falling edges of ON at half its swing."""
    swing = on.max() - on.min()
    if swing < 0.1:
        raise MeasureError(f"{path}: v(on) never switches (swing {swing:.3g} V)")
    half = on.min() + swing / 2
    return crossings(time, on, half, rising=True), crossings(time, on, half, rising=False)


def split_pulses(time, diff, on, data, path=""):
    rises, falls = on_edges(time, on, path)
    if len(rises) < len(data):
        raise MeasureError(f"{path}: {len(rises)} ON pulses in the record, {len(data)} DATA values given")

    pulses = []
    for number, (edge, value) in enumerate(zip(rises, data), start=1):
        start = max(edge - LEAD_S, time[0])
        stop = rises[number] - LEAD_S if number < len(rises) else time[-1]
        later_falls = falls[(falls > edge) & (falls < stop)]
        if len(later_falls) == 0:
            raise MeasureError(f"{path}: ON does not fall within pulse {number}")

        # uniform grid for the FFT
        grid = start + STEP_S * np.arange(int(np.floor((stop - start) / STEP_S)) + 1)
        pulses.append(Pulse(number, value, edge, later_falls[0], grid, np.interp(grid, time, diff)))
    return pulses


def spectrum(diff):
    """One-sided zero-padded spectrum |X(f)| = |sum x(t) exp(-j 2 pi f t) dt|."""
    size = 1 << int(np.ceil(np.log2(max(len(diff), 1.0 / (STEP_S * GRID_HZ)))))
    frequency = np.fft.rfftfreq(size, STEP_S)
    magnitude = np.abs(np.fft.rfft(diff, size)) * STEP_S
    return frequency, magnitude


def main_lobe_peak(frequency, magnitude, number):
    # The low band is skipped so that a differential step of the driver cannot pass for the carrier.
    floor = np.searchsorted(frequency, CARRIER_FLOOR_HZ)
    peak = floor + int(np.argmax(magnitude[floor:]))
    if peak == floor or magnitude[peak] <= 0:
        raise MeasureError(f"pulse {number}: no carrier above {CARRIER_FLOOR_HZ / 1e6:.0f} MHz")
    return peak


def level_crossing(frequency, magnitude, peak, level, direction, number):
    """Frequency where magnitude first falls to level, walking from peak."""
    index = peak
    while magnitude[index] > level:
        index += direction
        if not 0 < index < len(magnitude) - 1:
            raise MeasureError(f"pulse {number}: spectrum does not fall 10 dB below its peak")
    inner = index - direction
    fraction = (magnitude[inner] - level) / (magnitude[inner] - magnitude[index])
    return frequency[inner] + fraction * (frequency[index] - frequency[inner]), index


def next_extremum(magnitude, index, direction, maximum, floor, number):
    """Walk from index to the next local minimum (or maximum)."""
    while True:
        following = index + direction
        if not floor <= following < len(magnitude):
            raise MeasureError(f"pulse {number}: no first sidelobe found in the spectrum")
        climbing = magnitude[following] > magnitude[index]
        if climbing != maximum:
            return index
        index = following


def require_carrier(pulse):
    swing = np.max(np.abs(pulse.diff - np.median(pulse.diff)))
    if swing < CARRIER_FLOOR_V:
        raise MeasureError(f"pulse {pulse.number}: no carrier, the difference moves {swing * 1e3:.3f} mV at most")


def spectral_figures(pulse):
    require_carrier(pulse)
    frequency, magnitude = spectrum(pulse.diff)
    peak = main_lobe_peak(frequency, magnitude, pulse.number)
    floor = np.searchsorted(frequency, CARRIER_FLOOR_HZ)
    pulse.centre_hz = frequency[peak]

    # -10 dB bandwidth, 10 dB in power
    level = magnitude[peak] / np.sqrt(10.0)
    low, low_index = level_crossing(frequency, magnitude, peak, level, -1, pulse.number)
    high, high_index = level_crossing(frequency, magnitude, peak, level, +1, pulse.number)
    pulse.bandwidth_hz = high - low

    # first sidelobes, beyond the nulls
    # The walk to each null starts at the -10 dB point, so a ripple on the flat top of the
    # main lobe cannot pass for a null.
    sidelobes = []
    for direction, start in ((-1, low_index), (+1, high_index)):
        null = next_extremum(magnitude, start, direction, False, floor, pulse.number)
        sidelobes.append(magnitude[next_extremum(magnitude, null, direction, True, floor, pulse.number)])
    pulse.sidelobe_db = 20 * np.log10(max(sidelobes) / magnitude[peak])


def phase_at(pulse, frequency):
    """Phase of the fundamental at frequency, with time zero at the pulse's own ON edge."""
    delay = pulse.time - pulse.edge
    return np.angle(np.sum(pulse.diff * np.exp(-2j * np.pi * frequency * delay)))


def envelope(pulse):
    """|analytic signal| after a zero-phase Gaussian band-pass, -3 dB at centre +- 1 GHz."""
    pad = 2048
    padded = np.concatenate([np.zeros(pad), pulse.diff, np.zeros(pad)])
    frequency = np.fft.rfftfreq(len(padded), STEP_S)
    sigma = ENVELOPE_HALF_BAND_HZ / np.sqrt(np.log(2.0))
    gain = np.exp(-0.5 * ((frequency - pulse.centre_hz) / sigma) ** 2)
    filtered = np.fft.irfft(np.fft.rfft(padded) * gain, len(padded))
    return np.abs(signal.hilbert(filtered))[pad:-pad]


def rise_figures(pulse):
    magnitude = envelope(pulse)

    # reference: median over the middle third of ON high
    length = pulse.fall - pulse.edge
    middle = (pulse.time >= pulse.edge + length / 3) & (pulse.time <= pulse.edge + 2 * length / 3)
    if np.count_nonzero(middle) < 3:
        raise MeasureError(f"pulse {pulse.number}: ON high for only {length * 1e9:.3f} ns")
    target = 0.9 * np.median(magnitude[middle])
    if target <= 0:
        raise MeasureError(f"pulse {pulse.number}: no envelope while ON is high")

    # first 90% crossing at or after the edge, never before it
    first = np.searchsorted(pulse.time, pulse.edge)
    index = first + int(np.argmax(magnitude[first:] >= target))
    if index == first:
        pulse.rise90_s = 0.0
    else:
        fraction = (target - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
        pulse.rise90_s = pulse.time[index - 1] + fraction * STEP_S - pulse.edge


def bpsk_error_deg(pulses):
    """Worst |phase(DATA=1) - phase(DATA=0) - 180 deg| over every 1/0 pair, or NaN without a pair."""
    errors = []
    for one in (pulse for pulse in pulses if pulse.data == 1):
        for zero in (pulse for pulse in pulses if pulse.data == 0):
            common = (one.centre_hz + zero.centre_hz) / 2
            error = phase_at(one, common) - phase_at(zero, common) - np.pi
            errors.append(np.degrees(abs(np.angle(np.exp(1j * error)))))
    return max(errors) if errors else np.nan


def measure_record(path, data):
    return measure_records([path], data)


def measure_records(paths, data):
    """Figures over the pulses of every record in order, DATA values taken in the same order."""
    pulses = []
    for position, path in enumerate(paths):
        time, diff, on = load_record(path)
        remaining = data[len(pulses):]
        if position < len(paths) - 1:
            # every ON pulse of a record before the last takes a DATA value
            count = len(on_edges(time, on, path)[0])
            if count > len(remaining):
                raise MeasureError(f"{path}: {count} ON pulses, {len(remaining)} DATA values left for it")
            remaining = remaining[:count]
        if not remaining:
            raise MeasureError(f"{path}: no DATA value left for this record")
        for pulse in split_pulses(time, diff, on, remaining, path):
            pulse.number = len(pulses) + 1
            pulses.append(pulse)
    if len(pulses) < len(data):
        raise MeasureError(f"{len(pulses)} ON pulses in {len(paths)} records, {len(data)} DATA values given")
    for pulse in pulses:
        spectral_figures(pulse)
        rise_figures(pulse)
        pulse.peak_v = np.max(np.abs(pulse.diff))

    # worst case over pulses
    farthest = max(pulses, key=lambda pulse: abs(pulse.centre_hz - CHANNEL_HZ))
    return Record(
        pulses=pulses,
        centre_error_mhz=abs(farthest.centre_hz - CHANNEL_HZ) / 1e6,
        centre_mhz=farthest.centre_hz / 1e6,
        bandwidth_mhz=min(pulse.bandwidth_hz for pulse in pulses) / 1e6,
        sidelobe_dbc=max(pulse.sidelobe_db for pulse in pulses),
        rise90_ns=max(pulse.rise90_s for pulse in pulses) * 1e9,
        peak_diff_mv=min(pulse.peak_v for pulse in pulses) * 1e3,
        bpsk_error_deg=bpsk_error_deg(pulses),
    )


def figure_lines(record):
    lines = [
        ("centre_error_mhz", record.centre_error_mhz, "{:.3f}"),
        ("rise90_ns", record.rise90_ns, "{:.4f}"),
        ("bpsk_error_deg", record.bpsk_error_deg, "{:.3f}"),
        ("sidelobe_dbc", record.sidelobe_dbc, "{:.3f}"),
        ("peak_diff_mv", record.peak_diff_mv, "{:.2f}"),
        ("centre_mhz", record.centre_mhz, "{:.3f}"),
        ("bandwidth_mhz", record.bandwidth_mhz, "{:.2f}"),
    ]
    data = {pulse.data for pulse in record.pulses}
    output = []
    for name, value, form in lines:
        if name == "bpsk_error_deg" and data != {0, 1}:
            continue
        if not np.isfinite(value):
            raise MeasureError(f"{name} could not be measured")
        output.append(f"{name} = {form.format(value)}")
    return output


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def arguments(program, description, argv, signoff):
    parser = Parser(prog=program, description=description)
    parser.add_argument("raw", nargs="?", help="ngspice raw file, binary or ASCII")
    parser.add_argument("--data", default="1,0", help="DATA value of each pulse in order (default 1,0)")
    if signoff:
        parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR/pulse.raw")
        parser.add_argument("--records", default="pulse.raw",
                            help="with --signoff, comma-separated records in $SIGNOFF_DIR, read in order")
    options = parser.parse_args(argv)

    if signoff and options.signoff:
        if options.raw:
            raise MeasureError("give either RAW or --signoff, not both")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("--signoff needs SIGNOFF_DIR in the environment")
        names = [name for name in options.records.split(",") if name]
        if not names:
            raise MeasureError(f"--records names no record, got {options.records!r}")
        return [os.path.join(folder, name) for name in names], parse_data(options.data)
    if not options.raw:
        raise MeasureError("no raw file given")
    return [options.raw], parse_data(options.data)


def run(program, body, argv):
    """Run body(argv) and turn every failure into one line on stderr and exit status 1."""
    try:
        lines = body(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{program}: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def pulse_figures(argv):
    paths, data = arguments("measure.pulse", "Pulse bench figures from ngspice records.", argv, signoff=True)
    return figure_lines(measure_records(paths, data))


if __name__ == "__main__":
    sys.exit(run("measure.pulse", pulse_figures, sys.argv[1:]))
