# ----------------------------------------------------------------------------
# stimulus.py
# Cycle plans and PWL sources for the read and march testbenches
# ----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
COLUMNS = 2

# Cycle timing
T_CYCLE = 20e-9
T_HIGH = 10e-9
WL_DELAY = 1e-9
SENSE_DELAY = 0.6e-9
WRITE_WL_END = 9e-9
INPUT_CHANGE = 15e-9
EDGE = 100e-12
SOURCE_OHMS = 50

# Forced calibration ahead of the first cycle
RESET_END = 5e-9
CAL_RISE = 10e-9
WIN_RISE = 14e-9
CAL_FALL = 18e-9
WIN_FALL = 24e-9

# The macro's p-well reaches its bin's bias 50 ns into the run at ss, the
# slowest corner. Its deep n-well, behind the poly tie, still stands up to
# 35 mV above its final level at 80 ns, which only deepens the pull-ups'
# reverse bias. The first cycle starts on a ripple period, like every cycle.
T_BIAS_CHECK = 70e-9
T_FIRST_CYCLE = 80e-9

# A sense-amplifier testbench holds the whole circuit idle through its forced
# calibration, reads the selection once cal has fallen, and starts its own
# edges after that. read_core has no device in the p-well, so the p-well need
# not settle first.
T_IDLE_BIAS_CHECK = 35e-9
T_IDLE_START = 40e-9


@dataclass(frozen=True)
class Cycle:
    write: bool
    row: int
    column: int
    bit: int


def checkerboard(row, column, inverse=False):
    return (row + column + int(inverse)) % 2


def march_order(rows=ROWS, columns=COLUMNS):
    """(write, row, column) of one march pass: each read comes right after the
    write of the next row into the same column."""
    order = [(True, 0, column) for column in range(columns)]
    for row in range(1, rows):
        for column in range(columns):
            order.append((True, row, column))
            order.append((False, row - 1, column))
    order += [(False, rows - 1, column) for column in range(columns)]
    return order


def march_pass(inverse):
    """Write one pattern and read it back, each read right after a write of the
    opposite value into the same column, with that write's we held into precharge."""
    return [Cycle(write, row, column, checkerboard(row, column, inverse))
            for write, row, column in march_order()]


def march_plan():
    return march_pass(False) + march_pass(True)


def march_initial():
    """Every cell starts opposite to the first pattern, so the first pass flips all of them."""
    return {(row, column): 1 - checkerboard(row, column) for row in range(ROWS) for column in range(COLUMNS)}


# Read bench: row 0 of each column holds the value that the other 15 cells
# oppose, the worst bitline leakage; the first read only sets dout.
READ_PLAN = [
    Cycle(False, 1, 0, 1),
    Cycle(False, 0, 0, 0),
    Cycle(False, 0, 1, 1),
    Cycle(False, 1, 1, 0),
    Cycle(False, 1, 0, 1),
]


def read_initial():
    cells = {}
    for row in range(ROWS):
        cells[(row, 0)] = 0 if row == 0 else 1
        cells[(row, 1)] = 1 if row == 0 else 0
    return cells


RIPPLE_PERIOD = 10e-9
RIPPLE_EDGE = 200e-12


def ripple_delays():
    """PULSE delays of the vdd ripple for the four read phases: a rising and a
    falling supply edge half-way between wordline and sense enable, then at
    sense enable. Edges are placed by their 50% points."""
    wordline = WL_DELAY + EDGE / 2
    sense = wordline + SENSE_DELAY
    targets = [
        (wordline + SENSE_DELAY / 2, True),
        (wordline + SENSE_DELAY / 2, False),
        (sense, True),
        (sense, False),
    ]
    delays = []
    for when, rising in targets:
        rising_at = when if rising else when - RIPPLE_PERIOD / 2
        delays.append((rising_at - RIPPLE_EDGE / 2) % RIPPLE_PERIOD)
    return delays


def first_cycle_time(cycles):
    return T_FIRST_CYCLE if cycles else T_IDLE_START


def bias_check_time(cycles):
    return T_BIAS_CHECK if cycles else T_IDLE_BIAS_CHECK


def stop_time(cycles):
    return first_cycle_time(cycles) + len(cycles) * T_CYCLE


class Signal:
    """A digital input as a list of level changes, each a 100 ps ramp."""

    def __init__(self, level=0):
        self.changes = [(0.0, level)]

    def set(self, when, level):
        last_time, last_level = self.changes[-1]
        if when <= last_time + EDGE:
            raise ValueError(f"change at {when:.4g} s overlaps the one at {last_time:.4g} s")
        if level != last_level:
            self.changes.append((when, level))

    def points(self):
        points = [(0.0, self.changes[0][1])]
        for when, level in self.changes[1:]:
            points.append((when, points[-1][1]))
            points.append((when + EDGE, level))
        return points

    def inverted(self):
        """The same changes at the opposite levels."""
        signal = Signal()
        signal.changes = [(when, 1 - level) for when, level in self.changes]
        return signal


def force_calibration(signal):
    signal["rst_n"].set(RESET_END, 1)
    signal["cal"].set(CAL_RISE, 1)
    signal["win"].set(WIN_RISE, 1)
    signal["cal"].set(CAL_FALL, 0)
    signal["win"].set(WIN_FALL, 0)


