# ==============================================================================
# datasheet.py : datasheet of the channel from sign-off runs
# ==============================================================================
"""python3 -m corvid_ramp.datasheet --run FOLDER --core FOLDER --commit NAME

Writes doc/datasheet.md and its three figures from the sign-off runs of
signoff/corvid_ramp.toml (--run) and signoff/ramp_gen.toml (--core), both made
from the commit NAME, and from the committed records.
"""
import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import struct
import sys
import tempfile
import tomllib

import numpy as np

from . import channel, codes, design, ladder, typical, wakeup
from .waves import Vcd, WaveError, read_wrdata

ROOT = channel.ROOT
DOC = os.path.join(ROOT, "doc")
GENERATOR = "python/corvid_ramp/datasheet.py"
OUTPUT = "datasheet.md"
FIGURES = {"conversion": "conversion.png", "wakeup": "wakeup.png", "trim": "trim_ladder.png"}
TYPICAL = "tt"
ONE_VOLT_WINDOW = 0.02
# the specification's untrimmed full-scale error
UNTRIMMED_PCT = 15


class DatasheetError(RuntimeError):
    """An input is missing, garbled or not finite."""


# ------------------------------------------------------------------ sources
# Where the figures of each bench come from, from its deck or runner.
# "extracted" is ramp_gen's capacitance-only extraction with every other block
# on its schematic. signoff's own table calls all of these schematic, because
# the configuration is of kind models. The logic's rows are no analog figures,
# so they name the RTL or the routed netlist instead.
LABELS = ("model", "schematic", "extracted", "RTL", "routed")
SOURCES = {
    "startup":           ("schematic", "benches/startup.sp holds bias_ref with diode and tail "
                                       "loads in place of ramp_gen and the comparators"),
    "level_up":          ("schematic", "benches/level_up.sp holds level_up and its storage cells"),
    "stability":         ("extracted", "benches/stability.sp instantiates ramp_gen in both loop "
                                       "configurations"),
    "trim":              ("extracted", "fs_error_pct is the chosen code on the real load of "
                                       "benches/trim_load.sp, which instantiates ramp_gen"),
    "comparator_delay":  ("schematic", "benches/comparator_delay.sp feeds its comparators a "
                                       "source ramp, with no ramp_gen"),
    "comparator_offset": ("schematic", "benches/comparator_offset.sp feeds its comparator a "
                                       "source ramp, with no ramp_gen"),
    "storage":           ("schematic", "benches/storage.sp holds the storage cells and level_up"),
    "noise":             ("extracted", "benches/noise.sp instantiates ramp_gen"),
    "typical":           ("extracted", "benches/channel.sp instantiates the top corvid_ramp"),
    "conversion":        ("extracted", "benches/channel.sp instantiates the top corvid_ramp"),
    "ramp_linearity":    ("extracted", "benches/channel.sp instantiates the top corvid_ramp"),
    "wakeup":            ("extracted", "benches/channel.sp instantiates the top corvid_ramp"),
    "powerdown":         ("extracted", "benches/powerdown.sp instantiates the top corvid_ramp "
                                       "and ramp_gen alone"),
    "model":             ("model",     "the real-number model against the channel's transistors, "
                                       "its parameters from block runs on the extracted ramp_gen"),
    "logic_bench":       ("model",     "the product logic around the real-number model in "
                                       "Verilator"),
    "logic_reset":       ("RTL",       "rtl/corvid_logic.sv alone in Icarus, no analog block"),
    "logic_flow":        ("routed",    "the logic's routed netlist from the kit's OpenROAD flow"),
}
# trim.py sweeps benches/trim.sp with the ramp_gen netlist that signoff gives,
# its extraction in a sign-off run, and prints which
SWEEP_SOURCE = ("extracted", "the stand-in sweep of benches/trim.sp, which trim.py runs with "
                             "the ramp_gen that signoff gives, its extraction in signoff run")
FIGURE_SOURCES = {
    "trim.largest_step_pct": SWEEP_SOURCE,
    "trim.reach_pct": SWEEP_SOURCE,
    "trim.untrimmed_error_pct": SWEEP_SOURCE,
}

ROW_TITLES = {
    "wakeup": "Wake-up time, en to a settled ramp with every comparator biased",
    "ramp_deviation": "Ramp deviation from its best-fit line, 0.5 to 1.5 V",
    "code_error": "Code error after offset calibration and channel fit",
    "code_error_mismatch": "Code error with device mismatch",
    "offset_sigma": "Comparator offset sigma before calibration",
    "active_power": "Active power on avdd over the count, at the worse of every cell at "
                    f"{typical.DEFAULT_VIN:g} V and every cell at {typical.WORST_LEVEL:g} V",
    "powerdown_current": "Powered-down avdd current",
    "model_agreement": "Model against transistors, sixteen-level run",
    "trim_full_scale": "Full-scale error at the chosen trim code",
    "trim_reach": "Trim reach from code 8",
    "comparator_delay_spread": "Comparator delay spread over 0.5 to 1.5 V",
    "typical_conversion": f"Typical conversion, every cell at {typical.DEFAULT_VIN:g} V, "
                          "before calibration",
    "cells_converted": "Cells converted in the sixteen-level run",
    "ramp_stability": "Ramp loop phase margin",
    "reference_startup": "Reference start-up time",
    "logic_bench": "Failed checks of the logic bench",
    "logic_reset": "Output bits unknown after reset",
    "logic_route": "Routing violations of the logic",
    "logic_setup_slow": "Setup slack of the logic, slow corner",
    "logic_hold_slow": "Hold slack of the logic, slow corner",
    "logic_setup_fast": "Setup slack of the logic, fast corner",
    "logic_hold_fast": "Hold slack of the logic, fast corner",
    "ramp_deviation_stretch": "Ramp deviation",
    "code_noise_stretch": "Code noise, estimate from .noise",
    "gray_skew": "Gray bus spread at one capture register, slow and fast",
    "trim_full_scale_hot_end": "Full-scale error at 125 C with the code chosen at 125 C",
    "trim_full_scale_cold_end": "Full-scale error at -40 C with the code chosen at -40 C",
    "trim_largest_step": "Largest trim step",
    "dac_settled_at_count": "Trim DAC gate settled at code 0 before the count opens, margin",
    "cells_converted_trim_low": "Cells converted with the trim one code low",
    "held_step_residual": "Held step residual from a line",
}


