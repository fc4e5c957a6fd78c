# ==============================================================================
# waves.py : readers for ngspice wrdata tables and eprvcd dumps
# ==============================================================================
import bisect
import os

import numpy as np


class WaveError(ValueError):
    """Simulator output that is missing, truncated or garbled."""


# ------------------------------------------------------------------ wrdata
def read_wrdata(path, names=None, until=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    until, when given, is the time the run must have reached.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise WaveError(f"{path}: last line is cut")
    lines = text.split("\n")[:-1]
    if not lines:
        raise WaveError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if not header or len(rows) < 2:
        raise WaveError(f"{path}: no data")
    table = np.array(rows)
    bad = np.nonzero(~np.isfinite(table).all(axis=1))[0]
    if bad.size:
        raise WaveError(f"{path}:{bad[0] + 2}: value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if until is not None and table[-1, 0] < until * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {table[-1, 0]:.4g} s, run was to {until:.4g} s")
    if names:
        for name in names:
            if name not in columns:
                raise WaveError(f"{path}: no column {name}")
    return columns


# ------------------------------------------------------------------ VCD
class Vcd:
    """Event signals of an eprvcd dump, with their value at any time."""

    def __init__(self, path, end):
        """end is the time the simulation reached (eprvcd writes no final stamp)."""
        if not os.path.isfile(path):
            raise WaveError(f"{path}: missing")
        self.path = path
        self.scale = None
        self.names = {}
        self.changes = {}
        self.end = end
        self._parse()

    def _parse(self):
        scales = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
        with open(self.path) as handle:
            text = handle.read()
        if not text.endswith("\n"):
            raise WaveError(f"{self.path}: last line is cut")
        head, marker, body = text.partition("$enddefinitions $end")
        if not marker:
            raise WaveError(f"{self.path}: no $enddefinitions")
        tokens = head.split()
        for index, token in enumerate(tokens):
            if token == "$timescale":
                amount = tokens[index + 1]
                unit = tokens[index + 2]
                digits = amount.rstrip("fpnums")
                if digits != amount:
                    unit = amount[len(digits):]
                self.scale = float(digits or 1) * scales[unit]
            if token == "$var":
                code, name = tokens[index + 3], tokens[index + 4]
                self.names[name] = code
                self.changes[code] = ([], [])
        if self.scale is None or not self.names:
            raise WaveError(f"{self.path}: no timescale or no signals")
        now = 0.0
        for line in body.split("\n"):
            line = line.strip()
            if not line or line.startswith("$"):
                continue
            if line.startswith("#"):
                try:
                    now = int(line[1:]) * self.scale
                except ValueError:
                    raise WaveError(f"{self.path}: bad time {line!r}") from None
                continue
            value, code = line[0], line[1:]
            if code not in self.changes or value not in "01xzXZ":
                raise WaveError(f"{self.path}: bad change {line!r}")
            times, values = self.changes[code]
            times.append(now)
            values.append(value)
        if now > self.end:
            raise WaveError(f"{self.path}: changes at {now:.4g} s, after the run ended")

    def value(self, name, time):
        """Logic value ('0', '1', 'x' or 'z') of a signal at a time."""
        if name not in self.names:
            raise WaveError(f"{self.path}: no signal {name}")
        if time > self.end:
            raise WaveError(f"{self.path}: run ended at {self.end:.4g} s, before {time:.4g} s")
        times, values = self.changes[self.names[name]]
        position = bisect.bisect_right(times, time)
        if position == 0:
            return "x"
        return values[position - 1].lower()

    def edges(self, name, rising=True):
        """Times at which a signal goes to 1 (or to 0)."""
        if name not in self.names:
            raise WaveError(f"{self.path}: no signal {name}")
        times, values = self.changes[self.names[name]]
        target = "1" if rising else "0"
        return [time for time, value in zip(times, values) if value == target]
