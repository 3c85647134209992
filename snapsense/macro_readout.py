# ----------------------------------------------------------------------------
# macro_readout.py
# Bits, access and sense timing of the macro testbenches
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from snapsense import macro_stimulus, readout, stimulus
from snapsense.macro_stimulus import BITS, physical_column
from snapsense.readout import Read
from snapsense.waveform import WaveformError, crossings, first_crossing, load

# The timer testbench holds the pair of bit 0 alone.
TIMER_BITS = 1


def names(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def read_signals(bits):
    columns = 2 * bits
    return (["clk", "we", "a0", "wl"] + names("se", bits) + names("dout", bits) + names("expect", bits)
            + names("bl", columns) + names("blb", columns))


SENSE = names("se", BITS)
EXPECT = names("expect", BITS)
BITLINES = names("bl", 2 * BITS) + names("blb", 2 * BITS)
PINS = names("a", macro_stimulus.ADDRESS_BITS) + ["we"] + names("din", BITS)
PREDECODE = names("low", 8) + names("high", 4)
PWELL = ["pw_near", "pw_far", "pw_replica"]
TIMER_SIGNALS = read_signals(TIMER_BITS)
MARCH_SIGNALS = ["clk", "we"] + names("dout", BITS) + EXPECT

# A predecode line has settled once it is within this fraction of a rail.
SETTLED = 0.1


def cell_name(row, column):
    """q - qb of a cell, as the testbench writes it."""
    return f"cell{row}_{column}"


def written_cells(plan):
    return sorted({place for cycle in plan if cycle.write for place in cycle.cells()})


def full_read_signals(plan):
    """Every column of macro_read's file: the read figures, the input pins,
    wl_en and the predecode, the p-well and the written cells."""
    signals = read_signals(BITS)
    signals += [name for name in PINS if name not in signals]
    return (signals + ["wl_en", "wen_b", "pre_b"] + PREDECODE + PWELL
            + [cell_name(*place) for place in written_cells(plan)])


READ_SIGNALS = full_read_signals(macro_stimulus.READ_PLAN)

# A clock rise belongs to a planned cycle when it lies this close to the
# planned time, which leaves room for the input drivers' delay.
CLOCK_WINDOW = stimulus.T_CYCLE / 4


@dataclass
class WordRead:
    t_clk: float
    t_fall: float
    column: int
    t_wl: float = None
    t_wl_fall: float = None
    bits: list = field(default_factory=list)


def level(wave, name, when, vdd):
    return int(wave.at(name, when) > vdd / 2)


def in_window(times, after, before):
    return times[(times > after) & (times < before)]


def cycle_edges(wave, plan, vdd):
    """(clk rise, clk fall) of every planned cycle."""
    half = vdd / 2
    rises = crossings(wave.time, wave["clk"], half, rising=True)
    edges = []
    for index in range(len(plan)):
        planned = stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
        near = in_window(rises, planned - CLOCK_WINDOW, planned + CLOCK_WINDOW)
        if len(near) != 1:
            raise WaveformError(f"{len(near)} clock rises near {planned:.4g} s, expected 1")
        t_fall = first_crossing(wave.time, wave["clk"], half, rising=False, after=near[0])
        if t_fall is None:
            raise WaveformError(f"no clock fall after {near[0]:.4g} s")
        edges.append((float(near[0]), t_fall))
    if len(rises) != len(plan):
        raise WaveformError(f"{len(rises)} clock rises, the plan has {len(plan)} cycles")
    return edges


def sensed(wave, t_clk, t_fall, vdd, bits):
    return any(len(in_window(crossings(wave.time, wave[name], vdd / 2, rising=True), t_clk, t_fall))
               for name in names("se", bits))


def read_cycles(wave, plan, vdd, by_sense, bits=BITS):
    """The cycles that read, checked against the plan: by a rising sense enable
    where the file has one, else by we."""
    edges = cycle_edges(wave, plan, vdd)
    planned = [index for index, cycle in enumerate(plan) if not cycle.write]
    if by_sense:
        found = [index for index, (t_clk, t_fall) in enumerate(edges)
                 if sensed(wave, t_clk, t_fall, vdd, bits)]
    else:
        found = [index for index, (t_clk, _) in enumerate(edges) if not level(wave, "we", t_clk, vdd)]
    if len(found) != len(planned):
        raise WaveformError(f"{len(found)} reads, the plan has {len(planned)}")
    for index in planned:
        t_clk, _ = edges[index]
        if index not in found:
            raise WaveformError(f"cycle at {t_clk:.4g} s does not read, the plan has it read")
        if level(wave, "we", t_clk, vdd):
            raise WaveformError(f"we is high in the read at {t_clk:.4g} s")
    return [(plan[index], edges[index]) for index in planned]


def word_reads(wave, plan, vdd, timed=True, bits=BITS):
    """One WordRead for each planned read, timed with access, wordline, sense
    enables and bitlines unless only the bits are wanted.

    A wrong bit is kept with no access. A right bit must have moved unless the
    previous read of that bit was wrong and left dout where it now belongs.
    The first read counts like any other, so the testbench must start dout
    opposite to the first word read.
    """
    half = vdd / 2
    time = wave.time
    edges = {}

    def edge_times(name, rising):
        if (name, rising) not in edges:
            edges[name, rising] = crossings(time, wave[name], half, rising)
        return edges[name, rising]

    left = [None] * bits
    found = []
    for cycle, (t_clk, t_fall) in read_cycles(wave, plan, vdd, timed, bits):
        word = WordRead(t_clk=t_clk, t_fall=t_fall, column=cycle.column)
        if timed:
            if level(wave, "a0", t_clk, vdd) != cycle.column:
                raise WaveformError(f"a0 in the read at {t_clk:.4g} s differs from the plan")
            word.t_wl = first_crossing(time, wave["wl"], half, rising=True, after=t_clk, before=t_fall)
            if word.t_wl is None:
                raise WaveformError(f"no wordline in the read at {t_clk:.4g} s")
            word.t_wl_fall = first_crossing(time, wave["wl"], half, rising=False, after=word.t_wl, before=t_fall)
            if word.t_wl_fall is None:
                raise WaveformError(f"the wordline does not fall in the read at {t_clk:.4g} s")

        for bit in range(bits):
            expected = level(wave, f"expect{bit}", t_fall, vdd)
            if expected != cycle.bits[bit]:
                raise WaveformError(f"expect{bit} in the read at {t_clk:.4g} s differs from the plan")
            read = Read(t_se=None, column=physical_column(bit, cycle.column), expected=expected,
                        bit=level(wave, f"dout{bit}", t_fall, vdd))
            word.bits.append(read)
            if not timed:
                continue

            moves = in_window(edge_times(f"dout{bit}", bool(expected)), t_clk, t_fall)
            if len(moves) and read.bit == expected:
                read.access = float(moves[-1]) - t_clk
            elif read.bit == expected and left[bit] != expected:
                raise WaveformError(f"dout{bit} did not move in the read at {t_clk:.4g} s")
            left[bit] = read.bit

            rises = in_window(edge_times(f"se{bit}", True), t_clk, t_fall)
            if not len(rises):
                raise WaveformError(f"no rising se{bit} in the read at {t_clk:.4g} s")
            read.t_se = float(rises[0])
            if read.t_se < word.t_wl:
                raise WaveformError(f"se{bit} rises ahead of the wordline in the read at {t_clk:.4g} s")
            read.differential, read.kick = readout.sense_figures(wave, read.column, expected, read.t_se)
        found.append(word)
    return found


def read_figures(wave, vdd, plan=macro_stimulus.READ_PLAN, bits=BITS):
    """Bits right and the worst of every other figure over every read and bit.
    Access comes only from the bits that were read right, and is None when
    there are none."""
    words = word_reads(wave, plan, vdd, bits=bits)
    bits = [read for word in words for read in word.bits]
    accesses = [read.access for read in bits if read.access is not None]
    return {
        "bits_ok": sum(read.bit == read.expected for read in bits),
        "access": max(accesses) if accesses else None,
        "clk_to_wl": max(word.t_wl - word.t_clk for word in words),
        "wl_to_se": max(read.t_se - word.t_wl for word in words for read in word.bits),
        "dv_se": min(read.differential for read in bits),
        "se_skew": max(max(read.t_se for read in word.bits) - min(read.t_se for read in word.bits)
                       for word in words),
        "kick": max(read.kick for read in bits),
        "wl_open": max(word.t_wl_fall - min(read.t_se for read in word.bits) for word in words),
    }


def write_figures(wave, plan, vdd):
    """Over every write and bit: the undriven bitline's least level from clk
    until the wordline falls, the driven one's level as the wordline rises,
    and the time from the cell's last crossing to the wordline's fall, which
    is negative when the cell crosses late or not at all. Over every write:
    the time from the precharge's release to the drivers' enable, and from
    the drivers' release to the precharge's return."""
    half = vdd / 2
    time = wave.time
    edges = cycle_edges(wave, plan, vdd)
    undriven, driven, margins, starts, ends = [], [], [], [], []
    for index, (cycle, (t_clk, t_fall)) in enumerate(zip(plan, edges)):
        if not cycle.write:
            continue
        where = f"in the write at {t_clk:.4g} s"
        t_next = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        moments = {
            "released": first_crossing(time, wave["pre_b"], half, rising=True, after=t_clk - 1e-9, before=t_fall),
            "enabled": first_crossing(time, wave["wen_b"], half, rising=False, after=t_clk - 1e-9, before=t_fall),
            "disabled": first_crossing(time, wave["wen_b"], half, rising=True, after=t_fall - 1e-9, before=t_next),
            "returned": first_crossing(time, wave["pre_b"], half, rising=False, after=t_fall - 1e-9, before=t_next),
        }
        missing = [name for name, moment in moments.items() if moment is None]
        if missing:
            raise WaveformError(f"no edge of the precharge or the write enable ({', '.join(missing)}) {where}")
        starts.append(moments["enabled"] - moments["released"])
        ends.append(moments["returned"] - moments["disabled"])
        t_open = first_crossing(time, wave["wl"], half, rising=True, after=t_clk, before=t_next)
        if t_open is None:
            raise WaveformError(f"no wordline {where}")
        t_shut = first_crossing(time, wave["wl"], half, rising=False, after=t_open, before=t_next)
        if t_shut is None:
            raise WaveformError(f"the wordline does not fall {where}")
        window = (time >= t_clk) & (time <= t_shut)

        for bit, (row, column) in zip(cycle.bits, cycle.cells()):
            kept, pulled = (f"bl{column}", f"blb{column}") if bit else (f"blb{column}", f"bl{column}")
            undriven.append(float(np.min(wave[kept][window])))
            driven.append(wave.at(pulled, t_open))

            toward = wave[cell_name(row, column)] * (1 if bit else -1)
            cycle_window = (time >= t_clk) & (time <= t_next)
            wrong = time[cycle_window & (toward <= 0)]
            if not len(wrong):
                t_cross = t_clk
            else:
                after = first_crossing(time, toward, 0.0, rising=True, after=float(wrong[-1]) - 1e-15,
                                       before=t_next)
                t_cross = t_next if after is None else after
            margins.append(t_shut - t_cross)
    if not margins:
        raise WaveformError("the plan has no write")
    return {"undriven": min(undriven), "driven": max(driven), "margin": min(margins),
            "start": min(starts), "end": min(ends)}


def open_cell_figures(wave, plan, vdd):
    """The least q - qb, towards the stored bit, of every read cell whose
    nodes the file holds, from clk's rise to the next: the read's own
    disturbance and the sense amplifier's kick while the wordline is open."""
    edges = cycle_edges(wave, plan, vdd)
    saved = set(written_cells(plan))
    least = []
    for index, (cycle, (t_clk, _)) in enumerate(zip(plan, edges)):
        if cycle.write:
            continue
        t_next = edges[index + 1][0] if index + 1 < len(edges) else wave.time[-1]
        window = (wave.time >= t_clk) & (wave.time <= t_next)
        for bit, place in zip(cycle.bits, cycle.cells()):
            if place in saved:
                toward = wave[cell_name(*place)][window] * (1 if bit else -1)
                least.append(float(np.min(toward)))
    if not least:
        raise WaveformError("no read of a cell whose nodes the file holds")
    return min(least)


def ripple_figures(wave, plan, vdd, t_end):
    """Half the p-well's peak-to-peak over the reads and over the writes, each
    cycle from its clock rise to the next, at the worst of the three strips."""
    edges = cycle_edges(wave, plan, vdd)
    starts = [t_clk for t_clk, _ in edges] + [t_end]
    ripple = {}
    for kind, write in (("read", False), ("write", True)):
        window = np.zeros(len(wave.time), dtype=bool)
        for index, cycle in enumerate(plan):
            if cycle.write == write:
                window |= (wave.time >= starts[index]) & (wave.time <= starts[index + 1])
        if not window.any():
            raise WaveformError(f"the plan has no {kind}")
        ripple[kind] = max(float(np.ptp(wave[name][window])) / 2 for name in PWELL)
    return ripple


def setup_figures(wave, plan, vdd):
    """The least time from the last predecode settle to wl_en's rise, and the
    inputs' setup and hold as applied at the pins: the latest change after
    each clock rise and the earliest ahead of it."""
    half = vdd / 2
    time = wave.time
    edges = cycle_edges(wave, plan, vdd)
    margins, holds, setups = [], [], []
    for index, (t_clk, t_fall) in enumerate(edges):
        t_open = edges[index - 1][1] if index else t_clk - stimulus.T_CYCLE / 2
        t_enable = first_crossing(time, wave["wl_en"], half, rising=True, after=t_clk, before=t_fall)
        if t_enable is None:
            raise WaveformError(f"wl_en does not rise in the cycle at {t_clk:.4g} s")
        settles = [t_open]
        for name in PREDECODE:
            for level in (SETTLED * vdd, (1 - SETTLED) * vdd):
                for rising in (True, False):
                    settles += list(in_window(crossings(time, wave[name], level, rising), t_open, t_fall))
        margins.append(t_enable - max(settles))

        for name in PINS:
            moves = np.sort(np.concatenate([crossings(time, wave[name], half, rising) for rising in (True, False)]))
            later = moves[moves > t_clk]
            earlier = moves[moves < t_clk]
            if len(later):
                holds.append(float(later[0]) - t_clk)
            if len(earlier):
                setups.append(t_clk - float(earlier[-1]))
    if not holds or not setups:
        raise WaveformError("no input moves around a clock rise")
    return {"margin": min(margins), "hold": max(holds), "setup": max(setups)}


def march_figures(wave, vdd):
    words = word_reads(wave, macro_stimulus.march_plan(), vdd, timed=False)
    return sum(read.bit == read.expected for word in words for read in word.bits)


READS = {
    "read": (macro_stimulus.READ_PLAN, BITS, READ_SIGNALS),
    "timer": (macro_stimulus.TIMER_PLAN, TIMER_BITS, TIMER_SIGNALS),
}
FILES = {"read": "macro_read", "timer": "timer", "march": "macro_march"}


def main(argv=None):
    arguments = readout.parse_arguments("figures of the macro read, timer and march testbenches", argv,
                                        ["read", "timer", "march"])
    directory = Path(arguments.dir)

    try:
        if arguments.bench in ("read", "timer"):
            plan, bits, signals = READS[arguments.bench]
            t_end = stimulus.stop_time(plan)
            wave = load(directory / f"{FILES[arguments.bench]}.dat", signals, t_end)
            figures = read_figures(wave, arguments.vdd, plan, bits)
            print(f"bits_ok = {figures['bits_ok']}")
            if figures["access"] is not None:
                print(f"access_ns = {figures['access'] * 1e9:.4f}")
            print(f"clk_to_wl_ps = {figures['clk_to_wl'] * 1e12:.1f}")
            print(f"wl_to_se_ps = {figures['wl_to_se'] * 1e12:.1f}")
            print(f"dv_se_mv = {figures['dv_se'] * 1e3:.2f}")
            print(f"se_skew_ps = {figures['se_skew'] * 1e12:.1f}")
            print(f"kick_mv = {figures['kick'] * 1e3:.2f}")
            print(f"wl_fall_after_se_ps = {figures['wl_open'] * 1e12:.1f}")
            if arguments.bench == "read":
                writes = write_figures(wave, plan, arguments.vdd)
                print(f"write_undriven_min_pct = {100 * writes['undriven'] / arguments.vdd:.2f}")
                print(f"write_driven_at_wl_mv = {writes['driven'] * 1e3:.1f}")
                print(f"write_margin_ns = {writes['margin'] * 1e9:.4f}")
                print(f"write_enable_after_release_ps = {writes['start'] * 1e12:.1f}")
                print(f"write_release_before_precharge_ps = {writes['end'] * 1e12:.1f}")
                print(f"open_cell_min_mv = {open_cell_figures(wave, plan, arguments.vdd) * 1e3:.1f}")
                ripple = ripple_figures(wave, plan, arguments.vdd, t_end)
                print(f"pwell_ripple_read_mv = {ripple['read'] * 1e3:.2f}")
                print(f"pwell_ripple_write_mv = {ripple['write'] * 1e3:.2f}")
                print(f"pwell_ripple_mv = {max(ripple.values()) * 1e3:.2f}")
                setup = setup_figures(wave, plan, arguments.vdd)
                print(f"setup_margin_ps = {setup['margin'] * 1e12:.1f}")
                print(f"input_setup_ps = {setup['setup'] * 1e12:.1f}")
                print(f"input_hold_ps = {setup['hold'] * 1e12:.1f}")
            if figures["access"] is None:
                raise WaveformError("no dout moved to its right value, so access_ns has no figure")
        else:
            t_end = stimulus.stop_time(macro_stimulus.march_plan())
            wave = load(directory / f"{FILES['march']}.dat", MARCH_SIGNALS, t_end)
            print(f"bits_ok = {march_figures(wave, arguments.vdd)}")
    except WaveformError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