def source_of(figure):
    """(label, reason) of a BENCH.NAME figure."""
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.partition(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"bench {bench} has no source label in {GENERATOR}")
    return SOURCES[bench]


def check_sources(benches):
    """Every bench of the configuration must have its source label."""
    missing = [name for name in benches if SOURCES.get(name, ("",))[0] not in LABELS]
    if missing:
        raise DatasheetError(f"benches {', '.join(missing)} have no source label in {GENERATOR}")


# ------------------------------------------------------------------ inputs
@dataclasses.dataclass
class Inputs:
    run: str
    core: str
    commit: str
    config: str = os.path.join(ROOT, "signoff", "corvid_ramp.toml")
    pending: str = os.path.join(ROOT, "signoff", "pending")
    readme: str = os.path.join(ROOT, "README.md")
    logic: str = os.path.join(ROOT, "rtl", "corvid_logic.sv")
    top: str = os.path.join(ROOT, "spice", "corvid_ramp.spice")
    gds: str = os.path.join(ROOT, "build", "layout", "ramp_gen.gds")
    layout_figure: str = os.path.join(DOC, "ramp_gen_layout.png")
    model_record: str = os.path.join(DOC, "records", "model.md")
    crossings_record: str = os.path.join(DOC, "records", "crossings.md")
    trim_mismatch_record: str = os.path.join(DOC, "records", "trim_mismatch.md")
    out: str = DOC


def read_text(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{where}: {value!r} is not finite")
    return number


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners, bench names and rows of a configuration and its include, rows in signoff's order."""
    own = read_toml(path)
    included = read_toml(os.path.join(ROOT, own["include"])) if "include" in own else {}
    corners = {entry["name"]: entry for entry in included.get("corner", []) + own.get("corner", [])}
    benches = [entry["name"] for entry in included.get("bench", []) + own.get("bench", [])]
    rows = included.get("spec", []) + own.get("spec", [])
    if TYPICAL not in corners or not rows:
        raise DatasheetError(f"{path}: no {TYPICAL} corner or no [[spec]] row")
    for entry in corners.values():
        if not isinstance(entry.get("params", {}).get("dvdd"), (int, float)):
            raise DatasheetError(f"{path}: corner {entry['name']} has no dvdd")
    return corners, benches, rows


def split_row(line, path):
    if not line.rstrip().endswith("|"):
        raise DatasheetError(f"{path}: table line is cut: {line!r}")
    body = line.strip()[1:-1]
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", body)]


def markdown_tables(text, path):
    """Every table of a markdown text as (header, rows), in order."""
    tables = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].startswith("|"):
            index += 1
            continue
        block = []
        while index < len(lines) and lines[index].startswith("|"):
            block.append(split_row(lines[index], path))
            index += 1
        if len(block) < 2 or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in block[1]):
            raise DatasheetError(f"{path}: table without its separator line")
        for row in block:
            if len(row) != len(block[0]):
                raise DatasheetError(f"{path}: row of {len(row)} cells under "
                                     f"{len(block[0])} headings")
        tables.append((block[0], block[2:]))
    return tables


def section(text, heading, path):
    """Text under one '## ' heading, up to the next."""
    match = re.search(rf"^## {re.escape(heading)}\s*$(.*?)(?=^## |\Z)", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path}: no section '{heading}'")
    return match.group(1)


def figures_of(path, names=()):
    """"name = value" lines of a bench log; every name must be there and finite."""
    try:
        return channel.read_figures(path, names)
    except channel.SimulationError as error:
        raise DatasheetError(str(error)) from None


def bench_log(run, bench, corner, names):
    return figures_of(os.path.join(run, "spec", bench, corner, "command.log"), names)


def waves(function, *arguments):
    try:
        return function(*arguments)
    except WaveError as error:
        raise DatasheetError(str(error)) from None


# ------------------------------------------------------------------ sign-off runs
@dataclasses.dataclass
class Value:
    corner: str
    condition: str
    number: float


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    title: str
    minimum: float
    maximum: float
    unit: str
    status: str
    stretch: bool
    values: list

    @property
    def limit(self):
        parts = [f"at {word} {bound:g}" for word, bound in (("least", self.minimum),
                                                            ("most", self.maximum))
                 if bound is not None]
        text = " and ".join(parts)
        return f"stretch, {text}" if self.stretch else text


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise DatasheetError(f"{path}: no verdict or checks")
    return report


