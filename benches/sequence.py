# ----------------------------------------------------------------------------
# sequence.py    pin sequences and expected reads of the macro benches
# ----------------------------------------------------------------------------
"""Writes the pin stimulus of the function and pattern benches.

    python3 benches/sequence.py NAME OUTPUT

NAME is function or pattern, for a SPICE include with one PWL source and
2 kOhm resistor per pin, the initial state of every cell and one .meas per
read that finds the fall of the read's RWLM line. NAME may also be a cell
state of the core benches (ones, checkerboard, access).
"""

import dataclasses
import sys

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
PERIOD_NS = 100.0
FIRST_RISE_NS = 50.0
EDGE_NS = 2.0
RESET_START_NS = 100.0
FIRST_ACCESS_CYCLE = 17
LATE_CHANGE_NS = 5.0

ROWS = 16
WORDS = 4
BITS = 4
ARRAY = "xdut.xcore.xarray"
CORE = "xdut.xcore"


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str
    row: int
    word: int
    data: int = 0
    late: bool = False


@dataclasses.dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    word: int
    expected: int

    @property
    def rwlm(self):
        return WORDS * self.row + self.word


def column(bit, word):
    return WORDS * bit + word


def rise_ns(cycle):
    return FIRST_RISE_NS + PERIOD_NS * cycle


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------
def checkerboard(row, word):
    return 0b1111 if (row + word) % 2 else 0b0000


def function_accesses():
    """Writes across rows and word columns, then reads them back.

    The two pairs of opposite writes to neighbouring words change their pins
    5 ns after the rising edge, and words 5/0 and 5/1 give a read of 1 then 0
    on every bit.
    """
    writes = [
        Access("write", 0, 0, 0b1010),
        Access("write", 0, 1, 0b0101, late=True),
        Access("write", 5, 0, 0b1111),
        Access("write", 5, 1, 0b0000, late=True),
        Access("write", 9, 2, 0b0011),
        Access("write", 12, 3, 0b1100),
        Access("write", 15, 3, 0b0110),
        Access("write", 15, 2, 0b1001),
    ]
    reads = [Access("read", item.row, item.word) for item in writes]
    return writes + reads


def alternating(words, value=checkerboard):
    """Orders (row, word) pairs so that consecutive values differ.

    The value is the checkerboard's unless another is given. A latch that
    keeps its last decision then fails on every read.
    """
    odd = [item for item in words if value(*item)]
    even = [item for item in words if not value(*item)]
    if abs(len(odd) - len(even)) > 1:
        raise ValueError("the words cannot alternate")
    first, second = (odd, even) if len(odd) > len(even) else (even, odd)
    order = [item for pair in zip(first, second) for item in pair]
    return order + first[len(second):]


def pattern_accesses():
    """Checkerboard on every word, its inverse on the far row and word column, then every word read back.

    The writes alternate between opposite words. The reads alternate between
    the two values that the words hold at the end, and the value held by one
    word fewer is read once more, from its first word, so that the two groups
    differ by at most one and every read follows a read of the other value.
    Every third access changes its pins 5 ns after the previous rising edge,
    so the write race at the end of a cycle is run at every corner.
    """
    everywhere = alternating([(row, word) for row in range(ROWS) for word in range(WORDS)])
    far = alternating([(ROWS - 1, word) for word in range(WORDS)] + [(row, WORDS - 1) for row in range(ROWS - 1)])
    final = {(row, word): checkerboard(row, word) ^ (0b1111 if (row, word) in far else 0)
             for row, word in everywhere}
    ones = [item for item in everywhere if final[item]]
    zeros = [item for item in everywhere if not final[item]]
    small, large = sorted([ones, zeros], key=len)
    reads = alternating(everywhere + small[:len(large) - len(small) - 1], lambda row, word: final[row, word])
    accesses = [Access("write", row, word, checkerboard(row, word)) for row, word in everywhere]
    accesses += [Access("write", row, word, final[row, word]) for row, word in far]
    accesses += [Access("read", row, word) for row, word in reads]
    return [dataclasses.replace(item, late=index % 3 == 2) for index, item in enumerate(accesses)]


def initial_state(name):
    """Every cell starts set, and a cell that is written starts at the inverse of its first write."""
    state = {(row, col): 0 for row in range(ROWS) for col in range(ROWS)}
    first = {}
    for access in SEQUENCES[name]():
        if access.kind == "write":
            first.setdefault((access.row, access.word), access.data)
    for (row, word), data in first.items():
        for bit in range(BITS):
            state[row, column(bit, word)] = 1 - ((data >> bit) & 1)
    return state


SEQUENCES = {"function": function_accesses, "pattern": pattern_accesses}

# Cell states of the core benches, {(row, column): bit}
STATES = {
    "ones": lambda row, col: 1,
    "checkerboard": lambda row, col: (row + col) % 2,
    "access": lambda row, col: 0 if (row, col % WORDS) == (ROWS - 1, WORDS - 2) else 1,
}


def expected_reads(name):
    """Every read of the sequence with the word that the memory must return."""
    memory = initial_state(name)
    reads = []
    for index, access in enumerate(SEQUENCES[name]()):
        cycle = FIRST_ACCESS_CYCLE + index
        if access.kind == "write":
            for bit in range(BITS):
                memory[access.row, column(bit, access.word)] = (access.data >> bit) & 1
        else:
            word = sum(memory[access.row, column(bit, access.word)] << bit for bit in range(BITS))
            reads.append(Read(cycle, access.row, access.word, word))
    return reads


