# ngspice raw files

import re

import numpy as np


class RawError(ValueError):
    pass


WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


def _name(text):
    match = WRAPPED.match(text)
    return (match.group(1) if match else text).lower()


def read(path):
    """Every plot of a binary or ascii raw file, as a list of {vector name: array}."""
    data = open(path, "rb").read()
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawError(f"{path}: cut off in the header of plot {len(plots) + 1}")
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Variables:"):
                count = _count(header, "No. Variables", path)
                for _ in range(count):
                    end = data.find(b"\n", position)
                    if end < 0:
                        raise RawError(f"{path}: cut off in the variables of plot {len(plots) + 1}")
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise RawError(f"{path}: garbled variable line in plot {len(plots) + 1}")
                    names.append(_name(fields[1]))
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        rows, count = _count(header, "No. Points", path), len(names)
        complex_values = "complex" in header.get("Flags", "")
        if line.startswith("Binary:"):
            width = 16 if complex_values else 8
            size = rows * count * width
            if position + size > len(data):
                raise RawError(f"{path}: plot {len(plots) + 1} holds fewer than its {rows} points")
            values = np.frombuffer(data, dtype="<f8", count=rows * count * (2 if complex_values else 1), offset=position)
            position += size
            if complex_values:
                values = values[0::2] + 1j * values[1::2]
            values = values.reshape(rows, count)
        else:
            values, position = _ascii(data, position, rows, count, complex_values, path, len(plots) + 1)
        plots.append({"name": header.get("Plotname", ""), **{name: values[:, index].copy() for index, name in enumerate(names)}})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no readable '{key}' in a plot header") from None


def _ascii(data, position, rows, count, complex_values, path, plot):
    values = np.zeros((rows, count), dtype=complex if complex_values else float)
    tokens = []
    while len(tokens) < rows * (count + 1):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").strip()
        if not line and end == len(data):
            raise RawError(f"{path}: plot {plot} holds fewer than its {rows} points")
        position = end + 1
        if line.startswith("Title:") or line.startswith("Plotname:"):
            raise RawError(f"{path}: plot {plot} holds fewer than its {rows} points")
        tokens.extend(line.split())
    for row in range(rows):
        fields = tokens[row * (count + 1) + 1:(row + 1) * (count + 1)]
        for index, text in enumerate(fields):
            if complex_values:
                real, _, imaginary = text.partition(",")
                values[row, index] = complex(float(real), float(imaginary or 0))
            else:
                values[row, index] = float(text)
    return values, position