def read_values(path):
    """values.csv as {row: [Value]}."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header}")
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        name, where, value = fields[:3]
        match = re.fullmatch(r"(\w+),? ?(.*)", where)
        if not name or not match:
            raise DatasheetError(f"{path}:{number}: no row or place")
        found.setdefault(name, []).append(
            Value(match.group(1), match.group(2), finite(value, f"{path}:{number}")))
    return found


def places(entry, corners):
    """(corner, condition) pairs at which signoff judges a row."""
    names = entry.get("corners") or (list(corners) if not entry.get("samples") else [TYPICAL])
    conditions = [""]
    for quantity, chosen in sorted(entry.get("at", {}).items()):
        chosen = chosen if isinstance(chosen, list) else [chosen]
        conditions = [f"{condition} {quantity.lower()}={value}".strip()
                      for condition in conditions for value in chosen]
    if entry.get("samples"):
        statistic = entry.get("statistic", "worst")
        word = "sample" if statistic == "worst" else f"{statistic} of {entry['samples']} samples"
        conditions = [f"{condition} {word}".strip() for condition in conditions]
    return {(name, condition) for name in names for condition in conditions}


def read_rows(folder, config_rows, corners):
    """Rows of a run's spec/table.md with their values, in the configuration's order."""
    path = os.path.join(folder, "spec", "table.md")
    tables = markdown_tables(read_text(path), path)
    if len(tables) != 1 or tables[0][0][0] != "Row" or tables[0][0][-1] != "Status":
        raise DatasheetError(f"{path}: expected signoff's one table")
    lines = tables[0][1]
    if len(lines) != len(config_rows):
        raise DatasheetError(f"{path}: {len(lines)} rows, the configuration has "
                             f"{len(config_rows)}")
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    rows = {}
    for entry, line in zip(config_rows, lines):
        name = entry["name"]
        if line[0] != entry.get("about", name):
            raise DatasheetError(f"{path}: row {line[0]!r} is not {name} of the configuration")
        status = re.match(r"(met|missed|not measured)\b", line[-1])
        if not status:
            raise DatasheetError(f"{path}: status {line[-1]!r} of {name}")
        measured = values.pop(name, [])
        if (status.group(1) == "not measured") == bool(measured):
            raise DatasheetError(f"{path}: {name} is {status.group(1)} with {len(measured)} "
                                 "values in values.csv")
        found = {(value.corner, re.sub(r"^sample \d+$", "sample", value.condition))
                 for value in measured}
        if measured and found != places(entry, corners):
            raise DatasheetError(f"{folder}: values.csv holds {name} at {sorted(found)}, "
                                 f"expected {sorted(places(entry, corners))}")
        title = ROW_TITLES.get(name, entry.get("about", name))
        rows[name] = Row(name, entry.get("figure", ""), title, entry.get("min"), entry.get("max"),
                         entry.get("unit", ""), status.group(1), bool(entry.get("stretch")),
                         measured)
    if values:
        raise DatasheetError(f"{folder}: values.csv has rows {sorted(values)} that table.md lacks")
    return rows


# ------------------------------------------------------------------ formatting
def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def place_text(value):
    condition = value.condition
    match = re.fullmatch(r"temp=(-?[\d.]+)", condition)
    if match:
        condition = f"{match.group(1)} C"
    match = re.fullmatch(r"vdd=([\d.]+)", condition)
    if match:
        condition = f"avdd {match.group(1)} V"
    return f"{value.corner}, {condition}" if condition else value.corner


def figure_with_place(value):
    return f"{number_text(value.number)} ({place_text(value)})"


def typical_cell(row):
    at_typical = [value for value in row.values if value.corner == TYPICAL]
    if not at_typical:
        return f"{', '.join(sorted({value.corner for value in row.values}))} only"
    if len(at_typical) == 1:
        value = at_typical[0]
        return figure_with_place(value) if value.condition else number_text(value.number)
    if all(value.condition.startswith("sample") for value in at_typical):
        mean = float(np.mean([value.number for value in at_typical]))
        return f"{number_text(mean)} (mean of {len(at_typical)} samples)"
    return ", ".join(figure_with_place(value) for value in at_typical)


def characteristic_cells(row):
    """min, typ and max cells of one row."""
    if row.status == "not measured":
        return ["not run"] * 3
    low = min(row.values, key=lambda value: value.number)
    high = max(row.values, key=lambda value: value.number)
    return [figure_with_place(low), typical_cell(row), figure_with_place(high)]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def sentence_list(names):
    quoted = [f"`{name}`" for name in names]
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


def shown(path, root=ROOT):
    """A path as the project names it, from its root (or a clone's) where it lies inside."""
    inside = os.path.relpath(path, root)
    return path if inside.startswith("..") else inside


def run_name(commit):
    return f"signoff run of commit {commit}"


def caption(text):
    return f"generated by make datasheet ({GENERATOR}), {text}"


# ------------------------------------------------------------------ 1 to 3
def description(inputs, rows):
    readme = read_text(inputs.readme)
    diagram = re.search(r"^```\n(.*?)^```", section(readme, "1 Block diagram", inputs.readme),
                        re.MULTILINE | re.DOTALL)
    if not diagram:
        raise DatasheetError(f"{inputs.readme}: no block diagram in section 1")
    wake_limit = rows["wakeup"].maximum
    if wake_limit is None:
        raise DatasheetError(f"{inputs.config}: the wakeup row has no max")
    clock_mhz = 1e-6 / channel.CLOCK_PERIOD
    count_ns = channel.COUNTS * channel.CLOCK_PERIOD * 1e9
    return f"""## 1 Description

corvid-ramp is a duty-cycled Wilkinson conversion channel for IHP SG13G2. It converts the {codes.CELLS} held cells of one sampled-waveform channel to {codes.BITS} bits at once, against one shared ramp counted by a Gray counter at {clock_mhz:g} MHz for {channel.COUNTS} clocks ({count_ns:g} ns). Each cell has its own comparator, and the comparator's first rising edge makes that cell's register take the Gray count. The analog part is powered only after a rising edge on `en`, and it must be ready within {wake_limit:g} ns. It is powered down again after the conversion, while `eoc` holds the codes valid.

The analog blocks run on avdd with sg13_hv devices and the logic on dvdd with the kit's standard cells. The blocks and their connections are shown below.

```
{diagram.group(1)}```

The reference is a self-biased beta multiplier with a start-up circuit. Its pair of 3 and 16 unit segments runs at three to one in current, which gives a current density ratio of 16 with both devices large enough to match. The ramp generator is a two-stage folded-cascode Miller OTA that integrates a trimmed current onto a 2 pF cap_cmim capacitor, with a reset switch across it. Its {ladder.BITS}-bit trim DAC is one NMOS mirror from the reference current with {ladder.CODES - 1} thermometer segments on its diode. Each code takes one segment out of the diode, so the slope rises by the same ratio at every step, and the nominal full scale is at code {ladder.MIDDLE_CODE}. Each storage cell is a transmission gate on cap_cmim, and each comparator is a PMOS-input two-stage stage with a shifter to dvdd. The ramp core (ramp_gen) is drawn, and its extraction is simulated in every channel bench.
"""


# function, signal, netlist names, ports, direction, domain, active level, meaning
PINS = [
    ("supply", "avdd", "", ["avdd"], "supply", "avdd", "3.3 V", "analog supply"),
    ("supply", "dvdd", "", ["dvdd"], "supply", "dvdd", "1.2 V", "logic supply"),
    ("supply", "vss", "", ["vss"], "supply", "both", "0 V", "common ground of both supplies"),
    ("control", "clk", "", ["clk"], "input", "dvdd", "rising edge", "counter and sequencer clock"),
    ("control", "rst_n", "", ["rst_n"], "input", "dvdd", "low",
     "asynchronous reset, released synchronously"),
    ("control", "en", "", ["en"], "input", "dvdd", "rising edge",
     "wakes the channel and starts one conversion, with avdd and dvdd already up"),
    ("control", "sample", "", ["sample"], "input", "dvdd", "high",
     "cells track while high and hold while low, and it must fall before en rises"),
    ("control", "trim[3:0]", "trim0 to trim3", [f"trim{bit}" for bit in range(ladder.BITS)],
     "input", "dvdd", "high",
     "static slope trim code, chosen per corner at the temperature of use"),
    ("analog input", "vramp0", "", ["vramp0"], "input", "avdd", "analog",
     "ramp start voltage, set per corner by calibration"),
    ("analog input", "vin[15:0]", "vin0 to vin15", [f"vin{cell}" for cell in range(codes.CELLS)],
     "input", "avdd", "analog", "cell inputs, tracked while sample is high"),
    ("output", "code[15:0][7:0]", "c0b0 to c15b7",
     [f"c{cell}b{bit}" for cell in range(codes.CELLS) for bit in range(codes.BITS)],
     "output", "dvdd", "high", "Gray code of each cell. 8'h00 is below range, and 8'h80 "
     "(Gray 255) is above range or not fired"),
    ("output", "fired[15:0]", "f0 to f15", [f"f{cell}" for cell in range(codes.CELLS)], "output",
     "dvdd", "high", "the cell's comparator fired inside the count"),
    ("output", "eoc", "", ["eoc"], "output", "dvdd", "high",
     "conversion done, codes valid until the next en"),
]


def top_ports(path):
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "corvid_ramp":
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise DatasheetError(f"{path}: no .subckt corvid_ramp")


def pin_table(inputs):
    ports = top_ports(inputs.top)
    listed = [port for pin in PINS for port in pin[3]]
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"{inputs.top}: the pin table differs from the ports of corvid_ramp "
                             f"(unlisted {sorted(set(ports) - set(listed))}, not ports "
                             f"{sorted(set(listed) - set(ports))})")
    rows = [[function, f"`{signal}`" + (f" ({names})" if names else ""), direction, domain, level,
             meaning] for function, signal, names, _, direction, domain, level, meaning in PINS]
    return ("## 2 Pins\n\nThe pins of the top cell corvid_ramp are listed below by function, "
            "with the netlist names of each bus in parentheses.\n\n"
            + table(["function", "signal", "direction", "domain", "active level", "meaning"], rows)
            + "\n")