def cycles(name):
    return FIRST_ACCESS_CYCLE + len(SEQUENCES[name]()) + 1


# ----------------------------------------------------------------------------
# Pin waveforms
# ----------------------------------------------------------------------------
def pin_levels(name):
    """{pin: [(time_ns, level)]}, each change a 2 ns edge starting at time_ns."""
    pins = {pin: [(0.0, 0)] for pin in ["A0", "A1", "A2", "A3", "WS0", "WS1", "D0", "D1", "D2", "D3", "WE", "RE"]}

    def change(pin, time, level):
        if pins[pin][-1][1] != level:
            pins[pin].append((time, level))

    for index, access in enumerate(SEQUENCES[name]()):
        cycle = FIRST_ACCESS_CYCLE + index
        # pins move at the previous falling edge, or 5 ns after the previous rising edge
        start = rise_ns(cycle - 1) + (LATE_CHANGE_NS if access.late else PERIOD_NS / 2)
        for bit in range(4):
            change(f"A{bit}", start, (access.row >> bit) & 1)
        for bit in range(2):
            change(f"WS{bit}", start, (access.word >> bit) & 1)
        if access.kind == "write":
            for bit in range(BITS):
                change(f"D{bit}", start, (access.data >> bit) & 1)
        change("WE", start, int(access.kind == "write"))
        change("RE", start, int(access.kind == "read"))
    end = rise_ns(cycles(name) - 1) + PERIOD_NS / 2
    change("WE", end - PERIOD_NS, 0)
    change("RE", end - PERIOD_NS, 0)
    return pins


def pwl(levels):
    points = []
    for time, level in levels:
        before = 1 - level if points else level
        if points:
            points.append(f"{time:g}n {{{before}*vdd}}")
        points.append(f"{time + (EDGE_NS if points else 0):g}n {{{level}*vdd}}")
    return " ".join(points)


def stimulus(name):
    lines = [f"* generated by benches/sequence.py {name}; do not edit", ""]
    lines.append("* pins through 2 kOhm")
    for pin, levels in pin_levels(name).items():
        lines.append(f"Vpin_{pin.lower()} src_{pin.lower()} 0 PWL({pwl(levels)})")
        lines.append(f"Rpin_{pin.lower()} src_{pin.lower()} {pin.lower()} 2k")
    lines.append("* reset at 8 V/us, whatever the supply")
    lines.append(f"Vpin_rst_n src_rst_n 0 PWL(0 0 {RESET_START_NS:g}n 0 {{{RESET_START_NS * 1e-9:g}+vdd/8e6}} {{vdd}})")
    lines.append("Rpin_rst_n src_rst_n rst_n 2k")
    lines.append(f"* clock, first rising edge at {FIRST_RISE_NS:g} ns")
    lines.append(f"Vpin_clk src_clk 0 PULSE(0 {{vdd}} {FIRST_RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    lines.append("Rpin_clk src_clk clk 2k")
    lines.append("")
    # Every cell is set, since a cell left to the operating point starts at
    # its metastable point and resolves during the run, which stopped the
    # function run at tt, 0.75 V.
    lines.append("* initial states of every cell")
    lines += state_lines(initial_state(name), ARRAY)
    lines.append("")
    lines.append("* RWLM fall of every read")
    for number, read in enumerate(expected_reads(name)):
        start = rise_ns(read.cycle)
        lines.append(f".meas tran rf{number} when v({CORE}.rwlm{read.rwlm})={{vdd/2}} fall=1 "
                     f"from={start:g}n to={start + PERIOD_NS / 2:g}n")
    lines.append("")
    lines.append(f".param sequence_end={rise_ns(cycles(name) - 1) + PERIOD_NS / 2:g}n")
    lines.append("* saved nodes")
    saved = sorted({read.rwlm for read in expected_reads(name)})
    lines.append(".save v(q0) v(q1) v(q2) v(q3) v(cal_done) v(clk) v(rst_n) "
                 + " ".join(f"v({CORE}.rwlm{index})" for index in saved))
    return "\n".join(lines) + "\n"


def storage_node(array, row, col):
    """Node q of a cell in the extracted array.

    The benches simulate the array as extracted from its layout, which is
    flat, so q of cell xr0c0 is the array's own net xr0c0_q.
    """
    return f"{array}.xr{row}c{col}_q"


def state_lines(state, array):
    """One .ic per cell, on q, which holds the cell as well as both nodes do at half the cost."""
    return [f".ic v({storage_node(array, row, col)})={{{bit}*vdd}}" for (row, col), bit in sorted(state.items())]


def core_state(name):
    """Initial states of a core bench, whose array is xdut.xarray."""
    state = {(row, col): STATES[name](row, col) for row in range(ROWS) for col in range(ROWS)}
    return "\n".join([f"* generated by benches/sequence.py {name}; do not edit", *state_lines(state, "xdut.xarray")]) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in (*SEQUENCES, *STATES):
        sys.exit(f"usage: {argv[0]} {{{'|'.join([*SEQUENCES, *STATES])}}} OUTPUT")
    with open(argv[2], "w") as stream:
        stream.write(stimulus(argv[1]) if argv[1] in SEQUENCES else core_state(argv[1]))


if __name__ == "__main__":
    main(sys.argv)
