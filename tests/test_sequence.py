# ----------------------------------------------------------------------------
# test_sequence.py    pin sequences of the macro benches
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sequence  # noqa: E402


def test_function_reads_back_what_was_written():
    reads = sequence.expected_reads("function")
    written = {(item.row, item.word): item.data for item in sequence.function_accesses() if item.kind == "write"}
    assert len(reads) == 8
    assert all(read.expected == written[read.row, read.word] for read in reads)


def test_function_reads_one_then_zero_on_every_bit():
    words = [read.expected for read in sequence.expected_reads("function")]
    assert any(first == 0b1111 and second == 0b0000 for first, second in zip(words, words[1:]))


def test_function_changes_pins_late_between_opposite_writes():
    accesses = sequence.function_accesses()
    late = [(before, after) for before, after in zip(accesses, accesses[1:]) if after.late]
    assert late and all(before.kind == after.kind == "write" and before.data ^ after.data == 0b1111 for before, after in late)
    cycle = sequence.FIRST_ACCESS_CYCLE + accesses.index(late[0][1])
    edge = sequence.rise_ns(cycle - 1) + sequence.LATE_CHANGE_NS
    assert (edge, 1) in sequence.pin_levels("function")["WS0"]


def test_pattern_covers_every_word_then_the_far_row_and_column():
    accesses = sequence.pattern_accesses()
    writes = [item for item in accesses if item.kind == "write"]
    assert len(writes) == 64 + 19
    assert {(item.row, item.word) for item in writes[:64]} == {(row, word) for row in range(16) for word in range(4)}
    assert all(item.data == sequence.checkerboard(item.row, item.word) for item in writes[:64])
    far = {(item.row, item.word) for item in writes[64:]}
    assert far == {(15, word) for word in range(4)} | {(row, 3) for row in range(16)}
    assert all(item.data == 0b1111 ^ sequence.checkerboard(item.row, item.word) for item in writes[64:])
    reads = sequence.expected_reads("pattern")
    assert all(accesses.index(item) > accesses.index(writes[-1]) for item in accesses if item.kind == "read")
    assert {(read.row, read.word) for read in reads} == {(row, word) for row in range(16) for word in range(4)}
    assert len(reads) == 65
    for read in reads:
        flip = 0b1111 if (read.row, read.word) in far else 0
        assert read.expected == sequence.checkerboard(read.row, read.word) ^ flip


def test_cells_start_opposite_to_their_first_write():
    state = sequence.initial_state("pattern")
    for row in range(16):
        for word in range(4):
            bit = sequence.checkerboard(row, word) & 1
            assert state[row, sequence.column(0, word)] == 1 - bit


def test_pwl_times_increase():
    for levels in sequence.pin_levels("pattern").values():
        text = sequence.pwl(levels).split()
        times = [float(word.rstrip("n")) for word in text[0::2]]
        assert times == sorted(times) and len(set(times)) == len(times)


def test_stimulus_measures_the_rwlm_of_each_read():
    text = sequence.stimulus("function")
    first = sequence.expected_reads("function")[0]
    assert f".meas tran rf0 when v(xdut.xcore.rwlm{first.rwlm})" in text
    assert text.count(".ic ") == 256


def test_initial_states_cover_every_cell_once():
    for name in sequence.SEQUENCES:
        lines = [line for line in sequence.stimulus(name).splitlines() if line.startswith(".ic ")]
        assert len(lines) == len(set(lines)) == sequence.ROWS * sequence.ROWS
        assert all(line.count("v(") == 1 and line.split("(")[1].split(")")[0].endswith("_q") for line in lines)


def test_pattern_reads_never_repeat_the_last_word():
    words = [read.expected for read in sequence.expected_reads("pattern")]
    assert all(first ^ second == 0b1111 for first, second in zip(words, words[1:]))


def test_pattern_changes_pins_late_on_reads_and_writes():
    accesses = sequence.pattern_accesses()
    late = [item for item in accesses if item.late]
    assert {item.kind for item in late} == {"write", "read"}
    assert len(late) == len(accesses) // 3


def test_alternating_refuses_unbalanced_words():
    try:
        sequence.alternating([(0, 0), (0, 2), (1, 1)] + [(2, 0)])
    except ValueError:
        return
    raise AssertionError("three even words and one odd cannot alternate")


def test_alternating_keeps_every_word_once():
    words = [(row, word) for row in range(3) for word in range(4)]
    order = sequence.alternating(words)
    assert sorted(order) == sorted(words)
    assert all(sum(first) % 2 != sum(second) % 2 for first, second in zip(order, order[1:]))


def test_storage_node_is_the_flat_name_of_each_cell_q():
    """The extracted array names q of instance xr3c7 xr3c7_q, from the array's instance and the cell's net."""
    array = (ROOT / "cells" / "sirten_array.spice").read_text()
    cell = (ROOT / "cells" / "sirten_bitcell.spice").read_text()
    instances = re.findall(r"^(xr\d+c\d+) ", array, re.M)
    assert len(instances) == 256
    assert re.search(r"^x\S+\s+q\s", cell, re.M)
    assert sequence.storage_node("xdut.xarray", 3, 7) == "xdut.xarray.xr3c7_q"
    assert {sequence.storage_node("", row, col)[1:] for row in range(16) for col in range(16)} == {f"{name}_q" for name in instances}


def test_initial_states_name_nets_of_the_extracted_array():
    netlist = ROOT / "build" / "extracted" / "sirten_array.spice"
    if not netlist.exists():
        subprocess.run(["signoff", "extract", "signoff/sirten.toml", "sirten_array"], cwd=ROOT, check=True)
    nets = set(netlist.read_text().split())
    for name in (*sequence.SEQUENCES, *sequence.STATES):
        text = sequence.stimulus(name) if name in sequence.SEQUENCES else sequence.core_state(name)
        nodes = re.findall(r"^\.ic v\((\S+)\)", text, re.M)
        assert nodes and all(node.split(".")[-1] in nets for node in nodes)