def operating_conditions(inputs, corners):
    supply = [entry["vdd"] for entry in corners.values()]
    logic = [entry["params"]["dvdd"] for entry in corners.values()]
    temperature = [entry["temp"] for entry in corners.values()]
    middle = corners[TYPICAL]
    vramp0 = {name: bench_log(inputs.run, "conversion", name, ["vramp0_v"])["vramp0_v"]
              for name in corners}
    low, high = min(vramp0, key=vramp0.get), max(vramp0, key=vramp0.get)
    vin = bench_log(inputs.run, "typical", TYPICAL, ["vin_v"])["vin_v"]
    rows = [
        ["avdd", f"{min(supply):g} to {max(supply):g} V", f"{middle['vdd']:g} V", "analog supply"],
        ["dvdd", f"{min(logic):g} to {max(logic):g} V", f"{middle['params']['dvdd']:g} V",
         "logic supply"],
        ["temperature", f"{min(temperature):g} to {max(temperature):g} C", f"{middle['temp']:g} C",
         "device temperature"],
        ["vin", f"{typical.INPUT_LOW:g} to {typical.INPUT_HIGH:g} V", f"{vin:g} V",
         "input range, typical as in the typical conversion"],
        ["clk", f"{1e-6 / channel.CLOCK_PERIOD:g} MHz", f"{1e-6 / channel.CLOCK_PERIOD:g} MHz",
         "fixed"],
        ["vramp0", f"{vramp0[low]:.4f} ({low}) to {vramp0[high]:.4f} V ({high})",
         f"{vramp0[TYPICAL]:.4f} V", "set per corner by calibration, here as centred by the "
         "`conversion` bench (extracted)"],
        ["trim[3:0]", f"0 to {ladder.CODES - 1}", f"{ladder.MIDDLE_CODE}",
         f"{ladder.BITS} bits, static, chosen per corner at the temperature of use"],
    ]
    return ("## 3 Operating conditions\n\nThe channel is specified over the conditions below. "
            "The sign-off corners hold the extremes together: slow_cold is ss with wcs passives "
            "at the low supplies and -40 C, and fast_hot is ff with bcs passives at the high "
            f"supplies and 125 C. The vramp0 values are from the {run_name(inputs.commit)}.\n\n"
            + table(["parameter", "range", "typical", "note"], rows) + "\n")


# ------------------------------------------------------------------ 4
def characteristics(inputs, rows):
    lines = []
    for row in rows.values():
        label = source_of(row.figure)[0] if row.figure else "no figure"
        status = f"{row.status} (stretch)" if row.stretch else row.status
        lines.append([row.title, row.limit, *characteristic_cells(row), row.unit, status, label])
    benches = list(dict.fromkeys(row.figure.partition(".")[0] for row in rows.values()
                                 if row.figure))
    sources = [[f"`{bench}`", SOURCES[bench][0], SOURCES[bench][1]] for bench in benches]
    sources.append(["`trim` sweep", SWEEP_SOURCE[0],
                    f"largest_step_pct and reach_pct, from {SWEEP_SOURCE[1]}"])
    return (f"## 4 Electrical characteristics\n\nThe figures below are from the "
            f"{run_name(inputs.commit)} (`signoff run signoff/corvid_ramp.toml`). Typical is tt, "
            "and each min and max names the corner, condition or mismatch sample where it was "
            "found. The limits are the specification's, and a stretch row gates nothing. The "
            "source column says whether a figure comes from the model, the schematic or the "
            "extracted ramp core (ramp_gen's capacitance-only extraction, every other block on "
            "its schematic).\n\n"
            + table(["parameter", "limit", "min", "typ", "max", "unit", "status", "source"], lines)
            + "\n\nThe source of each bench is given below with its reason.\n\n"
            + table(["bench", "source", "reason"], sources) + "\n")


