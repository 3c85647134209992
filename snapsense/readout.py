# ----------------------------------------------------------------------------
# readout.py
# Read access, bitline differential and march bits from waveforms
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from snapsense import stimulus
from snapsense.waveform import Waveform, WaveformError, crossings, first_crossing, load

READ_SIGNALS = ["clk", "se", "wl", "csel", "expect", "dout", "bl0", "blb0", "bl1", "blb1"]
MARCH_SIGNALS = ["clk", "se", "wl", "csel", "expect", "dout"]
READ_PHASES = 4

# The sense amplifier's kick on the high bitline is taken over this long after
# sense enable, before the clock falls and the precharge restores it.
KICK_WINDOW = 0.5e-9


def load_columns(time, columns):
    return Waveform(time, dict(columns))


@dataclass
class Read:
    t_se: float
    column: int
    expected: int
    bit: int
    access: float = None
    differential: float = None
    kick: float = None


def sense_figures(wave, column, expected, t_se):
    """Differential of a column's bitlines at sense enable, positive towards the
    expected bit, and the kick on its high bitline after sense enable."""
    high, low = f"bl{column}", f"blb{column}"
    if not expected:
        high, low = low, high
    at_se = wave.at(high, t_se)
    after = (wave.time > t_se) & (wave.time <= t_se + KICK_WINDOW)
    kick = at_se - float(np.min(wave[high][after], initial=at_se))
    return at_se - wave.at(low, t_se), kick


def reads(wave, vdd, bitlines=True):
    """One Read for each rising sense enable, in time order."""
    half = vdd / 2
    time = wave.time
    found = []
    for t_se in crossings(time, wave["se"], half, rising=True):
        t_end = first_crossing(time, wave["clk"], half, rising=False, after=t_se)
        if t_end is None:
            raise WaveformError(f"no clock fall after sense enable at {t_se:.4g} s")
        t_wl = crossings(time, wave["wl"], half, rising=True)
        t_wl = t_wl[t_wl < t_se]
        if not len(t_wl):
            raise WaveformError(f"no wordline ahead of sense enable at {t_se:.4g} s")
        t_wl = float(t_wl[-1])

        read = Read(
            t_se=float(t_se),
            column=int(wave.at("csel", t_se) > half),
            expected=int(wave.at("expect", t_se) > half),
            bit=int(wave.at("dout", t_end) > half),
        )
        t_dout = first_crossing(time, wave["dout"], half, rising=bool(read.expected), after=t_wl,
                                before=t_end)
        if t_dout is not None:
            read.access = t_dout - t_wl
        if bitlines:
            read.differential, read.kick = sense_figures(wave, read.column, read.expected, t_se)
        found.append(read)
    return found


def read_figures(waves, vdd):
    """Worst access, smallest bitline differential and largest kick over every
    read; the access counts only where dout moves.

    A read that returns the wrong bit, or leaves dout where the previous read
    put it when it should have moved, is an error.
    """
    accesses, differentials, kicks = [], [], []
    for wave in waves:
        found = reads(wave, vdd)
        if len(found) != len(stimulus.READ_PLAN):
            raise WaveformError(f"{len(found)} reads, expected {len(stimulus.READ_PLAN)}")
        for index, read in enumerate(found):
            if read.bit != read.expected:
                raise WaveformError(f"read at {read.t_se:.4g} s gave {read.bit}, expected {read.expected}")
            differentials.append(read.differential)
            kicks.append(read.kick)
            if index and found[index - 1].expected != read.expected:
                if read.access is None:
                    raise WaveformError(f"dout did not move in the read at {read.t_se:.4g} s")
                accesses.append(read.access)
    return max(accesses), min(differentials), max(kicks)


def march_figures(wave, vdd):
    found = reads(wave, vdd, bitlines=False)
    expected = sum(1 for cycle in stimulus.march_plan() if not cycle.write)
    if len(found) != expected:
        raise WaveformError(f"{len(found)} reads, expected {expected}")
    return sum(read.bit == read.expected for read in found)


def parse_arguments(description, argv=None, benches=("read", "march")):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=benches)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    if arguments.vdd != arguments.vdd:
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    return arguments


def main(argv=None):
    arguments = parse_arguments("figures of the read and march testbenches", argv)
    directory = Path(arguments.dir)

    try:
        if arguments.bench == "read":
            t_end = stimulus.stop_time(stimulus.READ_PLAN)
            waves = [load(directory / f"read_phase{phase}.dat", READ_SIGNALS, t_end)
                     for phase in range(READ_PHASES)]
            access, differential, kick = read_figures(waves, arguments.vdd)
            print(f"access_ns = {access * 1e9:.4f}")
            print(f"dv_bl_mv = {differential * 1e3:.2f}")
            print(f"kick_mv = {kick * 1e3:.2f}")
        else:
            t_end = stimulus.stop_time(stimulus.march_plan())
            wave = load(directory / "march.dat", MARCH_SIGNALS, t_end)
            print(f"bits_ok = {march_figures(wave, arguments.vdd)}")
    except WaveformError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
