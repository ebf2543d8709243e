"""Reader for ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return a list of plots, each a dict with 'title', 'plotname', 'names' and 'data' (name -> array)."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def vectors(path, plotname=None):
    """Data of the last plot (or the last one whose plotname starts with plotname)."""
    plots = read_raw(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot["plotname"].lower().startswith(plotname.lower())]
        if not plots:
            raise RawFileError(f"{path}: no plot named {plotname}")
    return plots[-1]["data"]


def _read_line(blob, offset, path):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header cut short")
    return blob[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(blob, offset, path):
    header = {}
    names = []
    while True:
        line, offset = _read_line(blob, offset, path)
        if ":" not in line:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                line, offset = _read_line(blob, offset, path)
                fields = line.split()
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unparsed variable line {line!r}")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1
    if key == "binary":
        size = points * count * width * 8
        if offset + size > len(blob):
            raise RawFileError(f"{path}: binary data cut short ({len(blob) - offset} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        offset += size
        values = values.reshape(points, count * width)
    else:
        values, offset = _read_ascii(blob, offset, points, count, is_complex, path)

    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    data = {name.lower(): values[:, index].copy() for index, name in enumerate(names)}
    plot = {"title": header.get("title", ""), "plotname": header.get("plotname", ""), "names": names, "data": data}
    return plot, offset


def _read_ascii(blob, offset, points, count, is_complex, path):
    width = 2 if is_complex else 1
    values = np.zeros((points, count * width))
    for point in range(points):
        for variable in range(count):
            line, offset = _read_line(blob, offset, path)
            fields = line.split()
            if variable == 0:
                if not fields or int(fields[0]) != point:
                    raise RawFileError(f"{path}: point {point} out of order")
                fields = fields[1:]
            text = fields[0] if fields else ""
            try:
                parts = [float(part) for part in text.split(",")]
            except ValueError as error:
                raise RawFileError(f"{path}: unparsed value {text!r}") from error
            if len(parts) != width:
                raise RawFileError(f"{path}: value {text!r} has the wrong width")
            values[point, variable * width:(variable + 1) * width] = parts
    return values, offset
