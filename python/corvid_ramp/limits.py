# ==============================================================================
# limits.py : the specification's rows, read from the sign-off configuration
# ==============================================================================
"""Rows of signoff/corvid_ramp.toml and the limits file that it includes.

Scripts and tests that judge a figure outside signoff take its limit from
here, so a limit is typed once, in the configuration that signoff reads.
"""
import os
import tomllib
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = os.path.join(ROOT, "signoff", "corvid_ramp.toml")


class LimitError(ValueError):
    """A row is missing, given twice or has no limit."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    samples: int | None = None
    corners: tuple = ()
    at: tuple = ()

    def misses(self, value):
        """Whether a value falls outside the row."""
        return ((self.low is not None and value < self.low)
                or (self.high is not None and value > self.high))


def rows(config=CONFIG):
    """Every [[spec]] row of a configuration and its include, by name."""
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    entries = list(own.get("spec", []))
    if "include" in own:
        with open(os.path.join(ROOT, own["include"]), "rb") as handle:
            entries = list(tomllib.load(handle).get("spec", [])) + entries
    found = {}
    for entry in entries:
        name = entry["name"]
        if name in found:
            raise LimitError(f"{config}: row {name} given twice")
        if "min" not in entry and "max" not in entry:
            raise LimitError(f"{config}: row {name} has no limit")
        found[name] = Row(name, entry["figure"], entry.get("min"), entry.get("max"),
                          entry.get("unit", ""), entry.get("samples"),
                          tuple(entry.get("corners", ())), tuple((key, tuple(value)) for key, value in entry.get("at", {}).items()))
    return found


def row(name, config=CONFIG):
    found = rows(config)
    if name not in found:
        raise LimitError(f"{config}: no row {name}")
    return found[name]
