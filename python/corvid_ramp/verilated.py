# ==============================================================================
# verilated.py : build and run SystemVerilog benches with Verilator
# ==============================================================================
import os
import shutil
import subprocess

from .channel import CLOCK_PERIOD, ROOT, SimulationError

RTL = os.path.join(ROOT, "rtl", "corvid_logic.sv")
MODEL = [os.path.join(ROOT, "model", "corvid_analog.sv"),
         os.path.join(ROOT, "model", "corvid_model.sv"), RTL]
# every bench top takes the clock period, in ns, from channel.py
PERIOD = {"PERIOD": CLOCK_PERIOD * 1e9}


def overrides(parameters, flag):
    """Command-line overrides of a top's parameters, as -G (Verilator) or -P<top>. (Icarus)."""
    return [f"{flag}{name}={value:g}" for name, value in parameters.items()]


def build(folder, top, sources, parameters=PERIOD):
    """Binary of the SystemVerilog top, compiled on one thread in folder/obj_<top>."""
    if shutil.which("verilator") is None:
        raise SimulationError("verilator is not on PATH")
    for path in sources:
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: missing")
    folder = os.path.abspath(folder)
    work = os.path.join(folder, f"obj_{top}")
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(folder, f"verilate_{top}.log")
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", top,
               "-Mdir", work, *overrides(parameters, "-G"), *sources]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    binary = os.path.join(work, f"V{top}")
    if status != 0 or not os.path.isfile(binary):
        with open(log) as handle:
            tail = handle.read()[-2000:]
        raise SimulationError(f"verilator failed on {top} (exit {status}):\n{tail}")
    return binary


def run(binary, arguments, folder, name):
    """Output of one run of a built bench; a non-zero exit or $fatal fails."""
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run([binary, *arguments], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{binary} stopped (exit {result.returncode}):\n"
                              f"{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout
