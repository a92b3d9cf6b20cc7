"""Carrier cycles, spectral peak and differential peak of pulses at the antenna, the worst pulse
of each record."""

import os
import sys

import numpy as np

from measure.pulse import CARRIER_FLOOR_V, Parser, crossings, load_record, run, spectrum, split_pulses
from measure.rawfile import MeasureError

# a lobe counts once the difference passes this share of its peak
LOBE_SHARE = 0.3

# the last lobes leave after ON falls
TAIL_S = 1e-9

# the spectral peak is looked for above a differential step's band
SPECTRUM_FLOOR_HZ = 100e6


def lobes(values, threshold):
    """Alternating runs beyond +-threshold; runs of one sign with no opposite run between count once."""
    signs = np.sign(values[np.abs(values) > threshold])
    if len(signs) == 0:
        return 0
    return 1 + int(np.count_nonzero(np.diff(signs)))


def pulse_figures(pulse):
    """Carrier cycles from ON rising to TAIL_S after ON falls, the spectral peak (None without a
    carrier) and the differential peak."""
    inside = (pulse.time >= pulse.edge) & (pulse.time <= pulse.fall + TAIL_S)
    if pulse.time[-1] < pulse.fall + TAIL_S:
        raise MeasureError(f"pulse {pulse.number}: the record ends before {TAIL_S * 1e9:.0f} ns after ON falls")
    values = pulse.diff[inside]
    peak = np.max(np.abs(values))

    # Below the floor there is no carrier, and a share of the simulator's noise would count as lobes.
    if peak < CARRIER_FLOOR_V:
        return 0.0, None, peak
    cycles = lobes(values, LOBE_SHARE * peak) / 2
    frequency, magnitude = spectrum(pulse.diff)
    floor = np.searchsorted(frequency, SPECTRUM_FLOOR_HZ)
    return cycles, frequency[floor + int(np.argmax(magnitude[floor:]))], peak


def cycles_figures(argv):
    parser = Parser(prog="measure.cycles")
    parser.add_argument("names", nargs="+", help="record names; each is read from NAME.raw")
    parser.add_argument("--signoff", action="store_true", help="read the records in $SIGNOFF_DIR")
    parser.add_argument("--folder", default=".", help="folder of the records without --signoff")
    options = parser.parse_args(argv)
    folder = options.folder
    if options.signoff:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("--signoff needs SIGNOFF_DIR in the environment")

    lines = []
    for name in options.names:
        path = os.path.join(folder, f"{name}.raw")
        time, diff, on = load_record(path)
        count = len(crossings(time, on, (on.max() + on.min()) / 2, rising=True))
        # a record of several pulses gives its worst: the fewest cycles, the lowest peak
        figures = [pulse_figures(pulse) for pulse in split_pulses(time, diff, on, [1] * count, path)]
        cycles, peak_hz, _ = min(figures, key=lambda figure: figure[0])
        lines.append(f"cycles_{name} = {cycles:.1f}")
        if peak_hz is not None:
            lines.append(f"spectral_peak_mhz_{name} = {peak_hz / 1e6:.1f}")
        lines.append(f"peak_diff_mv_{name} = {min(figure[2] for figure in figures) * 1e3:.2f}")
    return lines


if __name__ == "__main__":
    sys.exit(run("measure.cycles", cycles_figures, sys.argv[1:]))