# ------------------------------------------------------------------ 5
def logic_parameters(path):
    found = {}
    for name in ("SETTLE_CYCLES", "RUNUP_CYCLES"):
        try:
            found[name] = design.logic_parameter(name, path)
        except (OSError, ValueError) as problem:
            raise DatasheetError(str(problem)) from None
    return found


def conversion_timing(inputs):
    parameters = logic_parameters(inputs.logic)
    period_ns = channel.CLOCK_PERIOD * 1e9
    phases = [
        ("idle", None, "until en rises", "analog off, ramp held in reset, registers hold the "
                                         "last codes"),
        ("settle", parameters["SETTLE_CYCLES"], None, "analog powered, ramp held at vramp0 by "
                                                      "its reset switch"),
        ("run-up", parameters["RUNUP_CYCLES"], None, "reset released, the integrator's start lag "
                                                     "dies out before 0.5 V"),
        ("count", channel.COUNTS, None, f"Gray counter 0 to {codes.FULL_SCALE}, captures armed"),
        ("done", None, "until en falls", "eoc high, captures disarmed, then analog powered down"),
    ]
    rows = [[name, cycles or "variable", f"{cycles * period_ns:g}" if cycles else length, state]
            for name, cycles, length, state in phases]
    total = sum(cycles for _, cycles, _, _ in phases if cycles) * period_ns
    return (f"## 5 Timing of one conversion\n\nThe sequencer steps through the phases below on "
            f"clk, whose period is {period_ns:g} ns, after a two-flop synchroniser on en. The "
            "settle and run-up lengths are the parameters of rtl/corvid_logic.sv.\n\n"
            + table(["phase", "cycles", "length (ns)", "state"], rows)
            + f"\n\nOne conversion takes {total:g} ns from the synchronised en to eoc. The figure "
            "shows the ramp of the sixteen-level run of the `conversion` bench at tt and the "
            f"instant at which each cell's fired bit rose ({run_name(inputs.commit)}, extracted)."
            f"\n\n![one conversion at tt]({FIGURES['conversion']})\n")


# ------------------------------------------------------------------ 6
TRIM_NAMES = [f"fs_code{code}" for code in range(ladder.CODES)] + [
    "trim_code", "full_scale_v", "fs_error_pct", "largest_step_pct", "reach_pct",
    "untrimmed_error_pct"]


def trim_figures(inputs, rows, corners):
    """The trim bench's figures at each corner, None where the run measured no trim row.

    A corner may lack its figures only where the bench printed none of them,
    the row trim_full_scale was not measured and the pending list holds it.
    """
    pending = pending_reason(inputs, "trim_full_scale")
    found = {}
    for name in corners:
        path = os.path.join(inputs.run, "spec", "trim", name, "command.log")
        # a stopped bench's traceback holds lines of the form "name = value" too
        try:
            printed = channel.parse_figures(read_text(path), path, only=True,
                                            optional=TRIM_NAMES)
        except channel.SimulationError as error:
            raise DatasheetError(str(error)) from None
        if all(figure in printed for figure in TRIM_NAMES):
            found[name] = printed
        elif printed:
            missing = [figure for figure in TRIM_NAMES if figure not in printed]
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        elif rows["trim_full_scale"].status != "not measured" or not pending:
            raise DatasheetError(f"{path}: no trim figures, while trim_full_scale is "
                                 f"{rows['trim_full_scale'].status} and "
                                 f"{'held' if pending else 'not held'} in {inputs.pending}")
        else:
            found[name] = None
    if not any(found.values()):
        raise DatasheetError(f"{inputs.run}: the trim bench printed no figures at any corner")
    return found


def crossings_spread(path):
    """Least and greatest untrimmed error of the crossings, their count and commit."""
    text = read_text(path)
    commit = re.search(r"circuits, decks and benches of commit (\w+)", text)
    if not commit:
        raise DatasheetError(f"{path}: no commit named")
    tables = markdown_tables(section(text, "trim (ramp_gen)", path), path)
    if not tables or not tables[0][1]:
        raise DatasheetError(f"{path}: no trim table")
    header, rows = tables[0]
    for column in ("corner", "avdd (V)", "temp (C)", "untrimmed_error_pct"):
        if column not in header:
            raise DatasheetError(f"{path}: the trim table has no column {column}")
    found = []
    for row in rows:
        cell = dict(zip(header, row))
        place = f"{cell['corner'].replace('_', ', ')}, {cell['avdd (V)']} V, {cell['temp (C)']} C"
        found.append((finite(cell["untrimmed_error_pct"], path), place))
    return min(found), max(found), len(found), commit.group(1)


def mismatch_spread(path):
    """Untrimmed error range, trim misses and samples of the trim mismatch record."""
    text = read_text(path)
    commit = re.search(r"run by `make trim-mismatch` at commit ([\w.-]+?),", text)
    if not commit:
        raise DatasheetError(f"{path}: no commit named")
    errors, misses, count = [], 0, 0
    for header, rows in markdown_tables(text, path):
        if "untrimmed error (%)" not in header:
            continue
        for row in rows:
            cell = dict(zip(header, row))
            count += 1
            if not cell["untrimmed error (%)"]:
                misses += 1
                continue
            errors.append(finite(cell["untrimmed error (%)"], path))
            if not cell["full scale within 2%"].startswith("met"):
                misses += 1
    if not errors:
        raise DatasheetError(f"{path}: no sample has an untrimmed error")
    return min(errors), max(errors), misses, count, commit.group(1)


