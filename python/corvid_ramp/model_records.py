# ==============================================================================
# model_records.py : transfer, calibration and noise records from the model
# ==============================================================================
"""python3 -m corvid_ramp.model_records FOLDER

FOLDER holds the runs that `make model` makes at tt: the model bench
(model/), sixteen mismatch samples of the comparator offset deck (offsets/)
and the noise bench (noise/), and the commit they ran on (commit). The model
takes the bench's parameters, with each cell's offset moved by one sample's
draw, and gives the calibration, the full transfer with DNL and INL, and the
code noise. Writes doc/records/model.md and doc/model_transfer.png.
"""
import glob
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import calibration, channel, codes, design, model, verilated
from .waves import WaveError

RECORD = os.path.join(channel.ROOT, "doc", "records", "model.md")
FIGURE = os.path.join(channel.ROOT, "doc", "model_transfer.png")
# the transfer is swept in sixteenths of a code, 0.49 to 1.51 V
SWEEP_STEPS = 16
SWEEP_LOW, SWEEP_HIGH = 0.49, 1.51
NOISE_CONVERSIONS = 200
NOISE_SEED = 1
CHUNKS = 4


# ------------------------------------------------------------------ inputs
def bench_setting(folder):
    """Parameter file and printed figures of the model bench's run."""
    run = os.path.join(folder, "model", "spec", "model", "tt")
    parameters = os.path.join(run, "model_parameters.txt")
    if not os.path.isfile(parameters):
        raise WaveError(f"{parameters}: missing, run the model bench first")
    printed = channel.read_figures(os.path.join(run, "command.log"),
                               ["trim_code", "vramp0_v", "full_scale_v", "agreement_lsb",
                                "offset_mv"])
    return parameters, printed


def sample_offsets(folder):
    """offset_mv of each mismatch sample of the comparator offset deck, by sample."""
    found = {}
    for path in glob.glob(os.path.join(folder, "offsets", "spec", "comparator_offset",
                                       "tt_sample_*", "run.log")):
        number = int(re.search(r"tt_sample_(\d+)", path).group(1))
        found[number] = channel.read_figures(path, ["offset_mv"])["offset_mv"]
    if sorted(found) != list(range(1, codes.CELLS + 1)):
        raise WaveError(f"offset samples {sorted(found)}, expected 1 to {codes.CELLS}")
    return np.array([found[number] for number in range(1, codes.CELLS + 1)]) * 1e-3


def noise_figures(folder):
    path = os.path.join(folder, "noise", "spec", "noise", "tt", "command.log")
    return channel.read_figures(path, ["cell_noise_mv", "comparator_noise_mv", "ramp_ota_noise_mv",
                                   "ramp_dac_noise_mv", "code_noise_mv"])


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise WaveError(f"{path}:{number}: expected a name and a value")
            values[fields[0]] = float(fields[1])
    return values


# ------------------------------------------------------------------ model runs
def drawn(values, samples):
    """Parameters with each cell's offset moved by its sample's draw about their mean."""
    moved = dict(values)
    spread = samples - samples.mean()
    for cell in range(codes.CELLS):
        moved[f"offset_v_{cell}"] = values[f"offset_v_{cell}"] + spread[cell]
    return moved


def convert_parallel(models, settings):
    """Settings split over several model processes, results in order."""
    chunks = np.array_split(np.arange(len(settings)), len(models))
    with ThreadPoolExecutor(max_workers=len(models)) as pool:
        parts = list(pool.map(lambda pair: pair[0].convert([settings[i] for i in pair[1]]),
                              zip(models, chunks)))
    return [result for part in parts for result in part]


