# ---------------------------------------------------------------------------
# rawfile.py    ngspice raw-file reader
# ---------------------------------------------------------------------------

import dataclasses
import re

import numpy as np


class RawFileError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    name: str
    complex: bool
    names: list
    data: dict

    def __getitem__(self, name):
        key = name.lower()
        # ngspice writes a vector made by let under its type, as v(name) or i(name).
        key = next((one for one in (key, f"v({key})", f"i({key})") if one in self.data), key)
        if key not in self.data:
            raise KeyError(f"{name} is not in plot '{self.name}' (it holds {', '.join(self.names)})")
        return self.data[key]


def read(path):
    """Every plot in an ngspice raw file, binary or ASCII."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawFileError(f"{path} is empty")
    plots, offset = [], 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    return plots


def plot(path, kind):
    """The last plot whose name starts with kind (Transient, AC, DC, Operating)."""
    found = [one for one in read(path) if one.name.lower().startswith(kind.lower())]
    if not found:
        raise RawFileError(f"{path} has no {kind} plot")
    return found[-1]


def _read_plot(blob, offset, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header cut short")
        line = blob[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                words = blob[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        header[key.strip()] = value.strip()

    points = _count(header, "No. Points", path)
    flags = header.get("Flags", "").lower().split()
    is_complex = "complex" in flags
    if not names:
        raise RawFileError(f"{path}: no variables")
    if line.startswith("Binary:"):
        width = len(names) * (2 if is_complex else 1)
        size = points * width * 8
        if offset + size > len(blob):
            raise RawFileError(f"{path}: {points} points announced, data cut short")
        values = np.frombuffer(blob, dtype="<f8", count=points * width, offset=offset).reshape(points, width)
        offset += size
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, offset = _ascii_values(blob, offset, points, len(names), is_complex, path)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    data = {name: values[:, index] for index, name in enumerate(names)}
    return Plot(header.get("Plotname", ""), is_complex, names, data), offset


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no '{key}'") from None


NUMBER = re.compile(rb"\s*([-+0-9.eEinfa]+)(?:,([-+0-9.eEinfa]+))?")


def _ascii_values(blob, offset, points, count, is_complex, path):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[offset:].split(b"\n")
    used = 0
    try:
        for point in range(points):
            for index in range(count):
                while not lines[used].strip():
                    used += 1
                words = lines[used].split()
                used += 1
                text = words[-1] if index else words[1]
                if index == 0 and int(words[0]) != point:
                    raise RawFileError(f"{path}: point {point} is numbered {words[0].decode()}")
                real, _, imaginary = text.partition(b",")
                values[point, index] = complex(float(real), float(imaginary)) if is_complex else float(real)
    except (IndexError, ValueError) as error:
        raise RawFileError(f"{path}: ASCII data cut short or garbled ({error})") from None
    consumed = sum(len(line) + 1 for line in lines[:used])
    return values, offset + consumed
