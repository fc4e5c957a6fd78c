#!/usr/bin/env python3
# ==============================================================================
# flow.py : OpenROAD flow of the conversion logic, slack and Gray skew
# ==============================================================================
"""Command bench `logic_flow`, run from the project root.

The stock OpenROAD-flow-scripts flow takes rtl/corvid_logic.sv to a routed
ihp-sg13g2 block in $SIGNOFF_DIR (build/flow/ when that is not set). The
routed netlist is then timed with its extracted parasitics at the kit's slow
and fast Liberty corners, one corner at a time, and the Gray bus is measured
at every capture register.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import Counter

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from corvid_ramp import design  # noqa: E402

FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
CONSTRAINTS = os.path.join(FLOW, "constraint.sdc")
TIMING = os.path.join(FLOW, "timing.tcl")

DESIGN = "corvid_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CAPTURES = design.CELLS
BITS = design.BITS
TOOLS = ("make", "yosys", "openroad")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


# ------------------------------------------------------------------ set-up
def find_tools(path=None):
    """Absolute paths of make, yosys and openroad, from PATH or the given path."""
    found = {}
    for tool in TOOLS:
        location = shutil.which(tool, path=path)
        if location is None:
            raise FlowError(f"missing tool: {tool} is not on PATH")
        found[tool] = location
    return found


def flow_home(environ=os.environ):
    home = environ.get("FLOW_HOME", "")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError(f"FLOW_HOME = {home!r} holds no OpenROAD-flow-scripts Makefile")
    if not os.path.isdir(os.path.join(home, "platforms", PLATFORM)):
        raise FlowError(f"{home} has no platform {PLATFORM}")
    return home


def run_folder(environ=os.environ):
    return os.path.abspath(environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not finite")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{where}: {text!r} is not a count")
    return int(text)


# ------------------------------------------------------------------ flow
class Run:
    """The folders that the flow writes under WORK_HOME."""

    def __init__(self, folder):
        self.folder = folder
        tail = os.path.join(PLATFORM, DESIGN, "base")
        self.results = os.path.join(folder, "results", tail)
        self.reports = os.path.join(folder, "reports", tail)
        self.logs = os.path.join(folder, "logs", tail)

    def result(self, name):
        return os.path.join(self.results, name)

    def report(self, name):
        return os.path.join(self.reports, name)

    def log(self, name):
        return os.path.join(self.logs, name)


def design_environ():
    """The numbers that constraint.sdc reads from the environment."""
    return {"CORVID_CLOCK_PERIOD_NS": f"{design.CLOCK_PERIOD * 1e9:g}",
            "CORVID_CELLS": str(design.CELLS)}


def run_flow(run, tools, home):
    """Every stage of the stock flow, from synthesis to the final report."""
    os.makedirs(run.folder, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(run.folder, name), ignore_errors=True)

    command = [tools["make"], "-f", os.path.join(home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run.folder}",
               f"OPENROAD_EXE={tools['openroad']}", f"YOSYS_EXE={tools['yosys']}"]
    environ = dict(os.environ, TMPDIR="/tmp", **design_environ())
    log_path = os.path.join(run.folder, "make.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run.folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environ)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-25:]
        raise FlowError("the flow failed (make exit %d):\n%s" % (result.returncode, "\n".join(tail)))


# ------------------------------------------------------------------ routing
def route_violations(log_text, drc_text, where="route"):
    """Detailed-route DRC violations and antenna nets and pins after the final route.

    The count is the last one the detailed router printed, and the DRC report
    it wrote must list the same number of violations.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                        log_text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{where}: no detailed-route violation count")
    drc = count(counts[-1], f"{where}: detailed-route violations")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != drc:
        raise FlowError(f"{where}: the router counted {drc} violations, its report lists {listed}")

    antenna = {}
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"\[INFO {code}\] Found (\S+) {kind} violations\.", log_text)
        if not found:
            raise FlowError(f"{where}: no antenna {kind} count")
        antenna[kind] = count(found[-1], f"{where}: antenna {kind} violations")
    return drc, antenna["net"], antenna["pin"]


# ------------------------------------------------------------------ timing
def run_timing(run, tools, home, corner):
    """Slack and Gray bus arrivals of the routed block at one Liberty corner."""
    liberty = os.path.join(home, "platforms", PLATFORM, "lib", LIBERTY[corner])
    environ = dict(os.environ,
                   TIMING_DATABASE=run.result("6_final.odb"),
                   TIMING_PARASITICS=run.result("6_final.spef"),
                   TIMING_LIBERTY=liberty,
                   TIMING_CONSTRAINTS=CONSTRAINTS,
                   **design_environ(),
                   TIMING_REPORT=os.path.join(run.folder, f"timing_{corner}.rpt"))
    output = os.path.join(run.folder, f"timing_{corner}.txt")
    with open(output, "w") as handle:
        result = subprocess.run([tools["openroad"], "-exit", "-no_init", "-threads", "1", TIMING],
                                cwd=run.folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environ)
    text = read_text(output)
    if result.returncode != 0:
        raise FlowError(f"{output}: openroad exit {result.returncode}\n" + text[-2000:])
    return parse_timing(text, output)