def calibrate(chosen, trim, lsb):
    """The calibration procedure on the model, step by step.

    Returns (vramp0, offsets in LSB, sixteen-level codes, residuals, gain, intercept).
    """
    vramp0 = chosen.centre(trim, lsb)
    low, high = chosen.convert([(trim, vramp0, [model.CENTRE_LEVEL] * codes.CELLS),
                                (trim, vramp0 + lsb / 2, [model.CENTRE_LEVEL] * codes.CELLS)])
    offsets = calibration.offsets(low[0], high[0])
    levels, fired = chosen.convert([(trim, vramp0, model.LEVELS)])[0]
    if not codes.converted(levels, fired).all():
        raise WaveError("the sixteen-level run did not convert every cell")
    residuals, gain, intercept = calibration.code_error(model.LEVELS, levels, offsets)
    return vramp0, offsets, levels, residuals, gain, intercept


def transitions(levels, table):
    """First level at which each cell reads each code, NaN where never read.

    table[point, cell] is the code at levels[point]; codes must not fall as
    the level rises.
    """
    table = np.asarray(table)
    if np.any(np.diff(table, axis=0) < 0):
        raise WaveError("a cell's code falls as its level rises")
    found = np.full((codes.FULL_SCALE + 1, table.shape[1]), np.nan)
    for cell in range(table.shape[1]):
        for code in range(1, codes.FULL_SCALE + 1):
            above = np.nonzero(table[:, cell] >= code)[0]
            if above.size and above[0] > 0:
                found[code, cell] = (levels[above[0] - 1] + levels[above[0]]) / 2
    return found


def linearity(edges, offsets, gain, intercept):
    """DNL and INL in LSB of each code and cell after the calibration.

    A code k of cell c reads k - offset after calibration, so its ideal edge
    is where the channel line reaches k - offset - 0.5.
    """
    codes_axis = np.arange(edges.shape[0])[:, None]
    ideal = (codes_axis - np.asarray(offsets)[None, :] - 0.5 - intercept) / gain
    inl = (edges - ideal) * gain
    dnl = np.diff(edges, axis=0) * gain - 1
    return dnl, inl


def code_noise(noisy, trim, vramp0, level):
    """rms code of each cell over repeated conversions at one level."""
    settings = [(trim, vramp0, [level] * codes.CELLS)] * NOISE_CONVERSIONS
    results = convert_parallel(noisy, settings)
    table = np.array([result[0] for result in results], dtype=float)
    return table.std(axis=0), table.mean(axis=0)


# ------------------------------------------------------------------ record
def write_figure(sweep, table, offsets, inl, trim, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100)
    for cell in range(codes.CELLS):
        top.plot(sweep, table[:, cell] - offsets[cell], linewidth=0.6)
    top.set_xlabel("cell level (V)")
    top.set_ylabel("code less its offset")
    top.set_title(f"model transfer, 16 cells, trim code {trim}, tt", fontsize=10)
    top.grid(alpha=0.3)
    axis = np.arange(inl.shape[0])
    for cell in range(codes.CELLS):
        bottom.plot(axis, inl[:, cell], linewidth=0.6)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL after calibration (LSB)")
    bottom.grid(alpha=0.3)
    figure.text(0.01, 0.005, f"generated by make model (python/corvid_ramp/model_records.py), "
                f"runs of commit {commit}", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(FIGURE)
    plt.close(figure)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[0])
    with open(os.path.join(folder, "commit")) as handle:
        commit = handle.read().strip()
    parameters, printed = bench_setting(folder)
    samples = sample_offsets(folder)
    noise = noise_figures(folder)
    values = read_parameters(parameters)
    trim = int(printed["trim_code"])
    lsb = printed["full_scale_v"] / channel.COUNTS

    work = os.path.join(folder, "records")
    binary = verilated.build(work, "model_run", [model.RUNNER, *verilated.MODEL])
    static_values = drawn(values, samples)
    static_path = os.path.join(work, "static_parameters.txt")
    model.write_parameters(static_path, static_values)
    noisy_values = dict(static_values)
    noisy_values.update({
        "noise_v": 1e-3 * float(np.hypot(noise["cell_noise_mv"], noise["comparator_noise_mv"])),
        "ramp_noise_v": 1e-3 * float(np.hypot(noise["ramp_ota_noise_mv"],
                                               noise["ramp_dac_noise_mv"])),
        "noise_seed": NOISE_SEED})
    noisy_path = os.path.join(work, "noisy_parameters.txt")
    model.write_parameters(noisy_path, noisy_values)

    # calibration
    static = [model.Model(binary, static_path, os.path.join(work, f"static{index}"))
              for index in range(CHUNKS)]
    for instance in static:
        os.makedirs(instance.folder, exist_ok=True)
    vramp0, offsets, levels, residuals, gain, intercept = calibrate(static[0], trim, lsb)

    # full transfer, every cell at each level
    sweep = np.arange(SWEEP_LOW, SWEEP_HIGH, 1.0 / channel.COUNTS / SWEEP_STEPS)
    results = convert_parallel(static, [(trim, vramp0, [level] * codes.CELLS) for level in sweep])
    table = np.array([result[0] for result in results])
    edges = transitions(sweep, table)
    dnl, inl = linearity(edges, offsets, gain, intercept)
    inside = slice(2, codes.FULL_SCALE - 1)

    # code noise, a fixed-seed Gaussian sized from the .noise estimate
    noisy = [model.Model(binary, noisy_path, os.path.join(work, f"noisy{index}"))
             for index in range(CHUNKS)]
    for instance in noisy:
        os.makedirs(instance.folder, exist_ok=True)
    noise_rms, noise_mean = code_noise(noisy, trim, vramp0, model.CENTRE_LEVEL)

    write_figure(sweep, table, offsets, inl, trim, commit)
    lines = record_lines(commit, printed, samples, noise, trim, vramp0, lsb, offsets, levels,
                         residuals, gain, intercept, dnl[inside], inl[inside], noise_rms,
                         noise_mean, values)
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


