"""keeprail encoder bench tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# remove bubbles

def test_hole_in_the_ones_is_filled():
    bits = logic.thermometer(20, 64)
    bits[10] = 0
    assert logic.expected_code(bits, 0) == 20


def test_stray_one_above_the_edge_is_removed():
    bits = logic.thermometer(20, 64)
    bits[22] = 1
    assert logic.expected_code(bits, 0) == 20


def test_bubbles_at_both_ends_of_the_bank():
    bottom = logic.thermometer(6, 64)
    bottom[0] = 0
    top = logic.thermometer(0, 64)
    top[63] = 1
    assert logic.expected_code(bottom, 0) == 6
    assert logic.expected_code(top, 0) == 0


def test_clean_thermometer_counts_exactly():
    assert logic.expected_code(logic.thermometer(37, 64), 0) == 37
    assert logic.expected_code(logic.thermometer(64, 64), 0) == 64


# add trim

def test_trim_is_added_with_its_sign():
    assert logic.expected_code(logic.thermometer(20, 64), -5) == 15
    assert logic.expected_code(logic.thermometer(20, 64), 7) == 27


@pytest.mark.parametrize("count, trim, code", [
    (0, -32, 0), (1, -2, 0), (31, -32, 0), (32, -32, 0), (33, -32, 1),
    (96, 31, 127), (97, 31, 127), (128, 31, 127), (128, -32, 96), (127, -1, 126),
])
def test_trim_saturates_at_each_end(count, trim, code):
    assert logic.expected_code(logic.thermometer(count, 128), trim) == code


@pytest.mark.parametrize("trim", [-33, 32])
def test_trim_outside_six_bits_fails(trim):
    with pytest.raises(LogicError):
        logic.expected_code(logic.thermometer(10, 64), trim)


# write vectors

def test_vector_line_puts_tap_zero_in_the_low_bit():
    assert logic.vector_line(0, logic.thermometer(4, 8), -32, 101, 0, 303) == "0 0f 20 0 101 0 303"
    assert logic.vector_line(1, logic.thermometer(1, 8), 31, 101, 4000, 303) == "1 01 1f 32 101 4000 303"


def test_vectors_are_repeatable_and_short_low_follows_a_held_conversion():
    codes = logic.read_codes(CASES / "logic_transfer_ok.csv")
    first = logic.build_vectors(codes, 64)
    assert first == logic.build_vectors(codes, 64)
    kinds = [int(line.split()[0]) for line in first]
    assert logic.SHORT_HIGH in kinds and logic.SHORT_LOW in kinds
    for before, kind in zip(kinds, kinds[1:]):
        if kind == logic.SHORT_LOW:
            assert before != logic.SHORT_HIGH


# read the transfer table

def test_table_codes_are_read():
    codes = logic.read_codes(CASES / "logic_transfer_ok.csv")
    assert codes == [("tt", 0.6, 43), ("tt", 0.8, 29), ("ss_cold", 0.5, 64)]


@pytest.mark.parametrize("name", [
    "logic_transfer_missing.csv", "logic_transfer_garbled.csv", "logic_transfer_short_row.csv",
    "logic_transfer_no_code.csv", "logic_transfer_code_range.csv", "logic_transfer_empty.csv",
])
def test_bad_table_fails(name):
    with pytest.raises(LogicError):
        logic.read_codes(CASES / name)


# read the testbench summary

def test_summary_is_read():
    text = "miss: vector 3\nsummary conversions 12 valid_rises 12 errors 2\n"
    assert logic.parse_summary(text, ("conversions", "errors")) == {
        "conversions": 12, "valid_rises": 12, "errors": 2}


@pytest.mark.parametrize("text", [
    "", "summary conversions 12\n", "summary conversions 12 errors x\n",
    "summary conversions 12 errors\n",
    "summary conversions 1 errors 0\nsummary conversions 1 errors 0\n",
])
def test_bad_summary_fails(text):
    with pytest.raises(LogicError):
        logic.parse_summary(text, ("conversions", "errors"))