def parse_timing(text, where="timing"):
    """Worst setup and hold slack (ns), the arrivals at every capture register
    and the earliest strobe that armed opens.

    arrivals maps (capture, bit) to the late data arrival of a rise and of a
    fall at D and the late strobe arrival at CLK, all in ns from their sources.
    armed is the earliest delay from armed's clock pin to a capture's clock pin.
    """
    slack = {}
    arrivals = {}
    captures = None
    armed = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "slack":
            if len(words) != 3 or words[1] not in ("setup", "hold"):
                raise FlowError(f"{where}: unreadable line {line!r}")
            if words[1] in slack:
                raise FlowError(f"{where}: {words[1]} slack printed twice")
            slack[words[1]] = number(words[2], f"{where}: {words[1]} slack")
        elif words[0] == "arrival":
            if len(words) != 6:
                raise FlowError(f"{where}: unreadable line {line!r}")
            key = (count(words[1], f"{where}: capture"), count(words[2], f"{where}: bit"))
            if key in arrivals:
                raise FlowError(f"{where}: capture {key[0]} bit {key[1]} printed twice")
            arrivals[key] = tuple(number(word, f"{where}: capture {key[0]} bit {key[1]}")
                                  for word in words[3:])
        elif words[0] == "captures":
            captures = count(words[1], f"{where}: captures") if len(words) == 2 else -1
        elif words[0] == "armed":
            if len(words) != 2 or armed is not None:
                raise FlowError(f"{where}: unreadable or repeated line {line!r}")
            armed = number(words[1], f"{where}: armed to strobe")

    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"{where}: no {kind} slack")
    expected = {(index, bit) for index in range(CAPTURES) for bit in range(BITS)}
    missing = sorted(expected - set(arrivals))
    if missing:
        raise FlowError(f"{where}: no arrival at capture {missing[0][0]} bit {missing[0][1]}"
                        f" ({len(missing)} missing)")
    extra = sorted(set(arrivals) - expected)
    if extra:
        raise FlowError(f"{where}: unknown capture {extra[0][0]} bit {extra[0][1]}")
    if captures != len(expected):
        raise FlowError(f"{where}: the timing run counted {captures} capture bits, "
                        f"expected {len(expected)}")
    if armed is None:
        raise FlowError(f"{where}: no armed to strobe delay")
    return {"setup": slack["setup"], "hold": slack["hold"], "arrivals": arrivals,
            "armed": armed}


def armed_allowance(constraints_text, where="constraints"):
    """The armed-to-strobe delay (ns) that the captures' clear bound counts on."""
    match = re.search(rf"^\s*set\s+armed_to_strobe\s+(\S+)\s*$", constraints_text, re.MULTILINE)
    if not match:
        raise FlowError(f"{where}: no armed_to_strobe")
    return number(match.group(1), f"{where}: armed_to_strobe")


def check_armed(timing, allowance):
    """Fails where armed opens a strobe sooner than the clear bound allows for."""
    for corner, result in timing.items():
        if result["armed"] < allowance:
            raise FlowError(f"armed reaches a capture's clock pin {result['armed']:.4f} ns after "
                            f"its clock edge at {corner}, under the {allowance} ns that the "
                            "clear bound in constraint.sdc allows for")


def gray_skew(arrivals):
    """Largest spread of the Gray bus at one capture register, and where.

    At each capture the data arrival of every bit, rise and fall, less the
    strobe arrival at the same register's clock pin, gives sixteen offsets.
    The spread is the latest offset less the earliest. Returns the worst
    spread over the captures, its capture, and that capture's latest and
    earliest (bit, transition).
    """
    worst = None
    for index in range(CAPTURES):
        offsets = []
        for bit in range(BITS):
            rise, fall, strobe = arrivals[(index, bit)]
            offsets.append((rise - strobe, bit, "rise"))
            offsets.append((fall - strobe, bit, "fall"))
        latest, earliest = max(offsets), min(offsets)
        spread = latest[0] - earliest[0]
        if worst is None or spread > worst[0]:
            worst = (spread, index, latest[1:], earliest[1:])
    return worst


# ------------------------------------------------------------------ capture cells
def liberty_clears(liberty_text):
    """Map of every Liberty flip-flop cell to its asynchronous kinds ('clear', 'preset')."""
    kinds = {}
    starts = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", liberty_text, re.MULTILINE))
    for match, following in zip(starts, starts[1:] + [None]):
        body = liberty_text[match.end():following.start() if following else len(liberty_text)]
        flop = re.search(r"^\s*ff\s*\([^)]*\)\s*\{(.*?)\}", body, re.MULTILINE | re.DOTALL)
        if flop:
            kinds[match.group(1)] = tuple(kind for kind in ("clear", "preset")
                                          if re.search(rf"^\s*{kind}\s*:", flop.group(1),
                                                       re.MULTILINE))
    return kinds