def trim_section(inputs, found):
    corners = [name for name, figures in found.items() if figures]
    ladder_rows = [[code] + [f"{found[name][f'fs_code{code}']:.4f}" for name in corners]
                   for code in range(ladder.CODES)]
    chosen = [[name, int(figures["trim_code"]), f"{figures['full_scale_v']:.4f}",
               f"{figures['fs_error_pct']:.2f}", f"{figures['untrimmed_error_pct']:+.2f}",
               f"{figures['largest_step_pct']:.2f}", f"{figures['reach_pct']:.1f}"]
              if figures else [name] + ["not run"] * 6 for name, figures in found.items()]
    missing = [name for name, figures in found.items() if not figures]
    unmeasured = ""
    if missing:
        unmeasured = (f" The trim bench printed no figures at {', '.join(missing)} in this run. "
                      f"The pending list of the sign-off gives the reason: "
                      f"{pending_reason(inputs, 'trim_full_scale')}")
    low, high, count, commit = crossings_spread(inputs.crossings_record)
    least, most, misses, samples, sampled = mismatch_spread(inputs.trim_mismatch_record)
    return (f"## 6 Slope trim\n\nThe full scale of the ramp over {channel.COUNTS} counts at every "
            "trim code is given below for each corner. It is from the stand-in sweep of the "
            "`trim` bench, with ramp_gen from its extraction and the comparators replaced by their "
            f"input load (extracted, {run_name(inputs.commit)}).\n\n"
            + table(["code"] + [f"{name} (V)" for name in corners], ladder_rows)
            + "\n\nThe code chosen at each corner and its full-scale error are below. The error is "
            "taken with the extracted ramp_gen on its real load of sixteen comparators and held "
            f"cells (extracted). The untrimmed error at code {ladder.MIDDLE_CODE}, the largest "
            f"step and the reach are from the stand-in sweep (extracted).{unmeasured}\n\n"
            + table(["corner", "code", "full scale (V)", "error (%)", "untrimmed error (%)",
                     "largest step (%)", "reach (%)"], chosen)
            + "\n\nThe code is chosen at the temperature of use. A code chosen at one end of the "
            "temperature range and held at the other fails the "
            f"{100 * ONE_VOLT_WINDOW:g}% at the slow and fast corners."
            + f"\n\nOver the {count} crossings of process, passives, supply and temperature the "
            f"untrimmed full scale lies from {low[0]:+.2f}% ({low[1]}) to {high[0]:+.2f}% "
            f"({high[1]}) of 1 V (`make crossings`, schematic, circuits of commit {commit}), "
            f"against the {UNTRIMMED_PCT}% that the specification expects before trim. With device "
            f"mismatch, {samples} samples of the stand-in sweep at tt and at the four extreme "
            f"crossings put it from {least:+.2f}% to {most:+.2f}%, and {misses} of them missed "
            f"the 2% window at their chosen code (`make trim-mismatch`, commit {sampled}). The "
            "excess comes from the kit's passive corners of cap_cmim and rsil, which alone move "
            "a current on rsil against a capacitor on cap_cmim by a ratio of 1.62, with the "
            "reference's drift over temperature and the devices' mismatch added to them. "
            "The figure shows the full scale at every "
            f"code with the {100 * ONE_VOLT_WINDOW:g}% window around 1 V.\n\n"
            f"![trim ladder]({FIGURES['trim']})\n")


# ------------------------------------------------------------------ 7
def calibration_section(inputs):
    text = read_text(inputs.model_record)
    commit = re.search(r"runs of commit ([\w.-]+?)\.?(?=\s|$)", text)
    if not commit:
        raise DatasheetError(f"{inputs.model_record}: no commit named")
    tables = markdown_tables(section(text, "2 Calibration procedure", inputs.model_record),
                             inputs.model_record)
    if not tables or tables[0][0] != ["step", "action", "result"] or not tables[0][1]:
        raise DatasheetError(f"{inputs.model_record}: no step table in section 2")
    header, steps = tables[0]
    for step in steps:
        if not re.search(r"\d", step[2]):
            raise DatasheetError(f"{inputs.model_record}: step {step[0]} has no figure")
    made = "uncommitted tree" if commit.group(1) == "uncommitted" else f"commit {commit.group(1)}"
    return ("## 7 Calibration\n\nCalibration is offline and per corner. The steps below are run "
            "at the corner of use, and their results are those of the real-number model at tt "
            f"with sixteen sampled comparator offsets (model, `make model`, {made}).\n\n"
            + table(header, steps) + "\n")


# ------------------------------------------------------------------ 8
def power_section(inputs, rows, corners):
    current, wake = rows["powerdown_current"], rows["wakeup"]
    for row in (current, wake):
        if row.status == "not measured":
            raise DatasheetError(f"row {row.name} was not measured")
    lines = []
    for name in corners:
        figures = bench_log(inputs.run, "wakeup", name,
                            ["wake_ramp_ns", "wake_comparators_ns", "wake_ns"])
        lines.append([name, f"{figures['wake_ramp_ns']:.1f}",
                      f"{figures['wake_comparators_ns']:.1f}", f"{figures['wake_ns']:.1f}"])
    currents = " and ".join(f"{value.number:.3g} {current.unit} at {place_text(value)}"
                            for value in current.values)
    return (f"## 8 Power-down and wake-up\n\nWith en low every analog branch is cut. The "
            f"powered-down avdd current is {currents} against a limit of {current.limit} "
            f"{current.unit} (extracted, {run_name(inputs.commit)}). Wake-up is counted from en "
            "rising to the later of two events, the ramp within 1 mV of its settled reset level "
            "and vbp_cmp within 5 mV of its final value, which biases every comparator. The "
            "wake-up time holds with avdd and dvdd already up when en rises. With avdd switched "
            f"on together with en, the wake-up was seen to fail {wake.maximum:g} {wake.unit} at "
            "slow_cold. The times at each corner are below "
            f"(extracted, {run_name(inputs.commit)}).\n\n"
            + table(["corner", "ramp settled (ns)", "comparators biased (ns)", "wake-up (ns)"],
                    lines)
            + "\n\nThe figure shows the wake-up run at tt, whose reset phase is held long enough "
            f"for both to settle.\n\n![wake-up at tt]({FIGURES['wakeup']})\n")


