import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()

    header, body, encoding = _split_header(data, path)
    names, points, complex_data = _parse_header(header, path)

    if encoding == "binary":
        values = _binary_values(body, len(names), points, complex_data, path)
    else:
        values = _ascii_values(body, len(names), points, complex_data, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in the data")

    return {name: values[:, i].copy() for i, name in enumerate(names)}


def find_vector(vectors, *names):
    for name in names:
        if name in vectors:
            return vectors[name]
    wanted = " or ".join(names)
    present = ", ".join(vectors)
    raise RawFileError(f"no vector named {wanted} (file holds {present})")


def _split_header(data, path):
    lines = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        try:
            line = data[position:end].decode("utf-8")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: unreadable header line {len(lines) + 1}") from None
        position = end + 1
        marker = line.strip()
        if marker == "Binary:":
            return lines, data[position:], "binary"
        if marker == "Values:":
            return lines, data[position:], "ascii"
        lines.append(line)


def _parse_header(lines, path):
    fields = {}
    variables = None
    for number, line in enumerate(lines, 1):
        if variables is not None and line[:1] in ("\t", " "):
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {number}: {line!r}")
        key = key.strip()
        if key == "Variables":
            variables = []
        elif key in fields:
            raise RawFileError(f"{path}: header field {key!r} given twice")
        else:
            fields[key] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no {key!r} field")
    if variables is None:
        raise RawFileError(f"{path}: header has no variable list")

    flags = fields["Flags"].split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: data must be either real or complex (flags {fields['Flags']!r})")

    count = _count(fields["No. Variables"], "No. Variables", path)
    points = _count(fields["No. Points"], "No. Points", path)
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: empty plot ({count} variables, {points} points)")
    if len(variables) != count:
        raise RawFileError(f"{path}: {len(variables)} variables listed, header says {count}")

    names = []
    for i, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(i):
            raise RawFileError(f"{path}: garbled variable entry {' '.join(entry)!r}")
        names.append(entry[1])
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name is listed twice")

    return names, points, "complex" in flags


def _count(text, key, path):
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{path}: {key} is not a whole number: {text!r}") from None


def _binary_values(body, count, points, complex_data, path):
    width = 16 if complex_data else 8
    expected = width * count * points
    if len(body) < expected:
        raise RawFileError(f"{path}: truncated, {len(body)} of {expected} data bytes")
    if len(body) > expected:
        raise RawFileError(f"{path}: {len(body) - expected} bytes past the declared points")
    return np.frombuffer(body, dtype="<c16" if complex_data else "<f8").reshape(points, count)


def _ascii_values(body, count, points, complex_data, path):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ASCII bytes in the values section") from None

    expected = (count + 1) * points
    if len(tokens) != expected:
        raise RawFileError(f"{path}: {len(tokens)} value tokens, {expected} expected "
                           f"for {points} points of {count} variables")

    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    for i, index in enumerate(rows[:, 0]):
        if index != str(i):
            raise RawFileError(f"{path}: point {i} is numbered {index!r}")

    try:
        if complex_data:
            return np.array([[_complex(token) for token in row] for row in rows[:, 1:]])
        return rows[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from None


def _complex(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(f"{token!r} is not a complex value")
    return complex(float(real), float(imaginary))