def capture_cells(netlist_text, liberty_text, where="netlist"):
    """Cell types of the 128 held bits and 16 fired bits, with their asynchronous kinds.

    Every capture register must be a kit flip-flop with an asynchronous clear
    or preset. Returns ({"held": Counter, "hit": Counter}, {cell: kinds}).
    """
    # Yosys names a register after its signal and cell type ($_DFFE_PP0N_);
    # the tie cells that the flow adds later carry a further number.
    pattern = re.compile(r"^\s*(\w+)\s+\\?capture\[(\d+)\]\.(held\[(\d)\]|hit)\$_[A-Z0-9_]*[A-Z0-9]_\s*\(",
                         re.MULTILINE)
    found = {}
    for match in pattern.finditer(netlist_text):
        cell, index, name = match.group(1), int(match.group(2)), match.group(3)
        key = (index, name)
        if key in found:
            raise FlowError(f"{where}: capture {index} {name} appears twice")
        found[key] = cell

    expected = {(index, f"held[{bit}]") for index in range(CAPTURES) for bit in range(BITS)}
    expected |= {(index, "hit") for index in range(CAPTURES)}
    missing = sorted(expected - set(found))
    if missing:
        raise FlowError(f"{where}: no register for capture {missing[0][0]} {missing[0][1]}"
                        f" ({len(missing)} missing)")

    kinds = liberty_clears(liberty_text)
    cells = {"held": Counter(), "hit": Counter()}
    for (index, name), cell in sorted(found.items()):
        if cell not in kinds:
            raise FlowError(f"{where}: capture {index} {name} is a {cell}, not a kit flip-flop")
        if not kinds[cell]:
            raise FlowError(f"{where}: capture {index} {name} is a {cell}, "
                            "which has no asynchronous clear or preset")
        cells["hit" if name == "hit" else "held"][cell] += 1
    return cells, {cell: kinds[cell] for group in cells.values() for cell in group}


# ------------------------------------------------------------------ bench
def main():
    started = time.monotonic()
    try:
        tools = find_tools()
        home = flow_home()
        run = Run(run_folder())

        run_flow(run, tools, home)

        drc, antenna_nets, antenna_pins = route_violations(
            read_text(run.log("5_2_route.log")), read_text(run.report("5_route_drc.rpt")),
            run.log("5_2_route.log"))
        slow_liberty = os.path.join(home, "platforms", PLATFORM, "lib", LIBERTY["slow"])
        cells, kinds = capture_cells(read_text(run.result("1_2_yosys.v")),
                                     read_text(slow_liberty), run.result("1_2_yosys.v"))
        timing = {corner: run_timing(run, tools, home, corner) for corner in LIBERTY}
        allowance = armed_allowance(read_text(CONSTRAINTS), CONSTRAINTS)
        check_armed(timing, allowance)
    except FlowError as problem:
        print(f"logic_flow: {problem}", file=sys.stderr)
        return 1

    figures = {
        "route_violations": drc + antenna_nets,
        "route_drc_violations": drc,
        "route_antenna_nets": antenna_nets,
        "route_antenna_pins": antenna_pins,
    }
    skews = {}
    for corner, result in timing.items():
        figures[f"setup_slack_{corner}_ns"] = result["setup"]
        figures[f"hold_slack_{corner}_ns"] = result["hold"]
        skews[corner] = gray_skew(result["arrivals"])
        figures[f"gray_skew_{corner}_ns"] = skews[corner][0]
    figures["gray_skew_ns"] = max(skew[0] for skew in skews.values())

    print("route_violations counts the detailed-route DRC violations and the antenna nets")
    for corner, (spread, index, latest, earliest) in skews.items():
        print(f"gray skew at {corner}: capture {index}, bit {latest[0]} {latest[1]} latest, "
              f"bit {earliest[0]} {earliest[1]} earliest")
    print("armed to strobe, earliest: " + ", ".join(
        f"{result['armed']:.3f} ns at {corner}" for corner, result in timing.items())
        + f" (the clear bound allows for {allowance} ns)")
    for group, label in (("held", "code bits"), ("hit", "fired bits")):
        for cell, number_of in sorted(cells[group].items()):
            print(f"capture {label}: {number_of} x {cell} (asynchronous {' and '.join(kinds[cell])})")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_wall_s"] = time.monotonic() - started
    figures["flow_cpu_s"] = usage.ru_utime + usage.ru_stime

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"logic_flow: {name} = {value} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_s"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