def record_lines(commit, printed, samples, noise, trim, vramp0, lsb, offsets, levels, residuals,
                 gain, intercept, dnl, inl, noise_rms, noise_mean, values):
    worst_dnl = np.nanmax(np.abs(dnl), axis=0)
    worst_inl = np.nanmax(np.abs(inl), axis=0)
    lines = [
        "<!-- Generated by python3 -m corvid_ramp.model_records (make model); do not edit. -->",
        "",
        "# Real-number model records at tt",
        "",
        "## 1 Runs",
        "",
        f"Every figure below is from the model (model/corvid_analog.sv with the product's "
        f"rtl/corvid_logic.sv, Verilator), made by `make model` from runs of commit {commit}. "
        f"Its parameters are those of the `model` bench at tt (ramp_gen extracted, the other "
        f"blocks on the schematic), whose model agreed with the transistors within "
        f"{printed['agreement_lsb']:.0f} LSB on the sixteen-level run. Each cell's comparator "
        f"offset is moved by one of sixteen mismatch samples of `comparator_offset` at tt "
        f"(schematic, sigma {1e3 * samples.std(ddof=1):.2f} mV), taken about their mean.",
        "",
        "## 2 Calibration procedure",
        "",
        "The procedure is run on the model as the system runs it at one corner. The values "
        "of each step are given below.",
        "",
        "| step | action | result |",
        "|---|---|---|",
        f"| 1 | trim code nearest 1 V full scale, from the ramp's slope at every code | code "
        f"{trim}, {printed['full_scale_v']:.4f} V |",
        f"| 2 | vramp0 set so that every cell at 1.0 V reads 127.5 on average | "
        f"{vramp0:.5f} V |",
        f"| 3 | two conversions at 1.0 V, vramp0 half an LSB apart; each cell's offset "
        f"against the channel mean | spread {offsets.max() - offsets.min():.3f} LSB |",
        f"| 4 | sixteen levels 0.52 to 1.48 V, one line fitted for the channel after the "
        f"offsets | gain {gain:.3f} codes/V, intercept {intercept:.3f} |",
        f"| 5 | worst residual about that line | {np.max(np.abs(residuals)):.3f} LSB |",
        "",
        "The offsets found in step 3 are compared below with the drawn ones (the upward "
        "trip less the cell, about the channel mean), per cell in LSB.",
        "",
        "| cell | drawn offset (LSB) | calibrated offset (LSB) | sixteen-level code | residual (LSB) |",
        "|---|---|---|---|---|",
    ]
    drawn_lsb = (samples - samples.mean()) / lsb
    for cell in range(codes.CELLS):
        lines.append(f"| {cell} | {drawn_lsb[cell]:.3f} | {offsets[cell]:.3f} | {levels[cell]} | "
                     f"{residuals[cell]:.3f} |")
    lines += [
        "",
        "A higher trip point makes a cell fire later on the rising ramp, so a positive drawn "
        "offset reads as a positive calibrated one.",
        "",
        "## 3 Transfer after calibration",
        "",
        f"Every cell was converted at levels from {SWEEP_LOW} to {SWEEP_HIGH} V in steps of "
        f"1/{SWEEP_STEPS} of a {1e3 * design.LSB_VOLTS:.3f} mV LSB, with the calibration of "
        "section 2. DNL and INL are taken from the level at which each code is first read, "
        f"over codes 2 to {codes.FULL_SCALE - 1}, "
        "and are in LSB of the fitted channel gain. The resolution of the sweep is "
        f"{1 / SWEEP_STEPS:.3f} LSB.",
        "",
        "| cell | worst DNL (LSB) | worst INL (LSB) |",
        "|---|---|---|",
    ]
    for cell in range(codes.CELLS):
        lines.append(f"| {cell} | {worst_dnl[cell]:.3f} | {worst_inl[cell]:.3f} |")
    lines += [
        f"| channel | {worst_dnl.max():.3f} | {worst_inl.max():.3f} |",
        "",
        "## 4 Code noise",
        "",
        f"ngspice has no periodic noise analysis, so the noise is an estimate from .noise "
        f"(the `noise` bench at tt): {noise['cell_noise_mv']:.4f} mV rms from the held cell, "
        f"{noise['comparator_noise_mv']:.4f} mV from the comparator, "
        f"{noise['ramp_ota_noise_mv']:.4f} mV from the ramp OTA and "
        f"{noise['ramp_dac_noise_mv']:.4f} mV from the DAC, {noise['code_noise_mv']:.4f} mV "
        f"in all. The model adds it as a fixed-seed Gaussian (seed {NOISE_SEED}): the cell "
        f"and comparator share is drawn per cell and conversion, the ramp share once per "
        f"conversion for every cell. {NOISE_CONVERSIONS} conversions at 1.0 V gave the codes "
        "below.",
        "",
        "| cell | mean code | rms code (LSB) |",
        "|---|---|---|",
    ]
    for cell in range(codes.CELLS):
        lines.append(f"| {cell} | {noise_mean[cell]:.2f} | {noise_rms[cell]:.3f} |")
    lines += [
        f"| channel | {noise_mean.mean():.2f} | {np.sqrt(np.mean(noise_rms ** 2)):.3f} |",
        "",
        "## 5 Model parameters",
        "",
        "The parameters from the block runs of the `model` bench are listed below.",
        "",
        "| parameter | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:.6g} |" for name, value in values.items()
              if not name.startswith("offset_v_")]
    lines += [
        "",
        "## 6 Summary",
        "",
        "The main figures of this record are collected below, one a row.",
        "",
        "| figure | value | unit |",
        "|---|---|---|",
        f"| agreement_lsb | {printed['agreement_lsb']:.0f} | LSB |",
        f"| trim_code | {trim} | |",
        f"| full_scale_v | {printed['full_scale_v']:.4f} | V |",
        f"| vramp0_v | {vramp0:.5f} | V |",
        f"| code_error_lsb | {np.max(np.abs(residuals)):.3f} | LSB |",
        f"| worst_dnl_lsb | {worst_dnl.max():.3f} | LSB |",
        f"| worst_inl_lsb | {worst_inl.max():.3f} | LSB |",
        f"| code_noise_rms_lsb | {np.sqrt(np.mean(noise_rms ** 2)):.3f} | LSB |",
        f"| offset_sigma_mv | {1e3 * samples.std(ddof=1):.3f} | mV |",
        "",
        "The transfer and INL of every cell are plotted in doc/model_transfer.png.",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
