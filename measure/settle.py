"""Start-up settling of the ring's supply current, from the diegate bias bench records."""

import os
import re
import sys

import numpy as np

from measure.pulse import Parser, crossings, run
from measure.rawfile import MeasureError, find_vector, read_raw

# settled band around the final value
BAND = 0.002

# final value: the cycles from this delay after PDB rises
REFERENCE_DELAY_S = 200e-9
REFERENCE_CYCLES = 8

# least swing that counts as switching
SWING_V = 0.1

SIGNOFF_RECORDS = ("bias_code0.raw", "bias_code127.raw")


def load_record(path):
    """Time, v(pdb), v(cp) and the core's supply current, with repeated time points dropped."""
    _, vectors = read_raw(path)
    if "time" not in vectors:
        raise MeasureError(f"{path}: not a transient record (no time vector)")
    time = vectors["time"]
    pdb = find_vector(vectors, "v(pdb)", path)
    clock = find_vector(vectors, "v(cp)", path)
    current = find_vector(vectors, "core_current", path)

    step = np.diff(time)
    if len(time) < 2 or np.any(step < 0):
        raise MeasureError(f"{path}: time vector does not increase")
    keep = np.concatenate([[True], step > 0])
    return time[keep], pdb[keep], clock[keep], current[keep]


def rising_edge(time, values, name, path):
    """First rising crossing of half the swing."""
    swing = values.max() - values.min()
    if swing < SWING_V:
        raise MeasureError(f"{path}: {name} never switches (swing {swing:.3g} V)")
    rises = crossings(time, values, values.min() + swing / 2, rising=True)
    if len(rises) == 0:
        raise MeasureError(f"{path}: {name} never rises")
    return rises[0]


def cycle_bounds(time, clock, edge, path):
    """Rising crossings of v(cp) after PDB rises, at the middle of its settled swing.

    The level comes from the record from REFERENCE_DELAY_S after PDB on, since v(cp) ramps
    up from 0 V with the core's supply and a level from the whole record misses the ring.
    """
    settled = time >= edge + REFERENCE_DELAY_S
    if np.count_nonzero(settled) < 10:
        raise MeasureError(f"{path}: no record from {REFERENCE_DELAY_S * 1e9:.0f} ns after PDB rises")
    swing = clock[settled].max() - clock[settled].min()
    if swing < SWING_V:
        raise MeasureError(f"{path}: no ring cycles, v(cp) swings {swing:.3g} V after PDB rises")
    bounds = crossings(time, clock, clock[settled].min() + swing / 2, rising=True)
    bounds = bounds[bounds > edge]
    if len(bounds) < 2:
        raise MeasureError(f"{path}: no ring cycles, v(cp) rises {len(bounds)} times after PDB rises")
    return bounds


def cycle_averages(time, current, bounds):
    """Mean current over each cycle, by the trapezoid rule on the record's own points."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    index = np.searchsorted(time, bounds, side="right") - 1
    level = np.interp(bounds, time, current)
    charge_at = charge[index] + (bounds - time[index]) * (current[index] + level) / 2
    return np.diff(charge_at) / np.diff(bounds)


def settle_time(path):
    """Seconds from PDB rising to the end of the last cycle outside the band.

    With no cycle outside, the start of the first cycle: the current before it is not measured.
    """
    time, pdb, clock, current = load_record(path)
    edge = rising_edge(time, pdb, "v(pdb)", path)
    if time[-1] < edge + REFERENCE_DELAY_S:
        raise MeasureError(
            f"{path}: record ends {(time[-1] - edge) * 1e9:.1f} ns after PDB rises, "
            f"the final value needs {REFERENCE_DELAY_S * 1e9:.0f} ns")
    bounds = cycle_bounds(time, clock, edge, path)
    averages = cycle_averages(time, current, bounds)

    # final value, the first cycles that start 200 ns after PDB
    reference = np.flatnonzero(bounds[:-1] >= edge + REFERENCE_DELAY_S)[:REFERENCE_CYCLES]
    if len(reference) < REFERENCE_CYCLES:
        raise MeasureError(
            f"{path}: {len(reference)} ring cycles from {REFERENCE_DELAY_S * 1e9:.0f} ns after PDB rises "
            f"to the end of the record, {REFERENCE_CYCLES} needed for the final value")
    final = np.mean(averages[reference])
    if final <= 0:
        raise MeasureError(f"{path}: no current in the core's supply branch (final value {final:.3g} A)")

    # cycles up to the end of the reference window
    considered = averages[:reference[-1] + 1]
    outside = np.flatnonzero(np.abs(considered - final) > BAND * final)
    if len(outside) == 0:
        return bounds[0] - edge
    return bounds[outside[-1] + 1] - edge


def labels(paths):
    """Figure label of each record: its file name without "bias_" and the extension."""
    names = [re.sub(r"\W", "_", re.sub(r"^bias_", "", os.path.splitext(os.path.basename(path))[0])) for path in paths]
    if len(set(names)) < len(names) or not all(names):
        names = [f"file{number}" for number in range(1, len(paths) + 1)]
    return names


def settle_figures(argv):
    parser = Parser(prog="measure.settle", description="Bias start-up settling from the bias bench records.")
    parser.add_argument("raw", nargs="*", help="ngspice raw files, binary or ASCII")
    parser.add_argument("--signoff", action="store_true",
                        help="read " + " and ".join(SIGNOFF_RECORDS) + " in $SIGNOFF_DIR")
    options = parser.parse_args(argv)

    if options.signoff:
        if options.raw:
            raise MeasureError("give either RAW files or --signoff, not both")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("--signoff needs SIGNOFF_DIR in the environment")
        options.raw = [os.path.join(folder, name) for name in SIGNOFF_RECORDS]
    if not options.raw:
        raise MeasureError("no raw file given")

    times = [settle_time(path) * 1e9 for path in options.raw]
    lines = [f"settle_ns = {max(times):.3f}"]
    lines += [f"settle_{label}_ns = {value:.3f}" for label, value in zip(labels(options.raw), times)]
    return lines


if __name__ == "__main__":
    sys.exit(run("measure.settle", settle_figures, sys.argv[1:]))
