"""Reader for ngspice ASCII raw files (`set filetype=ascii` then `write`)."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_raw(path):
    """Return the plots of an ASCII raw file as a list of dicts name -> array.

    Each plot also carries its name under the key "__plot__". Names are lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue
        plot, i = _read_plot(path, lines, i)
        plots.append(plot)
    if not plots:
        raise MeasurementError(f"{path}: no plot found (not an ASCII raw file)")
    return plots


def _header_value(path, lines, i, key):
    if i >= len(lines) or not lines[i].startswith(key):
        raise MeasurementError(f"{path}: expected '{key}' at line {i + 1}")
    return lines[i][len(key):].strip()


def _read_plot(path, lines, i):
    i += 1
    header = {}
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, value = lines[i].partition(":")
        header[key.strip()] = value.strip()
        i += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: raw header lacks variable or point count") from None
    is_complex = "complex" in header.get("Flags", "")
    i += 1
    names = []
    for k in range(count):
        fields = lines[i + k].split() if i + k < len(lines) else []
        if len(fields) < 3 or fields[0] != str(k):
            raise MeasurementError(f"{path}: garbled variable line {i + k + 1}")
        names.append(fields[1].lower())
    i += count
    _header_value(path, lines, i, "Values:")
    i += 1
    data = np.empty((points, count), dtype=complex if is_complex else float)
    for p in range(points):
        values = []
        while len(values) < count + 1:
            if i >= len(lines):
                raise MeasurementError(f"{path}: file ends inside point {p}")
            values.extend(lines[i].split())
            i += 1
        try:
            if int(values[0]) != p:
                raise ValueError
            data[p] = [_number(v, is_complex) for v in values[1:count + 1]]
        except ValueError:
            raise MeasurementError(f"{path}: garbled values at point {p}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    plot = {name: data[:, k] for k, name in enumerate(names)}
    plot["__plot__"] = header.get("Plotname", "")
    return plot, i


def _number(text, is_complex):
    if not is_complex:
        return float(text)
    real, _, imaginary = text.partition(",")
    return complex(float(real), float(imaginary or 0.0))
