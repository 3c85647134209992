# ----------------------------------------------------------------------------
# macro_synthetic.py
# Synthetic macro waveforms with known edges
# ----------------------------------------------------------------------------

import numpy as np

from snapsense import macro_readout, macro_stimulus, stimulus
from snapsense.macro_stimulus import BITS, physical_column

VDD = 1.8
COARSE = 100e-12
RAMP = 100e-12
DOUT_RAMP = 50e-12

# Input inverters and the write wordline, which no figure reads
DRIVER_DELAY = 40e-12
WRITE_WORDLINE = 0.6e-9
WORDLINE_FALL = 0.5e-9
SENSE_FALL = 0.2e-9

# The kick is a triangle on the high bitline, deepest this long after se
KICK_DELAY = 0.1e-9
KICK_HALF_WIDTH = 0.1e-9

# Writes: the driver pulls its bitline this long after clk, the undriven one
# dips by UNDRIVEN_DIP while the cell flips, and the cell crosses this long
# after the wordline rises.
DRIVE = 0.3e-9
UNDRIVEN_DIP = 0.15
CELL_FLIP = 0.2e-9

# wl_en rises this long after clk, and the predecode settles this long after
# the latches open on a new address
WL_EN_DELAY = 0.35e-9
DECODE = 0.9e-9

# The cores' precharge releases and returns this long after clk's edges, and
# a write's drivers are enabled and released these times after them
PRECHARGE_DELAY = 0.15e-9
ENABLE_DELAY = 0.25e-9
RELEASE_DELAY = 0.05e-9

# p-well dips, a triangle this long after each clock rise
PWELL_DIP = {False: 0.006, True: 0.009}
PWELL_DELAY = 0.8e-9


def grid(value, reads, bits=BITS):
    return [[value] * bits for _ in range(reads)]


