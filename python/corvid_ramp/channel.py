# ==============================================================================
# channel.py : full-channel transients under a sign-off corner
# ==============================================================================
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codes, crossing, design, ladder, netlist
from .waves import Vcd, WaveError, read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TEMPLATE = os.path.join(ROOT, "benches", "channel.sp")
LOGIC = os.path.join(ROOT, "build", "rtl", "corvid_cosim.so")
LONG_SETTLE = os.path.join(ROOT, "build", "rtl", "corvid_cosim_long.so")
TOP = os.path.join(ROOT, "spice", "corvid_ramp.spice")

CLOCK_PERIOD, COUNTS, LSB_VOLTS = design.CLOCK_PERIOD, design.COUNTS, design.LSB_VOLTS
MOST_JOBS = 4

# ngspice lines that void a run; the last two mark the transient fallback of a
# failed operating point, which leaves the latches of the channel metastable
FAILURES = re.compile(r"\berror\b|timestep too small|singular matrix|"
                      r"source stepping failed|transient op started", re.I)


class SimulationError(RuntimeError):
    """ngspice stopped, or left no usable output."""


class Corner:
    """The header and leaf netlist that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: missing")
        try:
            self.dvdd = float(environ["SIGNOFF_DVDD"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as problem:
            raise SimulationError(f"corner supplies not given: {problem}") from None
        self.seed = environ.get("SIGNOFF_SEED") or None
        self.jobs = jobs(environ)
        self.netlist = merged_netlist(self.netlist, self.folder)

    @property
    def threshold(self):
        """Logic threshold of the comparator outputs, half of dvdd."""
        return self.dvdd / 2


def merged_netlist(path, folder):
    """The leaf netlist with parallel extracted units merged, written to folder.

    Prints how many transistor instances signoff gave and how many are
    simulated, so every bench log shows the merge.
    """
    with open(path) as handle:
        text, given, written = netlist.merge(handle.read())
    merged = os.path.join(folder, "cells_merged.spice")
    with open(merged, "w") as handle:
        handle.write(f"* {path} with parallel transistors merged by "
                     "python/corvid_ramp/netlist.py\n" + text)
    print(f"transistors_given = {given}")
    print(f"transistors_simulated = {written}")
    return merged


def jobs(environ=os.environ):
    """ngspice processes one bench may run at once (CORVID_JOBS, 1 to 4)."""
    text = environ.get("CORVID_JOBS", str(MOST_JOBS))
    if not text.isdigit() or not 1 <= int(text) <= MOST_JOBS:
        raise SimulationError(f"CORVID_JOBS = {text!r}, expected 1 to {MOST_JOBS}")
    return int(text)


def _set_params(text, params):
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value}", text)
        if count != 1:
            raise ValueError(f"{TEMPLATE}: .param {name} found {count} times")
    return text


def compose(corner, params, template=TEMPLATE, logic=LOGIC):
    """Deck text: the template behind the corner, the leaves and, with logic, the top."""
    with open(template) as handle:
        title, _, body = handle.read().partition("\n")
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if logic:
        if not os.path.isfile(logic):
            raise SimulationError(f"{logic}: missing, run make first")
        lines += [f'.model corvid_logic_cosim d_cosim simulation="{logic}" delay=10p',
                  f".include {TOP}"]
    return "\n".join(lines + [_set_params(body, params)])


def figures(folder, names=()):
    """The "name = value" lines that a run printed in its run.log, as a dict."""
    return read_figures(os.path.join(folder, "run.log"), names)


def read_figures(path, names=()):
    """The "name = value" lines of a log, as a dict.

    A log cut inside a line, a name printed twice, a value that is not a
    finite number or a missing name among names fails.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    with open(path) as handle:
        return parse_figures(handle.read(), path, names)


