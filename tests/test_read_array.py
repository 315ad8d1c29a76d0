import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import gen_read_array  # noqa: E402

DECK = gen_read_array.deck()


def test_every_position_is_a_port_holding_the_read_data():
    ports = re.findall(r"^Xport_(\d+)_(\d+) (\S+) WL(\d+) BL(\d+) VSS bk_port$", DECK, re.M)
    assert len(ports) == 256
    for row, column, gate, wordline, bitline in ports:
        row, column = int(row), int(column)
        assert (int(wordline), int(bitline)) == (row, column)
        assert gate == ("VDDA" if gen_read_array.data(row, column) else "VSS")


def test_each_row_has_ones_and_zeros():
    for row in range(16):
        ones = sum(gen_read_array.data(row, column) for column in range(16))
        assert 0 < ones < 16


def test_rows_are_read_in_order_one_a_cycle():
    # the address pins take row r from the falling edge before its read
    edges = gen_read_array.clock_edges()
    assert [b - a for a, b in zip(edges, edges[1:])] == [20] * 16
    for bit in range(4):
        line = re.search(rf"^VRA{bit} ra{bit}_s 0 pwl\((.*)\)$", DECK, re.M).group(1)
        words = line.split()
        levels = {float(words[index].rstrip("n")): words[index + 1] for index in range(0, len(words), 2)}
        for read, row in enumerate(gen_read_array.READS, start=1):
            before = [level for time, level in levels.items() if time <= edges[read] - 1]
            assert before[-1] == ("{vddd}" if (row >> bit) & 1 else "{0}"), (bit, row)


def test_every_bit_is_checked_against_its_data_once():
    checks = re.findall(r"let read_errors = read_errors \+ \(\(level gt half\) ne (\d)\)", DECK)
    expected = [gen_read_array.data(row, column) for row in gen_read_array.READS for column in range(16)]
    assert [int(value) for value in checks] == expected
    assert "if failed eq 0 and checked eq 256" in DECK


def test_margins_take_ones_below_ref_and_zeros_above():
    ones = DECK.count("let margin1 = min(margin1, ref_sae - bl_sae)")
    zeros = DECK.count("let margin0 = min(margin0, bl_sae - ref_sae)")
    total = sum(gen_read_array.data(row, column) for row in range(16) for column in range(16))
    assert (ones, zeros) == (total, 256 - total)


def test_no_step_is_longer_than_half_a_nanosecond():
    assert re.search(r"^tran 1n \S+ 0 0\.5n$", DECK, re.M)
