# ==============================================================================
# trim_mismatch.py : trim sweep over mismatch samples at the extremes
# ==============================================================================
"""Writes the record of `make trim-mismatch`.

Each corner is one `signoff sim ... trim --samples N`, and every sample
folder below it gives one row, a sample that stopped included, with the line
that stopped it. The crossings run on their own configuration, as the
crossings record does, with dvdd at the end that matches avdd.
"""
import argparse
import glob
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass

from . import limits
from .channel import ROOT, SimulationError, parse_figures
from .crossed_corners import CONFIG as CROSSINGS_CONFIG
from .crossed_corners import MAIN_CONFIG, SUPPLIES

RECORD = os.path.join("doc", "records", "trim_mismatch.md")
OUT = os.path.join("build", "trim_mismatch")
BENCH = "trim"
NETLIST_LINE = re.compile(r"^ramp_gen netlist of every figure: (\S+)\s*$", re.MULTILINE)
FIGURES = ["untrimmed_error_pct", "trim_code", "sweep_error_pct", "largest_step_pct", "fs_code8"]
FULL_SCALE_ROW = "trim_full_scale"
STEP_ROW = "trim_largest_step"


@dataclass(frozen=True)
class Corner:
    name: str
    config: str
    corner: str
    # avdd, dvdd and temperature that every sample must have run at, or None
    point: tuple | None = None

    def at(self):
        if self.point is None:
            return []
        vdd, dvdd, temp = self.point
        return ["--at", f"vdd={vdd:g}", "--at", f"dvdd={dvdd:g}", "--at", f"temp={temp:g}"]


def _crossing(corner, supply, temp):
    vdd, dvdd = supply
    return Corner(f"{corner}_{vdd:g}_{temp:g}", CROSSINGS_CONFIG, corner, (vdd, dvdd, temp))


LOW, HIGH = sorted(SUPPLIES)
CORNERS = [Corner("tt", MAIN_CONFIG, "tt"),
           _crossing("ff_bcs", HIGH, -40),
           _crossing("ss_wcs", LOW, -40),
           _crossing("ff_bcs", HIGH, 125),
           _crossing("ss_wcs", LOW, 125)]


# ------------------------------------------------------------------ samples
class Sample:
    """Figures of one sample, or the reason it has none."""

    def __init__(self, folder, index, corner):
        self.folder = folder
        self.index = index
        self.figures = {}
        self.netlist = None
        self.seed = None
        self.stopped = ""
        if folder is None:
            self.stopped = "did not run"
            return
        try:
            self.seed = _header(os.path.join(folder, "header.spice"), corner)
            self._read(os.path.join(folder, "command.log"))
        except SimulationError as problem:
            self.stopped = str(problem)

    def _read(self, path):
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: missing")
        with open(path, errors="replace") as handle:
            text = handle.read()
        head, marker, tail = text.partition("Traceback (most recent call last):")
        self.figures = parse_figures(head, path, only=True, optional=FIGURES)
        found = NETLIST_LINE.findall(head)
        self.netlist = found[0] if len(set(found)) == 1 else None
        if marker:
            lines = [line.strip() for line in tail.splitlines() if line.strip()]
            self.stopped = lines[-1] if lines else "traceback without a message"
            return
        missing = [name for name in FIGURES if name not in self.figures]
        if missing:
            self.stopped = f"no {', '.join(missing)}"
        elif self.netlist is None:
            self.stopped = ("two ramp_gen netlists named" if found
                            else "no ramp_gen netlist named")

    @property
    def failed(self):
        return bool(self.stopped)