def parse_figures(text, path, names=(), only=False, optional=()):
    """The "name = value" lines of a text, as a dict.

    With only, lines of other names than those in names and optional are
    passed over, as in an ngspice log whose measures print lines of the same
    form. A name in names must be printed; one in optional may be absent.
    """
    if text and not text.endswith("\n"):
        raise SimulationError(f"{path}: last line is cut")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if only and name not in names and name not in optional:
            continue
        if name in found:
            raise SimulationError(f"{path}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{path}: {name} = {value} is not a number") from None
        if not np.isfinite(found[name]):
            raise SimulationError(f"{path}: {name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return found


def deck_params(path, names):
    """Numeric .param values of a deck, so that its reader takes them from the deck."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+[fpnumk]?)\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{path}: no numeric .param {name}")
        found[name] = ladder.number(match.group(1))
    return found


# CPU seconds of every run of this process, and whether it was simulated here
LEDGER = []
_LEDGER_LOCK = threading.Lock()

# Benches of one sign-off run make some identical runs (the trim search and
# the sixteen levels of the conversion, ramp_linearity and typical benches).
# Such a run is simulated once, by the first bench to ask, and the others wait
# for it and take its output files. The store lives in the folder of that one
# sign-off run (the parent of its spec/ folder), which signoff empties when it
# starts, so no result outlives the run whose netlists made it.
STORE = "run-store"
KEPT = ("run.sp", ".spiceinit")


def _run_root(folder):
    """The sign-off run's folder above folder, or None outside a sign-off run."""
    path = os.path.abspath(folder)
    while True:
        parent = os.path.dirname(path)
        if parent == path:
            return None
        if os.path.basename(path) == "spec":
            return parent
        path = parent


def _significant(text):
    """Text less its comment lines, which differ between benches."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def run_key(deck_text, spiceinit_text):
    """Digest of what a run simulates: the deck, each file it includes and the logic it loads."""
    digest = hashlib.sha256(_significant(spiceinit_text).encode())
    for line in deck_text.splitlines():
        found = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        loaded = re.search(r'simulation="([^"]+)"', line)
        if found:
            with open(found.group(1)) as handle:
                line = ".include " + hashlib.sha256(_significant(handle.read()).encode()).hexdigest()
        elif loaded:
            with open(loaded.group(1), "rb") as handle:
                line = line.replace(loaded.group(1), hashlib.sha256(handle.read()).hexdigest())
        elif line.lstrip().startswith("*"):
            continue
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def _ngspice(folder):
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        problems = [line for line in handle if FAILURES.search(line)]
    if code != 0 or problems:
        detail = "".join(problems[:5]).strip() or f"exit code {code}"
        raise SimulationError(f"{os.path.join(folder, 'run.sp')}: {detail}")
    return usage.ru_utime + usage.ru_stime


def simulate(corner, name, params, template=TEMPLATE, logic=LOGIC):
    """Run one deck in its own folder below the bench folder; return the folder.

    Inside a sign-off run, a deck that another bench of the run has already
    simulated with the same included files is not simulated again: its output
    files are copied from the run's store.
    """
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    text = compose(corner, params, template, logic)
    spiceinit = _spiceinit(corner)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit)
    root = _run_root(corner.folder)
    if root is None:
        seconds = _ngspice(folder)
        with _LEDGER_LOCK:
            LEDGER.append((name, seconds, False))
        return folder
    store = os.path.join(root, STORE, run_key(text, spiceinit))
    os.makedirs(store, exist_ok=True)
    with open(os.path.join(store, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = os.path.join(store, "done")
        if os.path.isfile(done):
            for entry in os.listdir(os.path.join(store, "files")):
                shutil.copy2(os.path.join(store, "files", entry), folder)
            with open(done) as handle:
                source = handle.read().strip()
            with open(os.path.join(folder, "taken_from"), "w") as handle:
                handle.write(source + "\n")
            with _LEDGER_LOCK:
                LEDGER.append((name, 0.0, True))
            return folder
        seconds = _ngspice(folder)
        files = os.path.join(store, "files")
        os.makedirs(files, exist_ok=True)
        for entry in os.listdir(folder):
            path = os.path.join(folder, entry)
            if entry not in KEPT and os.path.isfile(path):
                shutil.copy2(path, files)
        with open(done, "w") as handle:
            handle.write(folder + "\n")
    with _LEDGER_LOCK:
        LEDGER.append((name, seconds, False))
    return folder


def run_all(corner, tasks):
    """Run (function, arguments) pairs on corner.jobs threads, results in order.

    Every task is finished before the first failure is raised, so no ngspice
    process outlives the bench.
    """
    with ThreadPoolExecutor(max_workers=corner.jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def _spiceinit(corner):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


class AnalogRun:
    """Ramp, comparator bias line and supply current of one full-channel run."""

    def __init__(self, folder, stop):
        analog = read_wrdata(os.path.join(folder, "analog.txt"),
                             ["time", "v(xdut.ramp)", "v(xdut.vbp_cmp)", "v(xdut.rst)",
                              "v(xdut.pwr)", "v(xdut.cmp0)", "v(xdut.cell0)", "i(vavdd)"],
                             until=stop)
        self.folder = folder
        self.time = analog["time"]
        self.ramp = analog["v(xdut.ramp)"]
        self.vbp_cmp = analog["v(xdut.vbp_cmp)"]
        self.reset = analog["v(xdut.rst)"]
        self.powered = analog["v(xdut.pwr)"]
        self.first_comparator = analog["v(xdut.cmp0)"]
        self.first_cell = analog["v(xdut.cell0)"]
        self.supply = -analog["i(vavdd)"]

    @property
    def release(self):
        """Time at which the ramp's reset falls, through half of its high level."""
        high = float(self.reset.max())
        if high < 1.0:
            raise WaveError(f"{self.folder}: the ramp's reset never rose (peak {high:.3f} V)")
        held = self.reset >= high / 2
        falls = np.nonzero(held[:-1] & ~held[1:])[0]
        if falls.size == 0:
            raise WaveError(f"{self.folder}: the ramp's reset never fell")
        index = falls[0]
        return float(np.interp(high / 2, [self.reset[index + 1], self.reset[index]],
                               [self.time[index + 1], self.time[index]]))

    def mean_supply(self, start, stop):
        """Mean avdd current between two times, by trapezoids on the run's own steps."""
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 10:
            raise WaveError(f"only {inside.sum()} samples between {start:.4g} and {stop:.4g} s")
        mean = float(np.trapezoid(self.supply[inside], self.time[inside])
                     / (self.time[inside][-1] - self.time[inside][0]))
        if not mean > 0:
            raise WaveError(f"{self.folder}: avdd delivers {mean:.4g} A between "
                            f"{start:.4g} and {stop:.4g} s")
        return mean

    def first_delay(self, threshold):
        """Decision delay of comparator 0 after the ramp passes its cell."""
        return crossing.decision_delay(self.time, self.ramp, self.first_cell,
                                       self.first_comparator, threshold)

    def first_fire(self, threshold, after):
        """Time at which comparator 0's output first rises through threshold after a time.

        The output must be low at that time, so that a glitch at power-up or a
        comparator already high when the count opens is never taken for its
        decision.
        """
        if np.interp(after, self.time, self.first_comparator) >= threshold:
            raise WaveError(f"{self.folder}: comparator 0 is high at {after:.4g} s")
        above = self.first_comparator >= threshold
        rises = np.nonzero(above[1:] & ~above[:-1] & (self.time[1:] >= after))[0] + 1
        if rises.size == 0:
            raise WaveError(f"{self.folder}: comparator 0 never rose through {threshold} V "
                            f"after {after:.4g} s")
        index = rises[0]
        return float(np.interp(threshold, self.first_comparator[index - 1:index + 1],
                               self.time[index - 1:index + 1]))


class ChannelRun(AnalogRun):
    """A full-channel run that reached eoc, with its codes and fired bits."""

    def __init__(self, folder, stop):
        super().__init__(folder, stop)
        printed = figures(folder, ["time_points"])
        if int(printed["time_points"]) != self.time.size:
            raise WaveError(f"{folder}: {self.time.size} rows in analog.txt, "
                            f"ngspice kept {int(printed['time_points'])} time points")
        end = self.time[-1]
        digital = Vcd(os.path.join(folder, "digital.vcd"), end)
        words = [Vcd(os.path.join(folder, f"cell{cell}.vcd"), end)
                 for cell in range(codes.CELLS)]
        self.codes, self.fired, self.eoc_time = codes.read_channel(digital, words)
        self.count_open = self.eoc_time - COUNTS * CLOCK_PERIOD


def params(levels, vramp0=0.41, trim=8, stop=600e-9):
    if len(levels) != codes.CELLS:
        raise ValueError(f"{len(levels)} levels for {codes.CELLS} cells")
    values = {"vramp0_level": f"{vramp0:.6f}", "trim_code": str(int(trim)),
              "t_stop": f"{stop * 1e9:.1f}n"}
    for cell, level in enumerate(levels):
        values[f"vin{cell}_level"] = f"{level:.6f}"
    return values


def convert(corner, name, levels, vramp0=0.41, trim=8, stop=600e-9):
    folder = simulate(corner, name, params(levels, vramp0, trim, stop))
    return ChannelRun(folder, stop)


def cpu_report():
    """Lines giving the number of channel runs and their CPU seconds.

    A run taken from the sign-off run's store costs this bench nothing and is
    counted apart.
    """
    with _LEDGER_LOCK:
        entries = list(LEDGER)
    lines = [f"cpu_s_{name} = {seconds:.1f}" for name, seconds, taken in entries if not taken]
    lines += [f"taken_{name} = 1" for name, seconds, taken in entries if taken]
    lines.append(f"channel_runs = {sum(1 for entry in entries if not entry[2])}")
    lines.append(f"channel_runs_taken = {sum(1 for entry in entries if entry[2])}")
    lines.append(f"channel_cpu_s = {sum(seconds for _, seconds, _ in entries):.1f}")
    return lines
