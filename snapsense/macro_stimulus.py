# ----------------------------------------------------------------------------
# macro_stimulus.py
# Cycle plans and driven inputs for the macro testbenches
# ----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

from snapsense import stimulus
from snapsense.stimulus import INPUT_CHANGE, T_CYCLE, T_FIRST_CYCLE, T_HIGH, Signal, checkerboard

ROWS = 16
COLUMNS = 16
BITS = 8
WORD_COLUMNS = COLUMNS // BITS
ADDRESS_BITS = 5

INPUTS = (["clk"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + ["we"]
          + [f"din{bit}" for bit in range(BITS)] + ["rst_n", "cal", "win"])
EXPECTS = [f"expect{bit}" for bit in range(BITS)]
CLOCK_DRIVER = "sky130_fd_sc_hd__inv_4"
INPUT_DRIVER = "sky130_fd_sc_hd__inv_2"


@dataclass(frozen=True)
class Cycle:
    write: bool
    row: int
    column: int
    bits: tuple

    @property
    def address(self):
        return 2 * self.row + self.column

    def cells(self):
        """(row, physical column) of every data bit, in bit order."""
        return [(self.row, physical_column(bit, self.column)) for bit in range(BITS)]


def physical_column(bit, column):
    return 2 * bit + column


def pattern(row, column, inverse=False):
    return tuple(checkerboard(row, physical_column(bit, column), inverse) for bit in range(BITS))


def address_levels(cycle):
    return {f"a{bit}": (cycle.address >> bit) & 1 for bit in range(ADDRESS_BITS)}


def split(address):
    """(row, column) of a word address."""
    return address >> 1, address & 1


def every_cell(inverse=False):
    return {(row, column): checkerboard(row, column, inverse)
            for row in range(ROWS) for column in range(COLUMNS)}


# ----------------------------------------------------------------------------
# Address-dependent data
# ----------------------------------------------------------------------------

# Word data is an odd multiple of the address plus an offset, so no two of
# the 32 words hold the same byte and each written word of READ_PLAN holds
# four ones.
DATA_SCALE = 117
DATA_OFFSET = 46


def word_bits(address, inverse=False):
    value = (DATA_SCALE * address + DATA_OFFSET) & 0xFF
    if inverse:
        value ^= 0xFF
    return tuple((value >> bit) & 1 for bit in range(BITS))


def word_cycle(write, address, inverse=False):
    row, column = split(address)
    return Cycle(write, row, column, word_bits(address, inverse))


def every_word(inverse=False):
    cells = {}
    for address in range(2 ** ADDRESS_BITS):
        cycle = word_cycle(False, address, inverse)
        cells.update(zip(cycle.cells(), cycle.bits))
    return cells


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def checkerboard_cycle(write, row, column):
    return Cycle(write, row, column, pattern(row, column))


# Four words in rows 0 and 15, both word columns, are written and then read
# back. The array starts at the inverse data, so every write flips its eight
# cells. Three words that are never written follow. Across them each address
# bit has its own three-bit code holding both levels (a0 100, a1 010, a2 001,
# a3 110, a4 101), so a stuck address line or two swapped ones read another
# word's byte, which a write and a read of the same word cannot show.
WRITTEN_WORDS = (0, 1, 31, 30)
UNWRITTEN_WORDS = (25, 10, 20)
READ_PLAN = ([word_cycle(True, address) for address in WRITTEN_WORDS]
             + [word_cycle(False, address) for address in WRITTEN_WORDS]
             + [word_cycle(False, address, inverse=True) for address in UNWRITTEN_WORDS])

# The supply current reads four checkerboard words, whose dout alternates
# 00, FF, 00, FF.
IDD_WORDS = [(0, 0), (0, 1), (15, 1), (15, 0)]
IDD_PLAN = [checkerboard_cycle(False, row, column) for row, column in IDD_WORDS]

# The timer testbench reads one word. Over 40 samples at fs, 85 C, the read of
# row 0 in column 1 had the least mean less three sigma of the four reads of
# IDD_PLAN (1231 mV, against 1240 to 1269 mV).
TIMER_PLAN = [checkerboard_cycle(False, 0, 1)]


def read_initial():
    return every_word(inverse=True)


def idd_initial():
    return every_cell()


def timer_initial():
    """The timer testbench holds the first column pair alone."""
    return {cell: bit for cell, bit in idd_initial().items() if cell[1] < WORD_COLUMNS}


def march_pass(inverse):
    return [word_cycle(write, 2 * row + column, inverse)
            for write, row, column in stimulus.march_order(ROWS, WORD_COLUMNS)]


def march_plan():
    return march_pass(False) + march_pass(True)


def march_initial():
    return every_word(inverse=True)


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

# Input timing at the pins of macro_read, from clk's 50% rise. Every input
# moves to its opposite level HOLD after the rise, to the opposite of the next
# cycle's level half-way through the high phase, and to the next cycle's level
# SETUP before the next rise. So every input changes at both edges of its
# window in every cycle, and the address sweeps every predecode line at setup.
SETUP = 1.5e-9
HOLD = 0.3e-9
DISTURB = T_HIGH / 2


def input_levels(cycle, inverse=False):
    levels = address_levels(cycle)
    levels["we"] = int(cycle.write)
    for bit, level in enumerate(cycle.bits):
        levels[f"din{bit}"] = level
    if inverse:
        levels = {name: 1 - level for name, level in levels.items()}
    return levels


def set_inputs(signal, when, levels):
    for name, level in levels.items():
        signal[name].set(when, level)


def signals_for(cycles, windows=False):
    """Every input at the macro's pins and the expected bits, as levels. Inputs
    change once in each cycle, at INPUT_CHANGE, or at both edges of their
    setup and hold window."""
    signal = {name: Signal() for name in INPUTS + EXPECTS}
    stimulus.force_calibration(signal)

    def held(cycle):
        # din holds the last write's data through reads when inputs change once
        levels = input_levels(cycle)
        if not cycle.write and not windows:
            levels = {name: level for name, level in levels.items() if not name.startswith("din")}
        return levels

    first = T_FIRST_CYCLE - T_CYCLE
    if windows:
        set_inputs(signal, first + DISTURB, input_levels(cycles[0], inverse=True))
        set_inputs(signal, T_FIRST_CYCLE - SETUP, held(cycles[0]))
    else:
        set_inputs(signal, first + INPUT_CHANGE, held(cycles[0]))

    for index, cycle in enumerate(cycles):
        start = T_FIRST_CYCLE + index * T_CYCLE
        signal["clk"].set(start, 1)
        if not cycle.write:
            for bit, level in enumerate(cycle.bits):
                signal[f"expect{bit}"].set(start, level)
        signal["clk"].set(start + T_HIGH, 0)
        following = cycles[index + 1] if index + 1 < len(cycles) else None
        if windows:
            set_inputs(signal, start + HOLD, input_levels(cycle, inverse=True))
            if following:
                set_inputs(signal, start + DISTURB, input_levels(following, inverse=True))
                set_inputs(signal, start + T_CYCLE - SETUP, held(following))
        elif following:
            set_inputs(signal, start + INPUT_CHANGE, held(following))
    return signal


def sense_latches(cycles, bits):
    """Each sense amplifier's set-reset latch starts opposite to the first
    bit that it reads, so every first read moves dout."""
    first = next(cycle for cycle in cycles if not cycle.write)
    lines = []
    for bit in range(bits):
        lines.append(stimulus.sense_latch(f"xdut.xcore{bit}.xsa", 1 - first.bits[bit]))
    return lines


def format_driven(name, signal):
    """A source at the inverted level, its resistor and the kit inverter that
    drives the macro's pin from vdd_in."""
    driver = CLOCK_DRIVER if name == "clk" else INPUT_DRIVER
    lines = stimulus.format_pwl(name, signal.inverted(), node=f"{name}_b")
    lines.append(f"xdrive_{name} {name}_b 0 0 vdd_in vdd_in {name} {driver}")
    return lines


def write_include(path, cycles, cells, generator, windows=False, latches=True, both_nodes=False):
    lines = stimulus.include_header(path, cycles, generator)
    signal = signals_for(cycles, windows)
    for name in INPUTS:
        lines += format_driven(name, signal[name])
    lines.append("")
    for name in EXPECTS:
        lines += stimulus.format_pwl(name, signal[name])
    lines.append("")
    lines += stimulus.format_initial(cells, both_nodes)
    if latches:
        lines += sense_latches(cycles, BITS)
    Path(path).write_text("\n".join(lines) + "\n")


# Plan, stored data, input windows, sense latches set, and the cells' initial
# conditions on both nodes. The timer decks set their one sense latch
# themselves, and their slice's 32 cells keep both nodes (format_initial).
INCLUDES = {
    "macro_read": (READ_PLAN, read_initial, True, True, False),
    "macro_idd": (IDD_PLAN, idd_initial, False, True, False),
    "macro_march": (march_plan(), march_initial, False, True, False),
    "timer": (TIMER_PLAN, timer_initial, False, False, True),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the macro testbench stimulus includes")
    parser.add_argument("directory", nargs="?", default="build/stimulus")
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, (cycles, initial, windows, latches, both_nodes) in INCLUDES.items():
        write_include(directory / f"{name}_stimulus.inc", cycles, initial(),
                      "python3 -m snapsense.macro_stimulus", windows, latches, both_nodes)


if __name__ == "__main__":
    main()
