# ----------------------------------------------------------------------------
# bitline.py
# Bitline differential from the cell current table
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator


RAMP_SLACK = 0.02


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cell current I_cell(V_wl, V_bl) and mux current I_mux(V_bl, V_sense)
# ----------------------------------------------------------------------------

@dataclass
class CellCurrent:
    wordline: np.ndarray
    bitline: np.ndarray
    current: np.ndarray          # A into the cell, [wordline, bitline]

    def __post_init__(self):
        self._lookup = RegularGridInterpolator((self.wordline, self.bitline), self.current)

    def __call__(self, v_wl, v_bl):
        v_wl = np.clip(v_wl, self.wordline[0], self.wordline[-1])
        v_bl = np.clip(v_bl, self.bitline[0], self.bitline[-1])
        return float(self._lookup((v_wl, v_bl)))


@dataclass
class MuxCurrent:
    bitline: np.ndarray
    sense: np.ndarray
    current: np.ndarray          # A from the sense node into the bitline, [bitline, sense]

    def __post_init__(self):
        self._lookup = RegularGridInterpolator((self.bitline, self.sense), self.current)

    def __call__(self, v_sense, v_bl):
        v_bl = np.clip(v_bl, self.bitline[0], self.bitline[-1])
        v_sense = np.clip(v_sense, self.sense[0], self.sense[-1])
        return float(self._lookup((v_bl, v_sense)))

    def resistance(self, level):
        """Small-signal resistance with both ends at level, from the two
        sense-node steps around it."""
        step = self.sense[1] - self.sense[0]
        low = max(level - step, self.sense[0])
        high = min(level + step, self.sense[-1])
        conductance = (self(high, level) - self(low, level)) / (high - low)
        if not conductance > 0:
            raise TableError(f"the mux does not conduct at {level:.3g} V")
        return 1.0 / conductance


def grid_from_sweep(inner, outer, values):
    """A nested DC sweep, inner levels fastest, as (outer, inner, grid)."""
    inner = np.asarray(inner, float)
    outer = np.asarray(outer, float)
    values = np.asarray(values, float)
    starts = np.flatnonzero(np.diff(inner) < 0) + 1
    count = starts[0] if len(starts) else len(inner)
    if count < 2 or len(inner) % count:
        raise TableError(f"{len(inner)} points do not make whole inner sweeps of {count}")
    rows = len(inner) // count
    if rows < 2:
        raise TableError("one outer level only")
    inner = inner.reshape(rows, count)
    outer = outer.reshape(rows, count)
    if not np.allclose(inner, inner[0], atol=1e-9):
        raise TableError("inner sweeps differ between outer levels")
    if not np.allclose(outer, outer[:, :1], atol=1e-9):
        raise TableError("outer level moves within an inner sweep")
    if np.any(np.diff(inner[0]) <= 0) or np.any(np.diff(outer[:, 0]) <= 0):
        raise TableError("sweep levels do not rise")
    return outer[:, 0].copy(), inner[0].copy(), values.reshape(rows, count)


def cell_current_from_sweep(bitline, wordline, current):
    """Bitline inner and wordline outer."""
    return CellCurrent(*grid_from_sweep(bitline, wordline, current))


def mux_current_from_sweep(sense, bitline, current):
    """Sense node inner and bitline outer."""
    return MuxCurrent(*grid_from_sweep(sense, bitline, current))


# ----------------------------------------------------------------------------
# Bitline capacitance C_BL(V)
# ----------------------------------------------------------------------------

@dataclass
class Capacitance:
    level: np.ndarray
    value: np.ndarray

    def __call__(self, v):
        return float(np.interp(v, self.level, self.value))

    def less(self, other):
        """This load without other, on this one's levels."""
        return Capacitance(self.level, self.value - np.interp(self.level, other.level, other.value))


def capacitance_from_ramps(time, level, current, points=61, span=None):
    """C(V) from a falling and a rising ramp of the same slope.

    current flows from the source into the bitline. On the falling ramp it is
    C dV/dt + I_leak with dV/dt < 0, on the rising ramp C dV/dt + I_leak with
    dV/dt > 0, so C = (i_rise - i_fall) / (|dV/dt|_rise + |dV/dt|_fall) at
    each level. Each ramp must cover span (by default the whole excursion)
    to within RAMP_SLACK of its width.
    """
    time = np.asarray(time, float)
    level = np.asarray(level, float)
    current = np.asarray(current, float)
    slope = np.gradient(level, time)
    steep = np.max(np.abs(slope))
    if steep <= 0:
        raise TableError("the bitline does not move")
    falling = slope < -0.5 * steep
    rising = slope > 0.5 * steep
    if falling.sum() < 10 or rising.sum() < 10:
        raise TableError("the ramp lacks a falling or a rising part")

    span = (level.min(), level.max()) if span is None else span
    slack = RAMP_SLACK * (span[1] - span[0])
    for name, mask in (("falling", falling), ("rising", rising)):
        if level[mask].min() > span[0] + slack or level[mask].max() < span[1] - slack:
            raise TableError(f"the {name} ramp covers {level[mask].min():.3g} to "
                             f"{level[mask].max():.3g} V of {span[0]:.3g} to {span[1]:.3g} V")
    low = max(level[falling].min(), level[rising].min())
    high = min(level[falling].max(), level[rising].max())
    grid = np.linspace(low, high, points)[1:-1]

    def along(mask, values):
        order = np.argsort(level[mask])
        return np.interp(grid, level[mask][order], values[mask][order])

    charge = along(rising, current) - along(falling, current)
    rate = along(rising, slope) - along(falling, slope)
    return Capacitance(grid, charge / rate)


