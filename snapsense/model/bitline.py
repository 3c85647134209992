# ----------------------------------------------------------------------------
# bitline.py
# Bitline differential from the cell current table
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cell current I_cell(V_wl, V_bl)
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


def cell_current_from_sweep(bitline, wordline, current):
    """A nested DC sweep, bitline inner and wordline outer, as a grid."""
    bitline = np.asarray(bitline, float)
    wordline = np.asarray(wordline, float)
    current = np.asarray(current, float)
    starts = np.flatnonzero(np.diff(bitline) < 0) + 1
    count = starts[0] if len(starts) else len(bitline)
    if count < 2 or len(bitline) % count:
        raise TableError(f"{len(bitline)} points do not make whole bitline sweeps of {count}")
    rows = len(bitline) // count
    if rows < 2:
        raise TableError("one wordline level only")
    bitline = bitline.reshape(rows, count)
    wordline = wordline.reshape(rows, count)
    if not np.allclose(bitline, bitline[0], atol=1e-9):
        raise TableError("bitline sweeps differ between wordline levels")
    if not np.allclose(wordline, wordline[:, :1], atol=1e-9):
        raise TableError("wordline moves within a bitline sweep")
    if np.any(np.diff(bitline[0]) <= 0) or np.any(np.diff(wordline[:, 0]) <= 0):
        raise TableError("sweep levels do not rise")
    return CellCurrent(wordline[:, 0].copy(), bitline[0].copy(), current.reshape(rows, count))


# ----------------------------------------------------------------------------
# Bitline capacitance C_BL(V)
# ----------------------------------------------------------------------------

@dataclass
class Capacitance:
    level: np.ndarray
    value: np.ndarray

    def __call__(self, v):
        return float(np.interp(v, self.level, self.value))


def capacitance_from_ramps(time, level, current, points=61):
    """C(V) from a falling and a rising ramp of the same slope.

    current flows from the source into the bitline. On the falling ramp it is
    C dV/dt + I_leak with dV/dt < 0, on the rising ramp C dV/dt + I_leak with
    dV/dt > 0, so C = (i_rise - i_fall) / (|dV/dt|_rise + |dV/dt|_fall) at
    each level.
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
class Discharge:
    time: np.ndarray
    bl: np.ndarray
    blb: np.ndarray

    @property
    def differential(self):
        return self.blb - self.bl

    def differential_at(self, t):
        return float(np.interp(t, self.time, self.differential))


def discharge(cell, capacitance, wordline, v_start, t_start, t_end, leaking_cells=15,
              coupling=0.0, points=400):
    """Both bitlines from v_start. bl carries the read cell. blb carries the
    leakage of the unselected cells that hold their zero on its side, each
    the table's current at a low wordline.

    capacitance is a bitline's whole load with the other bitline held, so
    it holds the coupling between the two. Each line then obeys
    C(V) dV/dt - C_c dV_other/dt = -I, two equations solved at every step.
    """
    def rates(t, levels):
        bl, blb = levels
        read = cell(wordline(t), bl)
        leak = leaking_cells * cell(0.0, blb)
        c_bl, c_blb = capacitance(bl), capacitance(blb)
        determinant = c_bl * c_blb - coupling ** 2
        return [-(c_blb * read + coupling * leak) / determinant,
                -(c_bl * leak + coupling * read) / determinant]

    times = np.linspace(t_start, t_end, points)
    solution = solve_ivp(rates, (t_start, t_end), [v_start, v_start], t_eval=times,
                         rtol=1e-7, atol=1e-7, max_step=(t_end - t_start) / 200)
    if not solution.success:
        raise TableError(f"integration failed: {solution.message}")
    return Discharge(solution.t, solution.y[0], solution.y[1])


def coupling_from_ramps(time, level, current):
    """Mean bl-to-blb coupling from the current that holds blb still while bl
    ramps. That current is -C_c dV_bl/dt plus leakage."""
    return float(np.mean(capacitance_from_ramps(time, level, -np.asarray(current, float)).value))


def error_pct(model, transistors):
    return 100.0 * (model - transistors) / transistors
