"""Reader for ngspice raw files, binary and ascii, first plot only."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


_WRAPPED_NAME = re.compile(r"^[vi]\((.+)\)$")


def normalise_name(name):
    """Map `V(OSC)`, `v(osc)` and `osc` to `osc`, and `i(igen)` to `igen`."""
    name = name.strip().lower()
    match = _WRAPPED_NAME.match(name)
    if match:
        name = match.group(1).strip()
    return name


@dataclass
class RawPlot:
    path: Path
    title: str
    plotname: str
    names: list
    data: np.ndarray

    def vector(self, name):
        wanted = normalise_name(name)
        columns = [index for index, found in enumerate(self.names) if found == wanted]
        if not columns:
            listed = ", ".join(self.names)
            raise RawFileError(f"{self.path}: no vector '{wanted}' (the file has {listed})")
        if len(columns) > 1:
            raise RawFileError(f"{self.path}: more than one vector reads as '{wanted}'")
        return self.data[:, columns[0]]


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        text = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header holds bytes that are not text") from None
    return text, end + 1


def _header_count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a whole number: {header[key]!r}") from None
    if count < 1:
        raise RawFileError(f"{path}: '{key}' is {count}")
    return count


def _parse_ascii(body, variables, points, path):
    text = body.decode("ascii", errors="replace")
    tokens = []
    for line in text.splitlines():
        if line.strip().startswith("Title:"):
            break
        tokens.extend(line.split())

    width = variables + 1
    expected = points * width
    if len(tokens) < expected:
        found = len(tokens) // width
        raise RawFileError(f"{path}: truncated, {found} of {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: more values than {points} points of {variables} vectors")

    try:
        values = np.array([float(token) for token in tokens]).reshape(points, width)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return values[:, 1:]


def _parse_binary(body, variables, points, path):
    size = points * variables * 8
    if len(body) < size:
        found = len(body) // (variables * 8)
        raise RawFileError(f"{path}: truncated, {found} of {points} points")

    rest = body[size:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: unexpected bytes after the first plot")
    return np.frombuffer(body[:size], dtype="<f8").reshape(points, variables).copy()


def read_raw(path):
    """Return the first plot of an ngspice raw file as a RawPlot."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: empty file")

    # header lines up to the variable list
    header = {}
    position = 0
    while True:
        if position >= len(content):
            raise RawFileError(f"{path}: header ends before 'Variables:'")
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        if key.strip() == "Variables":
            break
        header[key.strip()] = value.strip()

    variables = _header_count(header, "No. Variables", path)
    points = _header_count(header, "No. Points", path)
    flags = header.get("Flags", "real").split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")

    # variable list
    names = []
    for expected_index in range(variables):
        if position >= len(content):
            raise RawFileError(f"{path}: variable list cut after {len(names)} of {variables}")
        line, position = _next_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(expected_index):
            raise RawFileError(f"{path}: unparsed variable line {line!r}")
        names.append(normalise_name(fields[1]))

    # data section
    line, position = _next_line(content, position, path)
    while not line.strip() and position < len(content):
        line, position = _next_line(content, position, path)
    section = line.strip()
    body = content[position:]
    if section == "Binary:":
        data = _parse_binary(body, variables, points, path)
    elif section == "Values:":
        data = _parse_ascii(body, variables, points, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    bad = ~np.isfinite(data)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawFileError(f"{path}: vector '{names[column]}' holds {data[point, column]} at point {point}")

    return RawPlot(path, header.get("Title", ""), header.get("Plotname", ""), names, data)
