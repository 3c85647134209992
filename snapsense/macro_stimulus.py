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


def every_cell(inverse=False):
    return {(row, column): checkerboard(row, column, inverse)
            for row in range(ROWS) for column in range(COLUMNS)}


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def checkerboard_cycle(write, row, column):
    return Cycle(write, row, column, pattern(row, column))


# Rows 0 and 15 in both word columns, each word read right after its write.
# The cells start at the inverse pattern, so every write flips all eight cells
# and dout alternates 00, FF, 00, FF.
READ_WORDS = [(0, 0), (0, 1), (15, 1), (15, 0)]
READ_PLAN = [checkerboard_cycle(write, row, column) for row, column in READ_WORDS for write in (True, False)]
IDD_PLAN = [cycle for cycle in READ_PLAN if not cycle.write]

# The timer testbench reads one word. Over 40 samples at fs, 85 C, the read of
# row 0 in column 1 had the least mean less three sigma of the four reads of
# IDD_PLAN (1231 mV, against 1240 to 1269 mV).
TIMER_PLAN = [checkerboard_cycle(False, 0, 1)]


def read_initial():
    return every_cell(inverse=True)


def idd_initial():
    return every_cell()


def timer_initial():
    """The timer testbench holds the first column pair alone."""
    return {cell: bit for cell, bit in idd_initial().items() if cell[1] < WORD_COLUMNS}


def march_pass(inverse):
    return [Cycle(write, row, column, pattern(row, column, inverse))
            for write, row, column in stimulus.march_order(ROWS, WORD_COLUMNS)]


def march_plan():
    return march_pass(False) + march_pass(True)


def march_initial():
    return every_cell(inverse=True)


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def set_inputs(signal, when, cycle):
    for name, level in address_levels(cycle).items():
        signal[name].set(when, level)
    signal["we"].set(when, int(cycle.write))

    # din holds the last write's data through the reads
    if cycle.write:
        for bit, level in enumerate(cycle.bits):
            signal[f"din{bit}"].set(when, level)


def signals_for(cycles):
    """Every input at the macro's pins and the expected bits, as levels."""
    signal = {name: Signal() for name in INPUTS + EXPECTS}
    stimulus.force_calibration(signal)

    set_inputs(signal, T_FIRST_CYCLE - T_CYCLE + INPUT_CHANGE, cycles[0])
    for index, cycle in enumerate(cycles):
        start = T_FIRST_CYCLE + index * T_CYCLE
        signal["clk"].set(start, 1)
        if not cycle.write:
            for bit, level in enumerate(cycle.bits):
                signal[f"expect{bit}"].set(start, level)
        signal["clk"].set(start + T_HIGH, 0)
        if index + 1 < len(cycles):
            set_inputs(signal, start + INPUT_CHANGE, cycles[index + 1])
    return signal


def format_driven(name, signal):
    """A source at the inverted level, its resistor and the kit inverter that
    drives the macro's pin from vdd_in."""
    driver = CLOCK_DRIVER if name == "clk" else INPUT_DRIVER
    lines = stimulus.format_pwl(name, signal.inverted(), node=f"{name}_b")
    lines.append(f"xdrive_{name} {name}_b 0 0 vdd_in vdd_in {name} {driver}")
    return lines


def write_include(path, cycles, cells, generator):
    lines = stimulus.include_header(path, cycles, generator)
    signal = signals_for(cycles)
    for name in INPUTS:
        lines += format_driven(name, signal[name])
    lines.append("")
    for name in EXPECTS:
        lines += stimulus.format_pwl(name, signal[name])
    lines.append("")
    lines += stimulus.format_initial(cells)
    Path(path).write_text("\n".join(lines) + "\n")


INCLUDES = {
    "macro_read": (READ_PLAN, read_initial),
    "macro_idd": (IDD_PLAN, idd_initial),
    "macro_march": (march_plan(), march_initial),
    "timer": (TIMER_PLAN, timer_initial),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the macro testbench stimulus includes")
    parser.add_argument("directory", nargs="?", default="build/stimulus")
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, (cycles, initial) in INCLUDES.items():
        write_include(directory / f"{name}_stimulus.inc", cycles, initial(),
                      "python3 -m snapsense.macro_stimulus")


if __name__ == "__main__":
    main()
