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


# ----------------------------------------------------------------------------
# Model tables
# ----------------------------------------------------------------------------

def write_columns(path, columns, names=None, rows=None):
    """A wrdata file of the named columns in the given order, cut to rows."""
    names = list(columns) if names is None else names
    data = np.column_stack([columns[name] for name in names])
    if rows is not None:
        data = data[:rows]
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def single_read(t_wl, sense_delay, slope, lag, t_stop, vdd=VDD):
    """Columns of single_read.dat. The wordline's 50% point is at t_wl and
    sense enable's sense_delay later, where the wordline falls again. bl
    falls at slope from t_wl and sa_p lag seconds behind it, while blb and
    sa_n stay at vdd."""
    time = np.arange(0, t_stop + STEP / 2, STEP)
    t_se = t_wl + sense_delay
    edge = stimulus.EDGE
    wl = np.interp(time, [0, t_wl - edge / 2, t_wl + edge / 2, t_se - edge / 2, t_se + edge / 2, t_stop],
                   [0, 0, vdd, vdd, 0, 0])
    se = np.interp(time, [0, t_se - edge / 2, t_se + edge / 2, t_stop], [0, 0, vdd, vdd])
    return {
        "time": time,
        "wl": wl,
        "sense": se,
        "bl": np.maximum(vdd - slope * np.clip(time - t_wl, 0, None), 0),
        "blb": np.full_like(time, vdd),
        "sa_p": np.maximum(vdd - slope * np.clip(time - t_wl - lag, 0, None), 0),
        "sa_n": np.full_like(time, vdd),
    }


def nested_sweep(inner, outer, function, inner_name="v-sweep", outer_name="outer",
                 value_name="value"):
    """Columns of a nested DC sweep, inner levels fastest."""
    inner_levels = np.tile(inner, len(outer))
    outer_levels = np.repeat(outer, len(inner))
    return {inner_name: inner_levels, outer_name: outer_levels,
            value_name: function(outer_levels, inner_levels)}


def bitline_ramp(capacitance, leak, coupling, vdd=VDD, t_ramp=20e-9, step=20e-12):
    """Columns of bitline_charge.dat: bl held, ramped to 0 and back over
    t_ramp each way, and held again, with the currents into bl and into the
    held blb."""
    t_stop = 2 * t_ramp + 3e-9
    time = np.arange(0, t_stop + step / 2, step)
    level = np.interp(time, [0, 1e-9, 1e-9 + t_ramp, 2e-9 + t_ramp, 2e-9 + 2 * t_ramp, t_stop],
                      [vdd, vdd, 0, 0, vdd, vdd])
    slope = np.gradient(level, time)
    return {"time": time, "level": level, "into": capacitance * slope + leak,
            "coupled": -coupling * slope + leak}
