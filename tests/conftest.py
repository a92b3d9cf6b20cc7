"""Synthetic pulse records written as ngspice raw files."""

import pathlib
import sys

import numpy as np
from scipy import optimize

# Import the package from this work tree rather than any installed copy.
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CHANNEL_HZ = 4492.8e6
PULSE_S = 3e-9
SPACING_S = 6e-9
FIRST_EDGE_S = 1e-9
ON_EDGE_S = 100e-12
VDD = 1.8
COMMON_V = 0.9


def write_raw(path, time, vectors, binary=True):
    """Write time and named vectors as ngspice does with `write` (real transient data)."""
    names = ["time"] + list(vectors)
    table = np.column_stack([time] + [vectors[name] for name in vectors])
    header = [
        "Title: synthetic diegate pulse record",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for index, row in enumerate(table):
                lines.append(f" {index}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())
    return path


def uneven_time(stop, seed=1):
    """Time points with steps spread over 0.2 to 2.5 ps, as a simulator's varying step."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 2.5e-12, int(stop / 1.2e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def gated_sine(length=PULSE_S, phase_deg=0.0, frequency=CHANNEL_HZ, amplitude=0.3):
    """A cos(2 pi f t + phase) for 0 <= t < length, t from the ON edge."""
    def waveform(delay):
        inside = (delay >= 0) & (delay < length)
        return np.where(inside, amplitude * np.cos(2 * np.pi * frequency * delay + np.radians(phase_deg)), 0.0)
    return waveform


def ramped_square(ramp, frequency=CHANNEL_HZ, amplitude=0.3):
    """Square carrier with 20 ps edges, its amplitude rising linearly from 0 to full in ramp seconds."""
    # Edges that span several time points keep the interpolated carrier free of timing jitter.
    sharpness = 2.0 / (20e-12 * 2 * np.pi * frequency)

    def waveform(delay):
        inside = (delay >= 0) & (delay < PULSE_S)
        scale = np.clip(delay / ramp, 0.0, 1.0) if ramp > 0 else 1.0
        carrier = np.clip(sharpness * np.sin(2 * np.pi * frequency * delay), -1.0, 1.0)
        return np.where(inside, amplitude * scale * carrier, 0.0)
    return waveform


def pulse_record(path, waveforms, binary=True, drop=(), seed=1):
    """Raw file with one pulse per waveform, ON edges every SPACING_S from FIRST_EDGE_S."""
    edges = FIRST_EDGE_S + SPACING_S * np.arange(len(waveforms))
    time = uneven_time(edges[-1] + SPACING_S - 0.5e-9, seed)
    diff = np.zeros_like(time)
    on = np.zeros_like(time)
    for edge, waveform in zip(edges, waveforms):
        diff += waveform(time - edge)

        # ON trapezoid, half swing exactly at the edge
        rise = np.clip((time - edge) / ON_EDGE_S + 0.5, 0.0, 1.0)
        fall = np.clip((time - edge - PULSE_S) / ON_EDGE_S + 0.5, 0.0, 1.0)
        on += VDD * (rise - fall)
    vectors = {"v(outp)": COMMON_V + diff / 2, "v(outn)": COMMON_V - diff / 2, "v(on)": on}
    for name in drop:
        del vectors[name]
    return write_raw(path, time, vectors, binary)


def gated_sine_figures(length=PULSE_S, phase_deg=0.0, frequency=CHANNEL_HZ):
    """Centre, -10 dB bandwidth and first sidelobe (dB) of gated_sine, from its Fourier transform.

    X(f) = A/2 [exp(j phase) G(f - f0) + exp(-j phase) G(f + f0)] with G(v) = T exp(-j pi v T) sinc(v T).
    The second term, the image at -f0, moves the peak by a few MHz, so the plain sinc is not used.
    """
    phase = np.radians(phase_deg)

    def gate(offset):
        return length * np.exp(-1j * np.pi * offset * length) * np.sinc(offset * length)

    def magnitude(f):
        return np.abs(np.exp(1j * phase) * gate(f - frequency) + np.exp(-1j * phase) * gate(f + frequency))

    width = 1.0 / length
    centre = optimize.minimize_scalar(
        lambda f: -magnitude(f), bounds=(frequency - width / 4, frequency + width / 4),
        method="bounded", options={"xatol": 1e3}).x
    level = magnitude(centre) / np.sqrt(10.0)
    low = optimize.brentq(lambda f: magnitude(f) - level, centre - width, centre)
    high = optimize.brentq(lambda f: magnitude(f) - level, centre, centre + width)

    # first sidelobes lie between the first and second nulls, about 1/T and 2/T out
    offsets = np.linspace(width, 2 * width, 20001)
    sidelobe = max(magnitude(centre + offsets).max(), magnitude(centre - offsets).max())
    return centre, high - low, 20 * np.log10(sidelobe / magnitude(centre))
