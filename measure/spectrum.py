"""Spectrum summary of a pulse record, for reading at a terminal."""

import sys

import numpy as np

from measure.pulse import arguments, measure_record, run


def summary(argv):
    paths, data = arguments("measure.spectrum", "Spectrum summary of an ngspice pulse record.", argv, signoff=False)
    record = measure_record(paths[0], data)

    lines = [
        paths[0],
        "",
        "pulse  DATA  centre (MHz)  -10 dB bandwidth (MHz)  first sidelobe (dBc)",
    ]
    for pulse in record.pulses:
        lines.append(
            f"{pulse.number:5d}  {pulse.data:4d}  {pulse.centre_hz / 1e6:12.1f}"
            f"  {pulse.bandwidth_hz / 1e6:22.1f}  {pulse.sidelobe_db:20.2f}")

    if np.isnan(record.bpsk_error_deg):
        bpsk = "not measured, DATA holds one value only"
    else:
        bpsk = f"{record.bpsk_error_deg:8.2f} deg (worst DATA=1/DATA=0 pair)"
    lines += [
        "",
        f"-10 dB bandwidth  {record.bandwidth_mhz:8.1f} MHz (narrowest pulse)",
        f"first sidelobe    {record.sidelobe_dbc:8.2f} dBc (highest)",
        f"BPSK phase error  {bpsk}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run("measure.spectrum", summary, sys.argv[1:]))
