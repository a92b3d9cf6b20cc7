"""Damaged raw records, which the reader must refuse; tests/test_rawfile.py writes them.

Each record starts from one small intact record of a gated cosine in ngspice's raw format.
"""

import numpy as np

TITLE = "Title: damaged record from tests/cases/write_damaged.py"
POINTS = 300


def intact(binary, names=("v(outp)", "v(outn)", "v(on)")):
    time = np.linspace(0.0, 4e-9, POINTS)
    carrier = 0.15 * np.cos(2 * np.pi * 4.4928e9 * (time - 1e-9)) * (time >= 1e-9)
    columns = {"v(outp)": 0.9 + carrier, "v(outn)": 0.9 - carrier, "v(on)": 1.8 * (time >= 1e-9)}
    header = [
        TITLE,
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {POINTS}",
        "Variables:",
        "\t0\ttime\ttime",
    ] + [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([time] + [columns[name] for name in names])
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    lines = header + ["Values:"]
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def garbage():
    noise = np.random.default_rng(3).integers(0, 256, 2000, dtype=np.uint8).tobytes()
    return ("garbage from tests/cases/write_damaged.py\n").encode() + noise


def bad_values(data):
    data = bytearray(data)
    start = data.index(b"Binary:\n") + 8
    data[start + 8000:start + 8064] = b"\xff" * 64
    return bytes(data)


def bad_text(data):
    start = data.index(b"Values:")
    return data[:start] + data[start:].replace(b"e-", b"x-", 1)


RECORDS = {
    "garbled.raw": lambda: garbage(),
    "garbled_header.raw": lambda: intact(True).replace(b"No. Points:", b"No. Points: x", 1),
    "garbled_values.raw": lambda: bad_values(intact(True)),
    "garbled_ascii.raw": lambda: bad_text(intact(False)),
    "truncated_binary.raw": lambda: intact(True)[:len(intact(True)) * 3 // 5],
    "truncated_ascii.raw": lambda: intact(False)[:len(intact(False)) * 3 // 5],
    "truncated_header.raw": lambda: intact(True)[:150],
    "empty.raw": lambda: b"",
    "no_on.raw": lambda: intact(True, ("v(outp)", "v(outn)")),
    "no_outp.raw": lambda: intact(True, ("v(outn)", "v(on)")),
    "no_outn.raw": lambda: intact(True, ("v(outp)", "v(on)")),
}