class Trace:
    """A piecewise-linear signal built from ramps given by their 50% points."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    def hold(self, when, value):
        self.points.append((when, value))

    def move(self, middle, value, ramp=RAMP):
        self.points.append((middle - ramp / 2, self.points[-1][1]))
        self.points.append((middle + ramp / 2, value))

    def digital(self, signal, delay=0.0):
        """Follow a stimulus Signal, delayed, with its own edges."""
        for when, level in signal.changes[1:]:
            self.move(when + delay + stimulus.EDGE / 2, level * VDD, stimulus.EDGE)
        return self

    def sample(self, time):
        times = np.array([when for when, _ in self.points])
        values = np.array([value for _, value in self.points])
        return np.interp(time, times, values)


def cycle_start(index):
    return stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE


def clock_rise(index):
    return cycle_start(index) + DRIVER_DELAY + stimulus.EDGE / 2


def clock_fall(index):
    return clock_rise(index) + stimulus.T_HIGH


def read_wave(plan=macro_stimulus.READ_PLAN, access=None, clk_to_wl=None, wl_to_se=None,
              differential=None, kick=None, dout_start=None, stuck=(), undriven_dip=UNDRIVEN_DIP,
              cell_flip=CELL_FLIP, pwell_dip=None, decode=DECODE):
    """Time and columns of a macro read file.

    Per read: clk_to_wl from clk 50% to wordline 50%. Per read and bit:
    access from clk 50% to dout 50%, wl_to_se from wordline 50% to se 50%,
    the differential that the selected column's low bitline reaches at se, and
    the kick on its high bitline. dout starts opposite to the first read
    unless dout_start gives its levels, and the (read, bit) pairs in stuck
    leave dout where it was.
    """
    reads = sum(1 for cycle in plan if not cycle.write)
    access = access or grid(1.0e-9, reads)
    clk_to_wl = clk_to_wl or [0.6e-9] * reads
    wl_to_se = wl_to_se or grid(0.4e-9, reads)
    differential = differential or grid(0.5, reads)
    kick = kick or grid(0.0, reads)
    first = next(cycle for cycle in plan if not cycle.write)
    if dout_start is None:
        dout_start = [1 - level for level in first.bits]

    pwell_dip = PWELL_DIP if pwell_dip is None else pwell_dip
    windows = plan == macro_stimulus.READ_PLAN
    signal = macro_stimulus.signals_for(plan, windows)
    traces = {name: Trace(0.0).digital(signal[name], DRIVER_DELAY)
              for name in ["clk"] + macro_readout.PINS}
    traces.update({name: Trace(0.0).digital(signal[name]) for name in macro_readout.EXPECT})
    traces["wl"] = Trace(0.0)
    traces["wl_en"] = Trace(0.0)
    traces["pre_b"] = Trace(0.0)
    traces["wen_b"] = Trace(VDD)
    for bit in range(BITS):
        traces[f"se{bit}"] = Trace(0.0)
        traces[f"dout{bit}"] = Trace(dout_start[bit] * VDD)
    for name in macro_readout.BITLINES:
        traces[name] = Trace(VDD)
    for name in macro_readout.PWELL:
        traces[name] = Trace(0.0)
    cells = macro_stimulus.read_initial()
    for place in macro_readout.written_cells(plan):
        traces[macro_readout.cell_name(*place)] = Trace((2 * cells[place] - 1) * VDD)

    # predecode lines of the latched address, settled decode after the
    # latches open at the clock's fall
    for name in macro_readout.PREDECODE:
        traces[name] = Trace(0.0)
    selected = None
    for index, cycle in enumerate(plan):
        lines = {f"low{cycle.address & 7}", f"high{cycle.address >> 3}"}
        t_open = clock_fall(index - 1) if index else clock_rise(0) - stimulus.T_CYCLE / 2
        t_new = max(t_open, clock_rise(index) - macro_stimulus.SETUP) + decode
        for name in macro_readout.PREDECODE:
            if (name in lines) != (selected is not None and name in selected):
                traces[name].move(t_new, VDD if name in lines else 0.0)
        selected = lines

    read = 0
    for index, cycle in enumerate(plan):
        t_clk, t_fall = clock_rise(index), clock_fall(index)
        t_next = clock_rise(index + 1)
        dip = t_clk + PWELL_DELAY
        for name in macro_readout.PWELL:
            traces[name].hold(dip - KICK_HALF_WIDTH, 0.0)
            traces[name].hold(dip, -2 * pwell_dip[cycle.write])
            traces[name].hold(dip + KICK_HALF_WIDTH, 0.0)
        traces["wl_en"].move(t_clk + WL_EN_DELAY, VDD)
        traces["pre_b"].move(t_clk + PRECHARGE_DELAY, VDD)
        traces["pre_b"].move(t_fall + PRECHARGE_DELAY, 0.0)
        if cycle.write:
            traces["wen_b"].move(t_clk + ENABLE_DELAY, 0.0)
            traces["wen_b"].move(t_fall + RELEASE_DELAY, VDD)
            t_wl = t_clk + WRITE_WORDLINE
            traces["wl"].move(t_wl, VDD)
            traces["wl"].move(t_fall + WORDLINE_FALL, 0.0)
            traces["wl_en"].move(t_fall + WORDLINE_FALL / 2, 0.0)
            for bit, place in zip(cycle.bits, cycle.cells()):
                column = place[1]
                kept, pulled = (f"bl{column}", f"blb{column}") if bit else (f"blb{column}", f"bl{column}")
                traces[pulled].move(t_clk + DRIVE, 0.0)
                traces[pulled].move(t_fall + SENSE_FALL, VDD)
                traces[kept].hold(t_wl, VDD)
                traces[kept].hold(t_wl + cell_flip, VDD - undriven_dip)
                traces[kept].hold(t_wl + 2 * cell_flip, VDD)
                if cell_flip < t_next - t_wl:
                    traces[macro_readout.cell_name(*place)].move(t_wl + cell_flip, (2 * bit - 1) * VDD)
            continue

        t_wl = t_clk + clk_to_wl[read]
        t_se = [t_wl + wl_to_se[read][bit] for bit in range(BITS)]
        traces["wl"].move(t_wl, VDD)
        traces["wl"].move(max(t_se) + RAMP, 0.0)
        traces["wl_en"].move(max(t_se) + RAMP / 2, 0.0)
        for bit in range(BITS):
            traces[f"se{bit}"].move(t_se[bit], VDD)
            traces[f"se{bit}"].move(t_fall + SENSE_FALL, 0.0)
            if (read, bit) not in stuck:
                traces[f"dout{bit}"].move(t_clk + access[read][bit], cycle.bits[bit] * VDD, DOUT_RAMP)

            # low bitline falls from the wordline to the differential at se
            column = physical_column(bit, cycle.column)
            low, high = (f"blb{column}", f"bl{column}") if cycle.bits[bit] else (f"bl{column}", f"blb{column}")
            traces[low].hold(t_wl, VDD)
            traces[low].hold(t_se[bit], VDD - differential[read][bit])
            traces[low].move(t_fall + SENSE_FALL, VDD)
            dip = t_se[bit] + KICK_DELAY
            traces[high].hold(dip - KICK_HALF_WIDTH, VDD)
            traces[high].hold(dip, VDD - kick[read][bit])
            traces[high].hold(dip + KICK_HALF_WIDTH, VDD)
        read += 1
    return sampled(traces, stimulus.stop_time(plan))


def march_wave(plan=None, wrong=()):
    """Time and columns of a macro march file, every bit right except the
    (read, bit) pairs in wrong, whose dout is inverted from 5 ns into the read
    until the clock has fallen."""
    plan = plan or macro_stimulus.march_plan()
    signal = macro_stimulus.signals_for(plan)
    traces = {name: Trace(0.0).digital(signal[name], DRIVER_DELAY) for name in ["clk", "we"]}
    traces.update({name: Trace(0.0).digital(signal[name]) for name in macro_readout.EXPECT})
    first = next(cycle for cycle in plan if not cycle.write)
    for bit in range(BITS):
        traces[f"dout{bit}"] = Trace((1 - first.bits[bit]) * VDD)

    read = 0
    for index, cycle in enumerate(plan):
        if cycle.write:
            continue
        t_clk, t_fall = clock_rise(index), clock_fall(index)
        for bit in range(BITS):
            dout = traces[f"dout{bit}"]
            value = cycle.bits[bit] * VDD
            dout.move(t_clk + 1e-9, value, DOUT_RAMP)
            if (read, bit) in wrong:
                dout.move(t_clk + 5e-9, VDD - value, DOUT_RAMP)
                dout.move(t_fall + 1e-9, value, DOUT_RAMP)
        read += 1
    return sampled(traces, stimulus.stop_time(plan))


def sampled(traces, t_end):
    """Sample every trace on a coarse grid joined with every breakpoint, so the
    interpolated crossings are exact."""
    times = [np.arange(0, t_end, COARSE), np.array([t_end])]
    times += [np.array([when for when, _ in trace.points]) for trace in traces.values()]
    time = np.concatenate(times)
    time = time[(time >= 0) & (time <= t_end)]

    # whole femtoseconds, so that no two rows print alike
    time = np.unique(np.round(time / 1e-15)) * 1e-15
    return time, {name: trace.sample(time) for name, trace in traces.items()}


def write_wrdata(path, time, columns, names, rows=None):
    """A wr_singlescale, wr_vecnames file; the digital columns come as v(name)."""
    header = "time " + " ".join(name if name.startswith(("bl", "wl", "wen", "pre", "cell", "pw", "low", "high")) else f"v({name})"
                                for name in names)
    data = np.column_stack([time] + [columns[name] for name in names])
    if rows is not None:
        data = data[:rows]
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")