def _header(path, corner):
    """Seed of a sample, refused unless it ran with mismatch at the corner's point."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    seeds = re.findall(r"\bseed\s*=\s*(\d+)", text)
    if len(seeds) != 1:
        raise SimulationError(f"{path}: {len(seeds)} seeds")
    if not re.search(r"^\.lib\s.*_mismatch\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{path}: no mismatch models")
    if corner.point is not None:
        vdd, dvdd, temp = corner.point
        wanted = [("avdd", r"^\.param\s+vdd\s*=\s*(\S+)", vdd),
                  ("dvdd", r"^\.param\s+dvdd\s*=\s*(\S+)", dvdd),
                  ("temperature", r"^\.temp\s+(\S+)", temp)]
        for name, pattern, value in wanted:
            found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
            if len(found) != 1 or abs(float(found[0]) - value) > 1e-9:
                raise SimulationError(f"{path}: {name} is {', '.join(found) or 'not given'}, "
                                      f"not {value:g}")
    return int(seeds[0])


def samples(folder, corner, count):
    """Samples 1 to count of one corner's output folder, and any others found there."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", BENCH, "*_sample_*")):
        match = re.search(r"_sample_(\d+)$", path)
        if match:
            found[int(match.group(1))] = path
    indices = sorted(set(range(1, count + 1)) | set(found))
    return [Sample(found.get(index), index, corner) for index in indices]


# ------------------------------------------------------------------ record
def sigma_pct(found):
    """Sample sigma of fs_code8 relative to its mean, and the count it is over."""
    values = [sample.figures["fs_code8"] for sample in found if not sample.failed]
    if len(values) < 2:
        return None, len(values)
    return 100 * statistics.stdev(values) / statistics.mean(values), len(values)


def _judged(value, row):
    if value is None:
        return "not judged"
    return f"{'missed' if row.misses(value) else 'met'} ({value:.3f})"


def corner_table(found, full_scale, step):
    lines = ["| sample | seed | untrimmed error (%) | trim code | sweep error (%) "
             "| largest step (%) | full scale within 2% | steps within 4% | stopped by |",
             "|---|---|---|---|---|---|---|---|---|"]
    for sample in found:
        figures = sample.figures
        if sample.failed:
            cells = ["failed"] * 6
        else:
            cells = [f"{figures['untrimmed_error_pct']:.3f}", f"{figures['trim_code']:.0f}",
                     f"{figures['sweep_error_pct']:.3f}", f"{figures['largest_step_pct']:.3f}",
                     _judged(figures["sweep_error_pct"], full_scale),
                     _judged(figures["largest_step_pct"], step)]
        seed = "" if sample.seed is None else str(sample.seed)
        reason = sample.stopped.replace(ROOT + os.sep, "").replace("|", "/")
        lines.append(f"| {sample.index} | {seed} | " + " | ".join(cells) + f" | {reason} |")
    return lines


def describe(corner):
    if corner.point is None:
        return f"{corner.corner} of {corner.config}"
    vdd, dvdd, temp = corner.point
    return f"{corner.corner} of {corner.config} at avdd {vdd:g} V, dvdd {dvdd:g} V and {temp:g} C"


def netlist_of(found):
    named = sorted({sample.netlist for sample in found if sample.netlist})
    return " and ".join(named) if named else "not named"


