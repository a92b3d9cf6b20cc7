"""Reader for ngspice raw files, binary and ASCII, real data."""

import numpy as np


class MeasureError(Exception):
    """A record that cannot be measured."""


def read_raw(path):
    """Return (title, {name: array}) of the first plot in an ngspice raw file.

    Names are lower case as ngspice writes them, for example "time" and "v(outp)".
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not data.strip():
        raise MeasureError(f"{path}: empty raw file")

    # header lines up to the data marker
    header = {}
    names = []
    position = 0
    in_variables = False
    marker = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            marker = stripped
            break
        if in_variables and line[:1] in ("\t", " ") and stripped:
            fields = stripped.split()
            if len(fields) < 3:
                raise MeasureError(f"{path}: garbled variable line {stripped!r}")
            names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: not an ngspice raw file (header line {line[:40]!r})")
        header[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"
    if marker is None:
        raise MeasureError(f"{path}: not an ngspice raw file or truncated header (no Binary: or Values: line)")

    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a valid 'No. Variables' or 'No. Points'") from None
    if variable_count < 1 or point_count < 0 or len(names) != variable_count:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {header['no. variables']}")
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, expected a transient record")
    if point_count == 0:
        raise MeasureError(f"{path}: raw file holds no points")

    if marker == "Binary:":
        values, position = _binary_values(path, data, position, point_count, variable_count)
    else:
        values, position = _ascii_values(path, data, position, point_count, variable_count)

    # ngspice may append further plots, each starting with its own title
    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise MeasureError(f"{path}: {len(rest)} unexpected bytes after the data")

    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: garbled data (values that are not finite numbers)")
    return header.get("title", ""), {name: values[:, index] for index, name in enumerate(names)}


def _binary_values(path, data, position, point_count, variable_count):
    size = point_count * variable_count * 8
    if len(data) - position < size:
        raise MeasureError(
            f"{path}: truncated, {len(data) - position} data bytes for {point_count} points "
            f"of {variable_count} variables ({size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=point_count * variable_count, offset=position)
    return values.reshape(point_count, variable_count), position + size


def _ascii_values(path, data, position, point_count, variable_count):
    # each point is its index followed by one number per variable
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    needed = point_count * (variable_count + 1)
    if len(tokens) < needed:
        raise MeasureError(
            f"{path}: truncated, {len(tokens)} numbers for {point_count} points of {variable_count} variables")
    if len(tokens) > needed:
        raise MeasureError(f"{path}: garbled ASCII data ({len(tokens) - needed} numbers too many)")
    try:
        table = np.array(tokens, dtype=float).reshape(point_count, variable_count + 1)
    except ValueError:
        raise MeasureError(f"{path}: garbled ASCII data") from None
    if not np.array_equal(table[:, 0], np.arange(point_count)):
        raise MeasureError(f"{path}: garbled ASCII data (point indices out of order)")
    return table[:, 1:], end


def find_vector(vectors, name, path=""):
    """Vector by node name, accepting both "v(outp)" and "outp"."""
    name = name.lower()
    bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    for candidate in (name, f"v({bare})", bare):
        if candidate in vectors:
            return vectors[candidate]
    found = ", ".join(vectors) or "none"
    raise MeasureError(f"{path}: raw file has no vector {name} (found: {found})")