# ------------------------------------------------------------------ 9
def png_comment(path):
    """The Comment text chunk of a PNG, which says how it was made."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing, run make layout-figure")
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path}: not a PNG")
    position = 8
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Comment\0"):
            return body[len(b"Comment\0"):].decode("latin-1")
        position += 12 + length
    raise DatasheetError(f"{path}: no Comment saying how it was made")


def core_size(inputs, report):
    """Width and height of the drawn ramp_gen, from the GDS that the core run judged."""
    import gdstk

    if not os.path.isfile(inputs.gds):
        raise DatasheetError(f"{inputs.gds}: missing, run make layout")
    with open(inputs.gds, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    judged = {key: value for key, value in report.get("inputs", {}).items()
              if key.endswith(".gds")}
    if digest not in judged.values():
        raise DatasheetError(f"{inputs.gds} is not the GDS that the ramp_gen run judged")
    cells = [cell for cell in gdstk.read_gds(inputs.gds).top_level() if cell.name == "ramp_gen"]
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise DatasheetError(f"{inputs.gds}: no drawn top cell ramp_gen")
    (left, bottom), (right, top) = cells[0].bounding_box()
    return right - left, top - bottom


def layout_section(inputs, corners):
    report = read_report(inputs.core)
    width, height = core_size(inputs, report)
    # the core run lies in <clone>/build/signoff/ramp_gen
    clone = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(inputs.core))))
    words = {"pass": "passed", "fail": "failed", "error": "could not run", "open": "open"}
    states = {}
    for name in ("drc", "lvs", "pex", "faults"):
        state = report["checks"].get(name, {}).get("status")
        if state not in words:
            raise DatasheetError(f"{inputs.core}/report.json: no result of check {name}")
        states[name] = "caught" if name == "faults" and state == "pass" else words[state]
    values = read_values(os.path.join(inputs.core, "spec", "values.csv"))
    deviation = {value.corner: value.number for value in values.get("ramp_alone_deviation", [])
                 if not value.condition}
    missing = [name for name in corners if name not in deviation]
    if missing:
        raise DatasheetError(f"{inputs.core}: no ramp_alone_deviation at {', '.join(missing)}")
    made = png_comment(inputs.layout_figure)
    lines = [["KLayout DRC of the kit", states["drc"]],
             ["netgen LVS against the schematic", states["lvs"]],
             ["Magic extraction, capacitance only", states["pex"]],
             ["planted fault, Cint plates swapped", states["faults"]]]
    lines += [[f"ramp deviation alone at {name} (mV)", f"{deviation[name]:.3f}"]
              for name in corners]
    return (f"## 9 Layout of the ramp core\n\nramp_gen is drawn by layout/ramp.py with the kit's "
            f"PCells. Its bounding box is {width:.1f} um by {height:.1f} um, "
            f"{width * height:.0f} um2 ({shown(inputs.gds, clone)} of that run). The checks of "
            f"`signoff run signoff/ramp_gen.toml` on commit {inputs.commit} (verdict "
            f"{report['verdict']}) are below, with the ramp's deviation from its best-fit line "
            "when the extracted core is simulated alone at each corner's trim code "
            "(extracted).\n\n" + table(["check or figure", "result"], lines)
            + f"\n\nThe drawn core is shown below ({made}).\n\n"
            f"![ramp_gen layout]({os.path.relpath(inputs.layout_figure, inputs.out)})\n")


# ------------------------------------------------------------------ 10
def first_sentence(text):
    depth = 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif character == "." and depth == 0 and re.match(r" [A-Z]", text[index + 1:index + 3]):
            return text[:index + 1]
    return text if text.endswith(".") else text + "."


def read_pending(path):
    items = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}:{number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


def opening_sentence(reason):
    sentence = first_sentence(reason)
    return sentence[0].upper() + sentence[1:]


def pending_reason(inputs, row):
    """The first sentence of the pending reason of a spec row, or None where none is held."""
    for key, reason in read_pending(inputs.pending):
        if key.endswith(f":spec:{row}"):
            return opening_sentence(reason)
    return None


def open_items(inputs, rows):
    lines = []
    for key, reason in read_pending(inputs.pending):
        name = key.rpartition(":")[2]
        lines.append([f"row `{name}`" if ":spec:" in key else f"`{name}`",
                      opening_sentence(reason)])
    if not lines:
        return "## 10 Open items\n\nNo item is open.\n"
    missed = [row.name for row in rows.values() if row.status == "missed"]
    unmeasured = [row.name for row in rows.values() if row.status == "not measured"]
    summary = [f"the {'row' if len(names) == 1 else 'rows'} {sentence_list(names)} "
               f"{'was' if len(names) == 1 else 'were'} {word}"
               for names, word in ((missed, "missed"), (unmeasured, "not measured")) if names]
    closing = (f"In the {run_name(inputs.commit)} " + ", and ".join(summary) + "."
               if summary else f"Every row was met in the {run_name(inputs.commit)}.")
    return ("## 10 Open items\n\nThe items below are not met or not built yet, each with the "
            "first sentence of its reason in the pending list of the sign-off (signoff/pending)."
            "\n\n" + table(["item", "reason"], lines) + f"\n\n{closing}\n")


# ------------------------------------------------------------------ figures
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, text, path):
    figure.text(0.01, 0.01, caption(text), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def conversion_figure(inputs, path):
    folder = os.path.join(inputs.run, "spec", "conversion", TYPICAL, "levels")
    analog = waves(read_wrdata, os.path.join(folder, "analog.txt"), ["time", "v(xdut.ramp)"])
    digital = waves(Vcd, os.path.join(folder, "digital.vcd"), analog["time"][-1])
    fired = []
    for cell in range(codes.CELLS):
        edges = waves(digital.edges, f"f{cell}")
        if not edges:
            raise DatasheetError(f"{folder}: the fired bit of cell {cell} never rose")
        fired.append(edges[0] * 1e9)
    eoc = waves(digital.edges, "eoc")
    if not eoc:
        raise DatasheetError(f"{folder}: eoc never rose")
    time, ramp, done = analog["time"] * 1e9, analog["v(xdut.ramp)"], eoc[0] * 1e9

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axvspan(done - channel.COUNTS * channel.CLOCK_PERIOD * 1e9, done, color="0.92",
                 label="count")
    axes.plot(time, ramp, linewidth=1.0, label="ramp")
    axes.plot(fired, np.interp(fired, time, ramp), "o", markersize=3.5, label="fired bit rises")
    axes.axvline(done, color="0.4", linewidth=0.8, linestyle="--", label="eoc rises")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("ramp (V)")
    axes.set_title("sixteen-level conversion at tt", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(plt, figure, f"{run_name(inputs.commit)}, conversion bench, tt, levels run, extracted",
           path)


def wakeup_figure(inputs, path):
    folder = os.path.join(inputs.run, "spec", "wakeup", TYPICAL, "wakeup")
    analog = waves(read_wrdata, os.path.join(folder, "analog.txt"),
                   ["time", "v(xdut.ramp)", "v(xdut.vbp_cmp)", "v(xdut.pwr)", "v(xdut.rst)"])
    wake = bench_log(inputs.run, "wakeup", TYPICAL, ["wake_ns"])["wake_ns"]
    time = analog["time"] * 1e9
    start = wakeup.EN_TIME * 1e9

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    upper.plot(time, analog["v(xdut.pwr)"], linewidth=1.0, label="pwr")
    upper.plot(time, analog["v(xdut.rst)"], linewidth=1.0, linestyle="--", label="rst")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center right")
    lower.plot(time, analog["v(xdut.ramp)"], linewidth=1.0, label="ramp")
    lower.set_ylabel("ramp (V)")
    lower.set_xlabel("time (ns)")
    bias = lower.twinx()
    bias.plot(time, analog["v(xdut.vbp_cmp)"], linewidth=1.0, color="tab:red", label="vbp_cmp")
    bias.set_ylabel("vbp_cmp (V)")
    for axes in (upper, lower):
        axes.axvline(start, color="0.4", linewidth=0.8, linestyle=":")
        axes.axvline(start + wake, color="0.4", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    lower.legend(handles=lower.get_lines()[:1] + bias.get_lines(), fontsize=7, loc="center right")
    upper.set_title(f"wake-up at tt, en at {start:g} ns, ready {wake:.1f} ns later", fontsize=10)
    finish(plt, figure, f"{run_name(inputs.commit)}, wakeup bench, tt, extracted", path)


def trim_figure(inputs, found, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis = np.arange(ladder.CODES)
    axes.axhspan(1 - ONE_VOLT_WINDOW, 1 + ONE_VOLT_WINDOW, color="0.88",
                 label=f"1 V \u00b1 {100 * ONE_VOLT_WINDOW:g}%")
    for name, figures in found.items():
        if not figures:
            continue
        line, = axes.plot(axis, [figures[f"fs_code{code}"] for code in axis], "o-", markersize=3,
                          linewidth=1.0, label=f"{name}, sweep")
        axes.plot([figures["trim_code"]], [figures["full_scale_v"]], "*", markersize=10,
                  color=line.get_color(),
                  label=f"{name}, code {int(figures['trim_code'])} on its load")
    axes.set_xlabel("trim code")
    axes.set_ylabel(f"full scale over {channel.COUNTS} counts (V)")
    axes.set_xticks(axis)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="best")
    finish(plt, figure, f"{run_name(inputs.commit)}, trim bench, extracted",
           path)


# ------------------------------------------------------------------ datasheet
def render(inputs, folder):
    """The datasheet and its figures, written into folder."""
    corners, benches, config_rows = read_config(inputs.config)
    check_sources(benches)
    report = read_report(inputs.run)
    rows = read_rows(inputs.run, config_rows, corners)
    for row in rows.values():
        if row.figure:
            source_of(row.figure)
    order = [TYPICAL] + [name for name in corners if name != TYPICAL]
    found = trim_figures(inputs, rows, order)

    parts = [
        f"<!-- Generated by make datasheet ({GENERATOR}); do not edit. -->\n\n"
        f"# corvid-ramp datasheet\n\nThis datasheet is made from the {run_name(inputs.commit)}, "
        f"whose verdict was {report['verdict']}, and from the records that each section names.\n",
        description(inputs, rows),
        pin_table(inputs),
        operating_conditions(inputs, {name: corners[name] for name in order}),
        characteristics(inputs, rows),
        conversion_timing(inputs),
        trim_section(inputs, found),
        calibration_section(inputs),
        power_section(inputs, rows, order),
        layout_section(inputs, order),
        open_items(inputs, rows),
    ]
    conversion_figure(inputs, os.path.join(folder, FIGURES["conversion"]))
    wakeup_figure(inputs, os.path.join(folder, FIGURES["wakeup"]))
    trim_figure(inputs, found, os.path.join(folder, FIGURES["trim"]))
    with open(os.path.join(folder, OUTPUT), "w") as handle:
        handle.write("\n".join(parts))


def publish(inputs):
    """Render into a scratch folder beside the output, then move every file into place."""
    os.makedirs(inputs.out, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=inputs.out, prefix=".datasheet-") as scratch:
        render(inputs, scratch)
        for name in [*FIGURES.values(), OUTPUT]:
            os.replace(os.path.join(scratch, name), os.path.join(inputs.out, name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m corvid_ramp.datasheet")
    parser.add_argument("--run", default=os.path.join("build", "signoff", "corvid_ramp"))
    parser.add_argument("--core", default=os.path.join("build", "signoff", "ramp_gen"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--gds", default=Inputs.gds,
                        help="the drawn core that the ramp_gen run judged")
    arguments = parser.parse_args(argv)
    inputs = Inputs(os.path.abspath(arguments.run), os.path.abspath(arguments.core),
                    arguments.commit, gds=os.path.abspath(arguments.gds))
    try:
        publish(inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {os.path.relpath(os.path.join(inputs.out, OUTPUT), ROOT)} and "
          f"{', '.join(FIGURES.values())} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
