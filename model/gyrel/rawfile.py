"""Reader for ngspice raw files, binary and ASCII."""

import re
from pathlib import Path

import numpy as np

_FIELDS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points",
           "dimensions", "option", "options", "variables", "values", "binary"}
_FLAGS = {"real", "complex", "forward", "padded", "unpadded", "double"}


class RawFileError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


def _canonical(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    node = re.fullmatch(r"v\(([^,()]+)\)", name)
    return node.group(1) if node else name


class Plot:
    """One analysis of a raw file, one vector a variable."""

    def __init__(self, title, name, variables, data):
        self.title = title
        self.name = name
        self.variables = variables
        self._data = data
        self._data.flags.writeable = False
        self._index = {}
        for position, variable in enumerate(variables):
            self._index.setdefault(_canonical(variable), position)

    @property
    def is_complex(self):
        return np.iscomplexobj(self._data)

    @property
    def points(self):
        return self._data.shape[1]

    def vector(self, name):
        """Vector by name, case-insensitive, as "out", "v(out)", "i(v1)" or "v1#branch"."""
        position = self._index.get(_canonical(name))
        if position is None:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}, which holds {', '.join(self.variables)}")
        return self._data[position]

    @property
    def scale(self):
        """The first vector (time, frequency or sweep), always real."""
        return self._data[0].real

    @property
    def time(self):
        """The scale of a transient plot. Other plots raise KeyError."""
        if _canonical(self.variables[0]) != "time":
            raise KeyError(f"plot {self.name!r} has scale {self.variables[0]!r}, not time")
        return self.scale

    def until(self, stop):
        """A transient plot cut after the last point at or before stop (s)."""
        time = self.time
        if not time[0] <= stop:
            raise ValueError(f"plot {self.name!r} starts at {time[0]:g} s, after {stop:g} s")
        keep = int(np.searchsorted(time, stop, side="right"))
        return Plot(self.title, self.name, self.variables, self._data[:, :keep].copy())


def _line(path, content, position):
    if position >= len(content):
        raise RawFileError(path, "file ends inside a header")
    end = content.find(b"\n", position)
    end = len(content) if end < 0 else end
    try:
        text = content[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(path, f"header line at byte {position} is not text") from None
    return text.rstrip("\r"), end + 1


def _number(path, fields, key):
    if key not in fields:
        raise RawFileError(path, f"header has no {key!r} line")
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(path, f"cannot read {key!r} from {fields[key]!r}") from None


def _read_header(path, content, position):
    fields, variables = {}, []
    while True:
        line, position = _line(path, content, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _FIELDS:
            raise RawFileError(path, f"cannot parse header line {line!r}")
        if key in ("values", "binary"):
            return fields, variables, key, position
        if key == "variables":
            for index in range(_number(path, fields, "no. variables")):
                line, position = _line(path, content, position)
                words = line.split()
                if len(words) < 3 or words[0] != str(index):
                    raise RawFileError(path, f"cannot parse variable line {line!r}")
                variables.append(words[1])
        else:
            fields[key] = value.strip()


def _read_plot(path, content, position):
    fields, variables, kind, position = _read_header(path, content, position)
    if "plotname" not in fields:
        raise RawFileError(path, "header has no Plotname line")
    name = fields["plotname"]
    points = _number(path, fields, "no. points")
    if not variables:
        raise RawFileError(path, f"plot {name!r} lists no variables")
    if points < 1:
        raise RawFileError(path, f"plot {name!r} has no points, so its run stopped early")
    flags = set(fields.get("flags", "real").lower().split())
    if flags - _FLAGS:
        raise RawFileError(path, f"unknown flags {fields['flags']!r} in plot {name!r}")
    width = 2 if "complex" in flags else 1
    columns = len(variables) * width

    # Binary blocks are little-endian doubles, point by point.
    if kind == "binary":
        size = points * columns * 8
        block = content[position:position + size]
        if len(block) < size:
            raise RawFileError(path, f"data of plot {name!r} is cut short ({len(block)} of {size} bytes)")
        table = np.frombuffer(block, "<f8").reshape(points, columns)
        position += size
        if content[position:].strip() and not content.startswith(b"Title:", position):
            raise RawFileError(path, f"data of plot {name!r} runs past its {points} points")

    # ASCII points are an index followed by the values, complex ones as "re,im".
    else:
        end = content.find(b"\nTitle:", position)
        end = len(content) if end < 0 else end + 1
        words = content[position:end].replace(b",", b" ").split()
        if len(words) != points * (columns + 1):
            raise RawFileError(path, f"plot {name!r} holds {len(words)} numbers where its header "
                                     f"gives {points} points of {columns + 1}")
        try:
            table = np.array(words).reshape(points, columns + 1).astype(float)
        except ValueError as error:
            raise RawFileError(path, f"unreadable value in plot {name!r} ({error})") from None
        if np.any(table[:, 0] != np.arange(points)):
            raise RawFileError(path, f"point numbers of plot {name!r} are out of sequence")
        table = table[:, 1:]
        position = end

    if width == 2:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return Plot(fields.get("title", ""), name, variables, np.ascontiguousarray(table.T)), position


def read(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, error.strerror or str(error)) from None
    if not content.startswith(b"Title:"):
        raise RawFileError(path, "not an ngspice raw file (no Title line at the start)")

    plots, position = [], 0
    while content[position:].strip():
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    return plots


def read_last(path):
    """The last plot of a raw file."""
    return read(path)[-1]


def time_so_far(path, header_bytes=65536):
    """Simulated time of the last whole point of a binary transient raw file that ngspice may still
    be writing, or None before the file or its header is complete.

    ngspice -r writes "No. Points: 0" at the start and the points as it goes, so the count comes from
    the file's size. Only the first plot is read. A file that is not a transient raises RawFileError.
    """
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(header_bytes)
            if not head.startswith(b"Title:"):
                if b"Title:".startswith(head):
                    return None
                raise RawFileError(path, "not an ngspice raw file (no Title line at the start)")
            if b"\nBinary:\n" not in head and b"\nValues:\n" not in head:
                if len(head) < header_bytes:
                    return None
                raise RawFileError(path, f"no data within the first {header_bytes} bytes")
            fields, variables, kind, position = _read_header(path, head, 0)
            if kind != "binary":
                raise RawFileError(path, "only a binary raw file can be read while it is written")
            if not variables or _canonical(variables[0]) != "time":
                raise RawFileError(path, "the first plot is not a transient")
            flags = set(fields.get("flags", "real").lower().split())
            size = len(variables) * 8 * (2 if "complex" in flags else 1)
            written = (path.stat().st_size - position) // size
            finished = _number(path, fields, "no. points")
            if finished:
                written = min(written, finished)
            if written < 1:
                return None
            stream.seek(position + (written - 1) * size)
            return float(np.frombuffer(stream.read(8), "<f8")[0])
    except FileNotFoundError:
        return None
    except OSError as error:
        raise RawFileError(path, error.strerror or str(error)) from None
