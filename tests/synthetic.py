# ----------------------------------------------------------------------------
# synthetic.py
# Synthetic read waveforms with known edges and differentials
# ----------------------------------------------------------------------------

import numpy as np

from snapsense import stimulus

VDD = 1.8
STEP = 10e-12


def digital(points, time):
    times = np.array([when for when, _ in points])
    levels = np.array([level for _, level in points], dtype=float) * VDD
    return np.interp(time, times, levels)


def read_wave(plan, accesses, differentials, dout_start=0, kicks=None):
    """Columns of a read file: each read moves dout access seconds after its
    wordline crosses half supply, and the selected bitlines stand apart by the
    given differential (positive: the right way) at sense enable. With kicks,
    the high bitline dips by that much 0.1 ns after sense enable and is back
    0.2 ns later."""
    t_end = stimulus.stop_time(plan)
    time = np.arange(0, t_end + STEP / 2, STEP)
    signals = stimulus.signals_for(plan)
    columns = {name: digital(signals[name].points(), time)
               for name in ["clk", "se", "csel", "expect"]}
    columns["wl"] = sum(digital(signals[f"wl{row}"].points(), time) for row in range(stimulus.ROWS))

    dout = np.full_like(time, dout_start * VDD)
    bitlines = {name: np.full_like(time, VDD) for name in ["bl0", "blb0", "bl1", "blb1"]}
    read_number = 0
    for index, cycle in enumerate(plan):
        if cycle.write:
            continue
        start = stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
        t_wl = start + stimulus.WL_DELAY + stimulus.EDGE / 2
        t_se = t_wl + stimulus.SENSE_DELAY

        # dout ramps from where it was to the read bit, crossing half supply at t_dout
        t_dout = t_wl + accesses[read_number]
        previous = dout[np.searchsorted(time, t_wl)]
        ramp = np.clip((time - t_dout) / 50e-12 + 0.5, 0, 1)
        dout = np.where(time >= t_wl, previous + (VDD * cycle.bit - previous) * ramp, dout)

        # the low side falls linearly and reaches the differential at sense enable
        low = f"bl{cycle.column}" if cycle.bit == 0 else f"blb{cycle.column}"
        window = (time >= t_wl) & (time < start + stimulus.T_HIGH)
        fall = np.clip((time - t_wl) / (t_se - t_wl), 0, 1) * differentials[read_number]
        bitlines[low] = np.where(window, VDD - fall, bitlines[low])
        if kicks is not None:
            high = f"blb{cycle.column}" if cycle.bit == 0 else f"bl{cycle.column}"
            dip = np.clip(1 - np.abs(time - t_se - 0.1e-9) / 0.1e-9, 0, 1) * kicks[read_number]
            bitlines[high] = bitlines[high] - dip
        read_number += 1
    columns["dout"] = dout
    columns.update(bitlines)
    return time, columns


def write_wrdata(path, time, columns, names, rows=None):
    header = "time " + " ".join(f"v({name})" if name in ("clk", "se", "csel", "expect", "dout")
                                else name for name in names)
    data = np.column_stack([time] + [columns[name] for name in names])
    if rows is not None:
        data = data[:rows]
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
