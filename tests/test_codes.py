# ==============================================================================
# test_codes.py : Gray decode, code extraction and worst-cell pick
# ==============================================================================
import os

import numpy as np
import pytest

from corvid_ramp import codes, design
from corvid_ramp.waves import Vcd, WaveError


# ------------------------------------------------------------------ Gray decode
def test_gray_sequence_decodes_to_known_codes():
    known = {0x00: 0, 0x01: 1, 0x03: 2, 0x02: 3, 0x06: 4, 0x0C: 8, 0x40: 127,
             0xC0: 128, 0x81: 254, 0x80: 255}
    for gray, binary in known.items():
        assert codes.gray_to_binary(gray) == binary


def test_gray_counter_moves_one_bit_a_step():
    words = [codes.binary_to_gray(count) for count in range(design.COUNTS)]
    assert sorted(words) == list(range(design.COUNTS))
    for before, after in zip(words, words[1:]):
        assert bin(before ^ after).count("1") == 1
    assert [codes.gray_to_binary(word) for word in words] == list(range(design.COUNTS))


def test_gray_word_out_of_range_is_refused():
    with pytest.raises(ValueError):
        codes.gray_to_binary(design.COUNTS)


# ------------------------------------------------------------------ channel dump
RUN_END = 620e-9


def _channel(folder):
    digital = Vcd(os.path.join(folder, "digital.vcd"), RUN_END)
    words = [Vcd(os.path.join(folder, f"cell{cell}.vcd"), RUN_END)
             for cell in range(codes.CELLS)]
    return codes.read_channel(digital, words)


def test_logic_dump_reads_known_codes(logic_dump):
    # comparator 0 rises 16.875 ns after the count opens, comparator 1 rises at
    # 136.875 ns and again later, comparator 15 is high throughout and the rest
    # never rise
    values, fired, eoc_time = _channel(logic_dump)
    assert values[0] == 13
    assert values[1] == 109
    assert values[15] == 0
    assert list(values[2:15]) == [255] * 13
    assert fired[0] and fired[1] and fired[15]
    assert not fired[2:15].any()
    assert eoc_time == pytest.approx(583.135e-9, abs=1e-12)
    assert list(np.nonzero(codes.converted(values, fired))[0]) == [0, 1]


def test_truncated_dump_fails(tmp_path, logic_dump):
    source = os.path.join(logic_dump, "digital.vcd")
    with open(source) as handle:
        lines = handle.readlines()
    cut = tmp_path / "digital.vcd"
    start = lines.index("$enddefinitions $end\n")
    cut.write_text("".join(lines[: (start + len(lines)) // 2]))
    digital = Vcd(str(cut), RUN_END)
    words = [Vcd(os.path.join(logic_dump, f"cell{cell}.vcd"), RUN_END)
             for cell in range(16)]
    with pytest.raises(WaveError):
        codes.read_channel(digital, words)


def test_dump_without_header_end_fails(tmp_path):
    cut = tmp_path / "digital.vcd"
    cut.write_text("$timescale 1 fs $end\n$var wire 1 ! eoc $end\n")
    with pytest.raises(WaveError):
        Vcd(str(cut), RUN_END)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(WaveError):
        Vcd(str(tmp_path / "absent.vcd"), RUN_END)


def test_dump_cut_inside_a_line_fails(tmp_path, logic_dump):
    source = os.path.join(logic_dump, "digital.vcd")
    with open(source) as handle:
        text = handle.read()
    cut = tmp_path / "digital.vcd"
    cut.write_text(text[: len(text) - 3])
    with pytest.raises(WaveError):
        Vcd(str(cut), RUN_END)


# ------------------------------------------------------------------ worst cell
def test_worst_cell_in_both_orders():
    errors = [0.2, -1.3, 0.9, 1.1, -0.4]
    index, value = codes.worst(errors)
    assert (index, value) == (1, -1.3)
    index, value = codes.worst(errors[::-1])
    assert (index, value) == (3, -1.3)


def test_worst_cell_refuses_nan():
    with pytest.raises(ValueError):
        codes.worst([0.1, float("nan")])
