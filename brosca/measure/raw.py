"""Reader for ngspice raw files (binary or ascii, real or complex, one or more plots)."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import RawError, VectorNotFound

_KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
_SINGLE_FIELDS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions"}
_REQUIRED_FIELDS = {
    "title": "Title",
    "plotname": "Plotname",
    "flags": "Flags",
    "no. variables": "No. Variables",
    "no. points": "No. Points",
}
_PLOT_START = re.compile(rb"\s*(title|plotname)\s*:", re.IGNORECASE)


@dataclass
class Plot:
    path: str
    title: str
    date: str
    plotname: str
    flags: tuple
    names: list
    types: dict = field(repr=False)
    vectors: dict = field(repr=False)
    dimensions: str = ""
    commands: list = field(default_factory=list, repr=False)
    options: list = field(default_factory=list, repr=False)

    @property
    def scale(self):
        return self.vectors[self.names[0].lower()]

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return name.lower() in self.vectors

    def get(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            present = ", ".join(self.names)
            raise VectorNotFound(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}' (it has: {present})"
            ) from None


def find_plot(plots, plotname):
    """Return the one plot whose plotname starts with `plotname`, ignoring case ("ac", "tran")."""
    wanted = plotname.lower()
    matches = [plot for plot in plots if plot.plotname.lower().startswith(wanted)]
    if len(matches) != 1:
        source = f"{plots[0].path}: " if plots else ""
        present = ", ".join(f"'{plot.plotname}'" for plot in plots) or "none"
        raise RawError(
            f"{source}expected exactly one plot named '{plotname}...',"
            f" found {len(matches)} (plots: {present})"
        )
    return matches[0]


def read_raw(path):
    """Read every plot of an ngspice raw file and return them as a list of Plot objects.

    Vector names are keyed in lower case. The frequency scale of an AC plot is returned
    real. Anything missing, truncated or garbled raises RawError, so a caller never sees
    part of a file.
    """
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror or error})") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    reader = _Reader(path, data)
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = reader.plot(position, len(plots) + 1)
        plots.append(plot)
    return plots


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def error(self, position, message):
        line = self.data.count(b"\n", 0, position) + 1
        return RawError(f"{self.path}: line {line}: {message}")

    def line(self, position, where):
        end = self.data.find(b"\n", position)
        if end < 0:
            raise self.error(position, f"file ends inside {where}")
        try:
            text = self.data[position:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise self.error(position, f"{where} holds a line that is not text") from None
        return text, end + 1

    def count(self, fields, key):
        text, position = fields[key]
        if not text.isdecimal():
            raise self.error(position, f"bad number '{text}' in {_REQUIRED_FIELDS[key]}")
        value = int(text)
        if value < 1:
            raise self.error(position, f"{_REQUIRED_FIELDS[key]} is {value}, so the plot is empty")
        return value

    def plot(self, position, number):
        where = f"the header of plot {number}"
        fields = {}
        commands = []
        options = []
        variables = None
        data_kind = None

        # header up to Binary: or Values:
        while data_kind is None:
            start = position
            line, position = self.line(position, where)
            if not line.strip():
                continue
            key, colon, rest = line.partition(":")
            key = key.strip().lower()
            rest = rest.strip()
            if not colon or not key:
                raise self.error(start, f"unexpected line '{line[:60]}' in {where}")

            if key == "command":
                commands.append(rest)
            elif key == "option":
                options.append(rest)
            elif key in _SINGLE_FIELDS:
                if key in fields:
                    raise self.error(start, f"second '{line.partition(':')[0]}:' line in {where}")
                fields[key] = (rest, start)
            elif key == "variables":
                if variables is not None:
                    raise self.error(start, f"second 'Variables:' line in {where}")
                if "no. variables" not in fields:
                    message = f"header field missing: 'No. Variables:' before 'Variables:' in {where}"
                    raise self.error(start, message)
                count = self.count(fields, "no. variables")
                variables, position = self.variables(position, rest, start, count, where)
            elif key in ("binary", "values"):
                if rest:
                    raise self.error(start, f"unexpected text after '{key}:' in {where}")
                data_kind = key
            else:
                raise self.error(start, f"unknown header field '{line[:60]}' in {where}")

        for key, name in _REQUIRED_FIELDS.items():
            if key not in fields:
                raise RawError(f"{self.path}: header field missing: '{name}:' in plot {number}")
        if variables is None:
            raise RawError(f"{self.path}: header field missing: 'Variables:' in plot {number}")

        flags_text, flags_position = fields["flags"]
        flags = tuple(flag.lower() for flag in flags_text.split())
        unknown = [flag for flag in flags if flag not in _KNOWN_FLAGS]
        if unknown:
            raise self.error(flags_position, f"unknown flags {' '.join(unknown)} in plot {number}")
        is_complex = "complex" in flags
        if is_complex == ("real" in flags):
            raise self.error(flags_position, f"flags of plot {number} must hold one of real or complex")

        variable_count = self.count(fields, "no. variables")
        point_count = self.count(fields, "no. points")
        label = f"plot {number} ('{fields['plotname'][0]}')"
        if data_kind == "binary":
            table, position = self.binary(position, variable_count, point_count, is_complex, label)
        else:
            table, position = self.ascii(position, variable_count, point_count, is_complex, label)

        # what follows must be the next plot's header
        if self.data[position:].strip() and not _PLOT_START.match(self.data, position):
            raise self.error(position, f"unexpected data after {label} (more than No. Points, or garbled)")

        vectors = {}
        for column, (name, kind) in enumerate(variables):
            vector = table[:, column].copy()

            # the batch-mode writer leaves junk in the imaginary part of the frequency
            if column == 0 and is_complex and (kind.lower() == "frequency" or not vector.imag.any()):
                vector = vector.real.copy()

            bad = np.nonzero(~np.isfinite(vector))[0]
            if bad.size:
                raise RawError(f"{self.path}: {label}: non-finite value in '{name}' at point {bad[0]}")
            vectors[name.lower()] = vector

        plot = Plot(
            path=self.path,
            title=fields["title"][0],
            date=fields.get("date", ("", 0))[0],
            plotname=fields["plotname"][0],
            flags=flags,
            names=[name for name, _ in variables],
            types={name.lower(): kind for name, kind in variables},
            vectors=vectors,
            dimensions=fields.get("dimensions", ("", 0))[0],
            commands=commands,
            options=options,
        )
        return plot, position

    def variables(self, position, first_line, first_position, count, where):
        variables = []
        seen = set()
        for index in range(count):
            # ngspice may put the first variable on the Variables: line itself
            if index == 0 and first_line:
                line, start = first_line, first_position
            else:
                start = position
                line, position = self.line(position, where)
            tokens = line.split()
            if len(tokens) < 3 or tokens[0] != str(index):
                raise self.error(start, f"bad variable line '{line.strip()[:60]}' (expected index {index})")
            name, kind = tokens[1], tokens[2]
            if any(token.lower().startswith("dims=") for token in tokens[3:]):
                raise self.error(start, f"vector '{name}' has its own dims, which is not supported")
            if name.lower() in seen:
                raise self.error(start, f"vector '{name}' is listed twice")
            seen.add(name.lower())
            variables.append((name, kind))
        return variables, position

    def binary(self, position, variable_count, point_count, is_complex, label):
        width = variable_count * (2 if is_complex else 1)
        needed = point_count * width * 8
        available = len(self.data) - position
        if available < needed:
            raise RawError(
                f"{self.path}: {label} is truncated: No. Points is {point_count} but the file holds"
                f" {available // (width * 8)} complete points"
            )
        values = np.frombuffer(self.data, dtype="<f8", count=point_count * width, offset=position)
        table = values.reshape(point_count, width)
        if is_complex:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        return table, position + needed

    def ascii(self, position, variable_count, point_count, is_complex, label):
        data = self.data
        per_point = variable_count + 1
        needed = point_count * per_point
        tokens = []
        ended_with_newline = True

        # value lines are indented, so the section ends at a line that starts in column 1
        while position < len(data) and len(tokens) < needed:
            end = data.find(b"\n", position)
            ended_with_newline = end >= 0
            if end < 0:
                end = len(data)
            raw_line = data[position:end]
            if raw_line[:1] not in (b" ", b"\t", b"\r", b""):
                break
            try:
                tokens.extend((token, position) for token in raw_line.decode("ascii").split())
            except UnicodeDecodeError:
                raise self.error(position, f"value line of {label} is not text") from None
            position = min(end + 1, len(data))

        # a file cut inside the last number can still hold the full count of tokens
        complete = len(tokens) // per_point
        if len(tokens) == needed and not ended_with_newline:
            complete -= 1
        if complete < point_count:
            raise RawError(
                f"{self.path}: {label} is truncated: No. Points is {point_count} but the file holds"
                f" {complete} complete points"
            )
        if len(tokens) > needed:
            raise self.error(tokens[needed][1], f"more values than No. Points in {label}")

        table = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
        for point in range(point_count):
            base = point * per_point
            index_token, line_position = tokens[base]
            if index_token != str(point):
                message = f"expected point index {point} in {label}, found '{index_token[:40]}'"
                raise self.error(line_position, message)
            for column in range(variable_count):
                token, line_position = tokens[base + 1 + column]
                table[point, column] = self.number(token, line_position, is_complex)
        return table, position

    def number(self, token, position, is_complex):
        try:
            if not is_complex:
                return float(token)
            real, comma, imaginary = token.partition(",")
            if comma:
                return complex(float(real), float(imaginary))
        except ValueError:
            pass
        raise self.error(position, f"bad number '{token[:40]}'")