# ----------------------------------------------------------------------------
# Integration of C_BL(V) dV/dt = -I_cell(V_wl(t), V)
# ----------------------------------------------------------------------------

def wordline_ramp(vdd, edge):
    """Wordline level against time, 50% point at t = 0."""
    def level(t):
        return vdd * float(np.clip(t / edge + 0.5, 0.0, 1.0))
    return level


@dataclass
class SenseNode:
    """What lies behind the mux on each side: the mux current table and the
    sense node's own capacitance. A slow ramp of the bitline carries the
    sense node along, so the bitline's whole load holds this capacitance."""
    mux: MuxCurrent
    capacitance: Capacitance


@dataclass
class Discharge:
    time: np.ndarray
    bl: np.ndarray
    blb: np.ndarray
    sense_p: np.ndarray = None
    sense_n: np.ndarray = None

    @property
    def differential(self):
        return self.blb - self.bl

    @property
    def sense_differential(self):
        if self.sense_p is None:
            raise TableError("the discharge has no sense nodes")
        return self.sense_n - self.sense_p

    def differential_at(self, t):
        return float(np.interp(t, self.time, self.differential))

    def sense_at(self, t):
        return float(np.interp(t, self.time, self.sense_differential))

    def sense_level_at(self, t):
        """Mean level of the two sense nodes."""
        return float(np.interp(t, self.time, (self.sense_p + self.sense_n) / 2))


def first_reach(time, values, level):
    """First time at which values reach level, linearly interpolated; None
    if they never do."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    above = np.flatnonzero(values >= level)
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def discharge(cell, capacitance, wordline, v_start, t_start, t_end, leaking_cells=0,
              coupling=0.0, points=400, read_cells=1, sense=None, assisting_cells=0):
    """Both bitlines from v_start. bl carries read_cells cells in parallel on
    the wordline, blb the leakage of leaking_cells unselected cells that hold
    their zero on its side, each the table's current at a low wordline. The
    leakage of assisting_cells unselected cells with their zero on bl's side
    adds to the read.

    capacitance is a bitline's whole load with the other bitline held, so
    it holds the coupling between the two. Each line then obeys
    C(V) dV/dt - C_c dV_other/dt = -I, two equations solved at every step.

    With sense given, each bitline drives its sense node through the mux:
    the bitline keeps its load less the sense node's, and
    C_sense(V_s) dV_s/dt = -I_mux(V_s, V_bl) on each side.
    """
    if sense is None:
        own = capacitance
    else:
        own = capacitance.less(sense.capacitance)
        if np.any(own.value <= 0):
            raise TableError("the sense node holds the whole bitline load")

    def bitline_rates(t, bl, blb, into_bl, into_blb):
        read = read_cells * cell(wordline(t), bl) + assisting_cells * cell(0.0, bl)
        leak = leaking_cells * cell(0.0, blb)
        net_bl, net_blb = into_bl - read, into_blb - leak
        c_bl, c_blb = own(bl), own(blb)
        determinant = c_bl * c_blb - coupling ** 2
        return [(c_blb * net_bl + coupling * net_blb) / determinant,
                (c_bl * net_blb + coupling * net_bl) / determinant]

    def rates(t, levels):
        return bitline_rates(t, levels[0], levels[1], 0.0, 0.0)

    def rates_with_sense(t, levels):
        bl, blb, sense_p, sense_n = levels
        mux_p = sense.mux(sense_p, bl)
        mux_n = sense.mux(sense_n, blb)
        return bitline_rates(t, bl, blb, mux_p, mux_n) + [
            -mux_p / sense.capacitance(sense_p), -mux_n / sense.capacitance(sense_n)]

    times = np.linspace(t_start, t_end, points)
    start = [v_start] * (2 if sense is None else 4)
    solution = solve_ivp(rates if sense is None else rates_with_sense, (t_start, t_end), start,
                         t_eval=times, rtol=1e-7, atol=1e-7, max_step=(t_end - t_start) / 200)
    if not solution.success:
        raise TableError(f"integration failed: {solution.message}")
    return Discharge(solution.t, *solution.y)


def coupling_from_ramps(time, level, current, span=None):
    """Mean bl-to-blb coupling from the current that holds blb still while bl
    ramps. That current is -C_c dV_bl/dt plus leakage."""
    return float(np.mean(capacitance_from_ramps(time, level, -np.asarray(current, float),
                                                span=span).value))


def error_pct(model, transistors):
    return 100.0 * (model - transistors) / transistors