def signals_for(cycles):
    names = ["clk", "se", "csel", "we", "din", "expect", "rst_n", "cal", "win"]
    names += [f"wl{row}" for row in range(ROWS)]
    signal = {name: Signal() for name in names}
    force_calibration(signal)

    if not cycles:
        return signal

    # inputs of the first cycle settle during the precharge ahead of it
    first = cycles[0]
    signal["csel"].set(T_FIRST_CYCLE - T_CYCLE + INPUT_CHANGE, first.column)
    signal["we"].set(T_FIRST_CYCLE - T_CYCLE + INPUT_CHANGE, int(first.write))
    signal["din"].set(T_FIRST_CYCLE - T_CYCLE + INPUT_CHANGE, first.bit)

    for index, cycle in enumerate(cycles):
        start = T_FIRST_CYCLE + index * T_CYCLE
        wordline = signal[f"wl{cycle.row}"]
        signal["clk"].set(start, 1)
        wordline.set(start + WL_DELAY, 1)
        if cycle.write:
            wordline.set(start + WRITE_WL_END, 0)
        else:
            signal["se"].set(start + WL_DELAY + SENSE_DELAY, 1)
            wordline.set(start + WL_DELAY + SENSE_DELAY, 0)
            signal["expect"].set(start + WL_DELAY, cycle.bit)
        signal["clk"].set(start + T_HIGH, 0)
        signal["se"].set(start + T_HIGH, 0)

        if index + 1 < len(cycles):
            following = cycles[index + 1]
            change = start + INPUT_CHANGE
            signal["csel"].set(change, following.column)
            signal["we"].set(change, int(following.write))
            signal["din"].set(change, following.bit)
    return signal


def spice_value(level):
    return "{vdd}" if level else "0"


def format_pwl(name, signal, node=None):
    """The source of one signal at {name}_drive and its resistor to node,
    the signal's own name unless given."""
    resistor = f"r{name} {name}_drive {node or name} {SOURCE_OHMS}"
    points = signal.points()
    if len(points) == 1:
        return [f"v{name} {name}_drive 0 {spice_value(points[0][1])}", resistor]
    lines = [f"v{name} {name}_drive 0 pwl("]
    for when, level in points:
        lines.append(f"+ {when:.6e} {spice_value(level)}")
    lines.append("+ )")
    lines.append(resistor)
    return lines


def format_initial(cells, both_nodes=True):
    """The cells' stored data as initial conditions, on q and qb, or on q
    alone, where the cell's own inverter sets qb in the operating point. In
    every iteration of the operating point ngspice clears each such node's
    row against every node of the circuit, and its first, direct attempt
    failed in 87 of the 98 operating points of these testbenches in CI's
    run of commit 8aa6004 before it stepped gmin. With q alone and no direct
    attempt (noopiter), the operating point of the macro's read at tt took
    26 s instead of 109 s, with the same figures. The slices hold 32 cells,
    whose conditions cost a few seconds, and in the timer slice's read at tt
    with steps of 2 ps or less, q alone took 70% more Newton iterations for
    the same waveforms, so they keep both nodes."""
    if not cells:
        return []
    lines = ["* stored data, and the operating point found by stepping gmin at once",
             ".option noopiter"]
    for (row, column), bit in sorted(cells.items()):
        node = f"xdut.xcol{column}.xr{row}"
        line = f".ic v({node}.q)={spice_value(bit)}"
        if both_nodes:
            line += f" v({node}.qb)={spice_value(1 - bit)}"
        lines.append(line)
    return lines


def sense_latch(node, level):
    """Initial condition of a sense amplifier's set-reset latch, dout at
    level. Set, it does not stand at its metastable point in an operating
    point found by stepping gmin, from which it would fall either way."""
    return f".ic v({node}_q)={spice_value(level)} v({node}_q_b)={spice_value(1 - level)}"


def first_read_latch(cycles, node="xdut.xcore.xsa"):
    """The slice's latch starts opposite to the first bit it reads, so the
    first read moves dout. Without it the read's supply current at tt fell
    from 17.30 to 16.84 uA once the operating point started at gmin
    stepping, which left the latch at its metastable point."""
    reads = [cycle for cycle in cycles if not cycle.write]
    return [sense_latch(node, 1 - reads[0].bit)] if reads else []


def format_ripple_phase():
    delays = ripple_delays()
    choice = f"{delays[-1]:.6e}"
    for index in reversed(range(len(delays) - 1)):
        choice = f"phase == {index} ? {delays[index]:.6e} : {choice}"
    return [".param phase = 0", f".param ripple_delay = {{{choice}}}"]


def include_header(path, cycles, generator):
    """Banner and timing parameters of an include, ending in a blank line."""
    return [
        "* " + "-" * 76,
        f"* {Path(path).name}",
        f"* Generated by {generator}, do not edit",
        "* " + "-" * 76,
        "",
        f".param t_stop = {stop_time(cycles):.6e}",
        f".param t_bias_check = {bias_check_time(cycles):.6e}",
        f".param t_first_cycle = {first_cycle_time(cycles):.6e}",
        ".csparam t_end = {t_stop}",
        ".csparam t_bias_check = {t_bias_check}",
        ".csparam t_first = {t_first_cycle}",
        "",
    ]


def write_include(path, cycles, cells, generator, ripple_phases=False):
    lines = include_header(path, cycles, generator)
    if ripple_phases:
        lines += format_ripple_phase() + [""]
    for name, signal in signals_for(cycles).items():
        lines += format_pwl(name, signal)
    lines.append("")
    lines += format_initial(cells)
    lines += first_read_latch(cycles)
    Path(path).write_text("\n".join(lines) + "\n")


INCLUDES = {
    "read": (READ_PLAN, read_initial, True),
    "march": (march_plan(), march_initial, False),
    "idle": ([], dict, False),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the testbench stimulus includes")
    parser.add_argument("directory", nargs="?", default="build/stimulus")
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, (cycles, initial, ripple_phases) in INCLUDES.items():
        write_include(directory / f"{name}_stimulus.inc", cycles, initial(),
                      "python3 -m snapsense.stimulus", ripple_phases)


if __name__ == "__main__":
    main()
