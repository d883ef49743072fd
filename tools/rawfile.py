"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(ValueError):
    pass


def _parse_header(lines, path):
    header = {}
    variables = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                if index >= len(lines):
                    raise RawFileError(f"{path}: variable list cut short")
                fields = lines[index].split()
                index += 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: unreadable variable line {fields!r}")
                variables.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return header, variables, line.split(":")[0], index
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        elif line.strip():
            raise RawFileError(f"{path}: unexpected header line {line!r}")
    raise RawFileError(f"{path}: no Binary: or Values: section")


def read_raw(path):
    """Return the first plot of an ngspice raw file as {name: array}."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    # header is text up to the data marker
    marker = None
    for word in (b"Binary:\n", b"Values:\n"):
        position = data.find(word)
        if position >= 0 and (marker is None or position < marker[0]):
            marker = (position, word)
    if marker is None:
        raise RawFileError(f"{path}: no Binary: or Values: section")
    header_end = marker[0] + len(marker[1])
    try:
        header_text = data[:header_end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    header, variables, kind, _ = _parse_header(header_text.splitlines(), path)

    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: no point count") from error
    if points <= 0:
        raise RawFileError(f"{path}: no points")
    count = len(variables)

    body = data[header_end:]
    if kind == "Binary":
        width = 16 if is_complex else 8
        need = points * count * width
        if len(body) < need:
            raise RawFileError(f"{path}: truncated, {len(body)} of {need} data bytes")
        values = np.frombuffer(body[:need], dtype="<f8")
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table = _read_ascii_values(body.decode("ascii", "replace"), points, count, is_complex, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")
    return {name: table[:, column].copy() for column, name in enumerate(variables)}


def _read_ascii_values(text, points, count, is_complex, path):
    tokens = text.split()
    dtype = complex if is_complex else float
    table = np.zeros((points, count), dtype=dtype)
    position = 0
    for point in range(points):
        if position >= len(tokens) or tokens[position] != str(point):
            raise RawFileError(f"{path}: point {point} missing or out of order")
        position += 1
        for column in range(count):
            if position >= len(tokens):
                raise RawFileError(f"{path}: truncated at point {point}")
            token = tokens[position]
            position += 1
            try:
                if is_complex:
                    real, imaginary = token.split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(token)
            except ValueError as error:
                raise RawFileError(f"{path}: unreadable value {token!r} at point {point}") from error
    return table