def record(results, commit, count):
    """Text of the record and the number of failures in it.

    results holds (corner, command, exit code, samples) for every corner.
    """
    full_scale, step = limits.row(FULL_SCALE_ROW), limits.row(STEP_ROW)
    every = [sample for *_, found in results for sample in found]
    lines = ["<!-- generated by `make trim-mismatch` (python3 -m corvid_ramp.trim_mismatch), "
             "do not edit -->", "",
             "# Trim sweep with device mismatch", "",
             "Each row below is one mismatch sample of the `trim` bench, run by "
             f"`make trim-mismatch` at commit {commit}, with {count} fixed seeds at every "
             "corner. A sample sweeps the sixteen codes on the stand-in load and takes the "
             "code nearest 1 V. Its sweep error is judged against row "
             f"{FULL_SCALE_ROW} (at most {full_scale.high:g}%) and its largest step against "
             f"row {STEP_ROW} (at most {step.high:g}%). The bench named the ramp_gen netlist "
             f"of its figures as {netlist_of(every)}, "
             "and each section gives it for its own samples. A sample that stopped or printed "
             "too little is listed as failed, with the line that stopped it.", ""]
    failures = 0
    for number, (corner, command, code, found) in enumerate(results, 1):
        failed = [sample for sample in found if sample.failed]
        failures += len(failed) + (code != 0)
        lines += [f"## {number} {corner.name}", "",
                  f"The samples below ran at {describe(corner)}, ramp_gen {netlist_of(found)}, "
                  f"from `{' '.join(command)}`, which exited with {code}.", ""]
        lines += corner_table(found, full_scale, step) + [""]

    lines += [f"## {len(results) + 1} Untrimmed full-scale spread", "",
              "The sample sigma of the code-8 full scale (fs_code8) of each corner is given "
              "below in percent of its mean, over the samples that did not fail.", "",
              "| corner | ramp_gen | samples | sigma of fs_code8 (%) |", "|---|---|---|---|"]
    for corner, _, _, found in results:
        sigma, counted = sigma_pct(found)
        shown = "not computed, fewer than two samples" if sigma is None else f"{sigma:.2f}"
        lines.append(f"| {corner.name} | {netlist_of(found)} | {counted} | {shown} |")
    return "\n".join(lines) + "\n", failures


# ------------------------------------------------------------------ runs
def command(corner, count, jobs, folder, schematic):
    words = ["signoff", "sim", corner.config, BENCH, "--corner", corner.corner,
             "--samples", str(count), "-j", str(jobs)] + corner.at()
    if schematic and corner.config == MAIN_CONFIG:
        words.append("--schematic")
    return words + ["--out", folder]


def run(corner, words, folder):
    """Exit code of one signoff sim, its output kept beside the folder."""
    shutil.rmtree(os.path.join(ROOT, folder), ignore_errors=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, folder + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    with open(os.path.join(ROOT, folder + ".exit"), "w") as handle:
        handle.write(f"{result.returncode}\n")
    return result.returncode


def exit_code(folder):
    """Exit code that a run left beside its folder, or None."""
    path = os.path.join(ROOT, folder + ".exit")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read().strip()
    return int(text) if re.fullmatch(r"-?\d+", text) else None


def commit_name():
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m corvid_ramp.trim_mismatch")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--schematic", action="store_true",
                        help="the tt samples on the schematic ramp_gen, not its extraction")
    parser.add_argument("--no-run", action="store_true",
                        help="write the record from the runs already in --out")
    parser.add_argument("--corners", help="comma-separated corner names, all by default")
    options = parser.parse_args(argv)

    chosen = CORNERS
    if options.corners:
        names = options.corners.split(",")
        chosen = [corner for corner in CORNERS if corner.name in names]
        if len(chosen) != len(names):
            parser.error(f"corners are {', '.join(corner.name for corner in CORNERS)}")

    commit_file = os.path.join(ROOT, options.out, "commit")
    if options.no_run:
        if not os.path.isfile(commit_file):
            print(f"trim-mismatch: {commit_file} is missing", file=sys.stderr)
            return 1
        with open(commit_file) as handle:
            commit = handle.read().strip()
    else:
        commit = commit_name()
        os.makedirs(os.path.dirname(commit_file), exist_ok=True)
        with open(commit_file, "w") as handle:
            handle.write(commit + "\n")

    results = []
    for corner in chosen:
        folder = os.path.join(options.out, corner.name)
        words = command(corner, options.samples, options.jobs, folder, options.schematic)
        code = exit_code(folder) if options.no_run else run(corner, words, folder)
        found = samples(os.path.join(ROOT, folder), corner, options.samples)
        results.append((corner, words, "not recorded" if code is None else code, found))

    text, failures = record(results, commit, options.samples)
    path = os.path.join(ROOT, options.record)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".new", "w") as handle:
        handle.write(text)
    os.replace(path + ".new", path)
    print(f"trim-mismatch: {len(results)} corners, {failures} failures; record in {options.record}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
