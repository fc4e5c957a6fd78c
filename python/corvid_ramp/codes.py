# ==============================================================================
# codes.py : Gray decode and code extraction of the channel
# ==============================================================================
import numpy as np

from .design import BITS, CELLS, FULL_SCALE
from .waves import WaveError


def gray_to_binary(gray):
    if not 0 <= gray < (1 << BITS):
        raise ValueError(f"Gray word {gray} out of range")
    binary = gray
    shift = gray >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def binary_to_gray(binary):
    return binary ^ (binary >> 1)


def word_at(vcd, cell, time):
    """Gray word of one cell's capture register at a time, from its eight bits."""
    word = 0
    for bit in range(BITS):
        value = vcd.value(f"c{cell}b{bit}", time)
        if value not in "01":
            raise WaveError(f"cell {cell} bit {bit} is {value!r} at {time:.4g} s")
        word |= int(value) << bit
    return word


def read_channel(digital, words):
    """Codes and fired bits of every cell at the first rising edge of eoc.

    digital holds eoc and the fired bits, words[cell] that cell's eight code
    bits (eprvcd takes at most 93 signals a file). Returns (codes, fired,
    eoc_time). A cell that never fired holds Gray 255 (8'h80) and reads 255;
    its fired bit tells it apart from a real 255.
    """
    if len(words) != CELLS:
        raise WaveError(f"{len(words)} code dumps, expected {CELLS}")
    edges = digital.edges("eoc")
    if not edges:
        raise WaveError(f"{digital.path}: eoc never rose")
    eoc_time = edges[0]
    sample = eoc_time + 1e-12
    codes = []
    fired = []
    for cell in range(CELLS):
        codes.append(gray_to_binary(word_at(words[cell], cell, sample)))
        state = digital.value(f"f{cell}", sample)
        if state not in "01":
            raise WaveError(f"fired bit of cell {cell} is {state!r}")
        fired.append(state == "1")
    return np.array(codes), np.array(fired), eoc_time


def converted(codes, fired):
    """Cells that fired inside the count and read a code clear of both ends."""
    codes = np.asarray(codes)
    return np.asarray(fired) & (codes > 0) & (codes < FULL_SCALE)


def worst(errors):
    """Index and value of the largest magnitude in a list of signed errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to rank")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])
