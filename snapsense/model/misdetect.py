# ----------------------------------------------------------------------------
# misdetect.py
# Corner misdetection probability against replica size
# ----------------------------------------------------------------------------

import re
import sys
import time
from dataclasses import dataclass

import numpy as np

from snapsense import stimulus
from snapsense.model import spice
from snapsense.model.spice import ROOT, SimulationError, body, cell_library, spice_number
from snapsense.waveform import WaveformError, load, read_table

BENCH_INCLUDE = ROOT / "benches" / "supplies.inc"
CALIBRATE_DECK = ROOT / "benches" / "calibrate.sp"

FBB, ZBB, RBB = 0, 1, 2

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNER_SIGMA    = 3.0
REGION_EDGE     = 1.5
DIE_GRID        = np.linspace(-3.0, 3.0, 25)
NODE_GRID       = np.array([-3.0, 0.0, 3.0])
SWEEP           = (0.4, 1.3, 0.02)
LEVEL_POINTS    = 101
GATE_SHIFT      = 0.005
FINGER_COUNT    = 64

# Comparator search
# Seven halvings of +-24 mV leave 0.375 mV steps, whose spread adds under
# 0.1 % to a 3 mV sigma. The code is latched as cal falls, 5 ns after win
# rises, so each decision is read 5 ns after the strobe.
SLOT_COUNT      = 40
SEARCH_SPAN     = 0.024
SEARCH_STEPS    = 7
STROBE          = 0.3e-9
STROBE_SETTLE   = 5e-9
STROBE_STEP     = 20e-12
STROBE_MAX_STEP = 20e-12

# Node ramps
RAMP_TIME       = 200e-9
RAMP_HOLD       = 20e-9
RAMP_TOP        = 1.4
RAMP_BOTTOM     = 0.3

# Monte Carlo
FINGERS         = [2 ** power for power in range(9)]
DIES            = 100_000
CHUNK           = 10_000
SEED            = 1

# ----------------------------------------------------------------------------
# Values given once elsewhere
# ----------------------------------------------------------------------------

def read_params(path, names):
    """Plain numeric .param values from a deck, each of which must be there."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and match.group(1) in names:
            found[match.group(1)] = spice_number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path.name}: no .param {', '.join(missing)}")
    return found


def finger_lines(netlist_text):
    """Instance lines of the replica fingers of leak_monitor: the nfets
    from its first port, mon, with any comment cut off."""
    match = re.search(r"^\.subckt\s+leak_monitor\s+(\S+).*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError("the netlist has no leak_monitor")
    node = match.group(1)
    lines = [line.split(";")[0] for line in match.group(0).splitlines()]
    return [line for line in lines if len(line.split()) > 5 and line.split()[1] == node
            and line.split()[5] == "sky130_fd_pr__nfet_01v8"]


def finger_parameters(netlist_text):
    """Instance parameters of an inner replica finger of leak_monitor (one
    with shared drain and source), so that the spread is taken on the
    finger as drawn."""
    fingers = finger_lines(netlist_text)
    if len(fingers) < 3:
        raise SimulationError("leak_monitor has no inner replica finger")
    return " ".join(fingers[1].split()[6:])


def replica_fingers(netlist_text):
    """Number and width of the replica fingers of leak_monitor."""
    widths = []
    for line in finger_lines(netlist_text):
        width = re.search(r"\bw=(\S+)", line)
        widths.append(spice_number(width.group(1)) if width else None)
    if not widths or len(set(widths)) != 1:
        raise SimulationError(f"leak_monitor has no set of equal replica fingers ({widths})")
    return len(widths), widths[0]


# ----------------------------------------------------------------------------
# Dies between the corners
# ----------------------------------------------------------------------------

def die_corner(z):
    """Kit corner files and corner_factor for a die z sigma from typical. The
    specification's ss corner pairs the slow FETs with high resistors and
    capacitors, and ff the fast FETs with low ones, so a die moves all three."""
    if z < 0:
        return {"fet": "ss", "res": "high", "cap": "high"}, abs(z) / CORNER_SIGMA
    return {"fet": "ff", "res": "low", "cap": "low"}, abs(z) / CORNER_SIGMA


TYPICAL_FILES = {"fet": "tt", "res": "nom", "cap": "nom"}


def die_header(text, z):
    """The typical header moved to die z. The kit places every corner of the
    FETs, resistors and capacitors at typical + corner_factor x delta in its
    parameter files. The rescap files stay typical: the monitor has none of
    their devices."""
    files, factor = die_corner(z)
    lines = text.splitlines()
    factor_lines = [index for index, line in enumerate(lines)
                    if line.strip().lower() == ".param corner_factor=1"]
    if len(factor_lines) != 1:
        raise SimulationError("the header has no single '.param corner_factor=1'")
    lines[factor_lines[0]] = f".param corner_factor={factor:.6g}"
    for kind, typical in TYPICAL_FILES.items():
        name = f"parameters_{kind}_{typical}.spice"
        found = [index for index, line in enumerate(lines)
                 if line.strip().lower().startswith(".include") and line.rstrip().endswith("/" + name)]
        if len(found) != 1:
            raise SimulationError(f"the header has no single {name} include")
        lines[found[0]] = lines[found[0]].replace(name, f"parameters_{kind}_{files[kind]}.spice")
    return "\n".join(lines) + "\n"


def region(z):
    """The bias a die should get: FBB below -1.5 sigma, RBB above +1.5."""
    z = np.asarray(z)
    return np.where(z < -REGION_EDGE, FBB, np.where(z > REGION_EDGE, RBB, ZBB))


def interpolate_dies(z, grid, values):
    """Rows of values (one per grid point) at each z, linear between grid
    points and extrapolated from the end segments beyond them."""
    z = np.asarray(z, dtype=float)
    index = np.clip(np.searchsorted(grid, z) - 1, 0, len(grid) - 2)
    fraction = (z - grid[index]) / (grid[index + 1] - grid[index])
    return values[index] * (1 - fraction)[:, None] + values[index + 1] * fraction[:, None]


# ----------------------------------------------------------------------------
# Window and decision
# ----------------------------------------------------------------------------

def final_level(levels, capacitance, current, window):
    """Node level at the end of the window for C(V) dV/dt = -I(V), starting at
    levels[0]. levels fall; current has one row a die. A node that would fall
    below the last level stops there."""
    load = capacitance / current
    steps = -np.diff(levels)
    elapsed = np.concatenate([np.zeros(load.shape[:-1] + (1,)),
                              np.cumsum(0.5 * (load[..., 1:] + load[..., :-1]) * steps, axis=-1)],
                             axis=-1)
    after = np.sum(elapsed < window, axis=-1)
    index = np.clip(after, 1, len(levels) - 1)
    rows = np.arange(elapsed.shape[0])
    t0, t1 = elapsed[rows, index - 1], elapsed[rows, index]
    v0, v1 = levels[index - 1], levels[index]
    level = v0 + (window - t0) * (v1 - v0) / (t1 - t0)
    return np.where(after >= len(levels), levels[-1], level)


def decide(level, vref_hi, vref_lo, offset_hi, offset_lo):
    """Comparator outputs: high while the node is above its reference plus
    the comparator's own offset."""
    return level > vref_hi + offset_hi, level > vref_lo + offset_lo


def bin_code(cmp_hi, cmp_lo):
    """The calibration logic's latch: both high is FBB, both low RBB, and
    anything else ZBB."""
    cmp_hi, cmp_lo = np.asarray(cmp_hi, bool), np.asarray(cmp_lo, bool)
    return np.where(cmp_hi & cmp_lo, FBB, np.where(~cmp_hi & ~cmp_lo, RBB, ZBB))


def finger_factor(rng, fingers, sigma, count):
    """Replica current of a die over fingers times the nominal finger: the
    mean of lognormal factors of median 1. With fingers None, the limit of
    many fingers, exp(sigma^2/2)."""
    if fingers is None:
        return np.full(count, np.exp(sigma ** 2 / 2))
    return np.exp(sigma * rng.standard_normal((count, fingers))).mean(axis=1)


@dataclass
class Monitor:
    die_grid: np.ndarray
    levels: np.ndarray
    log_current: np.ndarray
    node_grid: np.ndarray
    capacitance: np.ndarray
    finger_sigma: float
    offset_hi: tuple
    offset_lo: tuple
    vref_hi: float
    vref_lo: float
    window: float
    fingers: int


def bins(monitor, z, factor, offset_hi, offset_lo):
    """The bin that each die's monitor gives: die z, its replica factor and
    its comparators' offsets."""
    current = np.exp(interpolate_dies(z, monitor.die_grid, monitor.log_current))
    current = current * (monitor.fingers * factor)[:, None]
    capacitance = interpolate_dies(z, monitor.node_grid, monitor.capacitance)
    level = final_level(monitor.levels, capacitance, current, monitor.window)
    return bin_code(*decide(level, monitor.vref_hi, monitor.vref_lo, offset_hi, offset_lo))


def misdetection(monitor, fingers, dies=DIES, seed=SEED, chunk=CHUNK):
    """Fraction of dies whose bin differs from their region. The node
    capacitance scales with the replica, fingers / monitor.fingers, so that
    the nominal discharges stay where the references are; scaling the window
    the other way gives the same levels. The kit's finger current is the
    median of the mismatch, so each finger draws a lognormal factor."""
    rng = np.random.default_rng(seed)
    wrong = 0
    for start in range(0, dies, chunk):
        count = min(chunk, dies - start)
        z = rng.standard_normal(count)
        factor = finger_factor(rng, fingers, monitor.finger_sigma, count)
        offset_hi = rng.normal(*monitor.offset_hi, count)
        offset_lo = rng.normal(*monitor.offset_lo, count)
        code = bins(monitor, z, factor, offset_hi, offset_lo)
        wrong += np.count_nonzero(code != region(z))
    return wrong / dies


# ----------------------------------------------------------------------------
# Tables from the decks
# ----------------------------------------------------------------------------

def sweep_table(path, names, low, high):
    """A DC table whose first column rises through low to high."""
    try:
        header, data = read_table(path, names)
    except WaveformError as error:
        raise SimulationError(str(error)) from error
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise SimulationError(f"{path.name}: sweep does not rise")
    if scale[0] > low + 1e-9 or scale[-1] < high - 1e-9:
        raise SimulationError(f"{path.name}: sweep covers {scale[0]:.4g} to {scale[-1]:.4g}, "
                              f"expected {low:.4g} to {high:.4g}")
    return header, data


def replica_current(path, vpre):
    """Levels and current per um of one die, which must be positive."""
    header, data = sweep_table(path, ["current"], SWEEP[0], max(vpre, SWEEP[1]))
    current = data[:, header.index("current")]
    if np.any(current <= 0):
        raise SimulationError(f"{path.name}: replica current is not positive")
    return data[:, 0], current


def gate_gain(path):
    """d ln I / d Vg from the gate-offset sweep. A threshold shift moves
    ln I by the same amount with the opposite sign."""
    header, data = sweep_table(path, ["current"], -GATE_SHIFT, GATE_SHIFT)
    current = data[:, header.index("current")]
    if np.any(current <= 0):
        raise SimulationError(f"{path.name}: replica current is not positive")
    gain = float(np.polyfit(data[:, 0], np.log(current), 1)[0])
    if not gain > 0:
        raise SimulationError(f"{path.name}: replica current does not rise with its gate")
    return gain


def finger_spread(path, count, vpre):
    """Sigma of ln I over the fingers at vpre, and their mean over median."""
    names = [f"i(vsense{index})" for index in range(count)]
    header, data = sweep_table(path, names, vpre, vpre)
    row = int(np.argmin(np.abs(data[:, 0] - vpre)))
    current = data[row, [header.index(name) for name in names]]
    if np.any(current <= 0):
        raise SimulationError(f"{path.name}: finger current is not positive")
    log_current = np.log(current)
    sigma = float(np.std(log_current, ddof=1))
    if sigma == 0:
        raise SimulationError(f"{path.name}: fingers show no mismatch")
    return sigma, float(np.mean(current) / np.median(current))


def log_figures(path, names):
    """Figures that a deck echoes as name = number, each exactly once."""
    text = path.read_text(errors="replace") if path.exists() else ""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{path.name}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{path.name}: {name} is not a number") from error
        if not np.isfinite(values[name]):
            raise SimulationError(f"{path.name}: {name} is not finite")
    return values


def ramp_points():
    """PWL of the node: hold, fall, hold, rise, hold."""
    times = np.cumsum([0, RAMP_HOLD, RAMP_TIME, RAMP_HOLD, RAMP_TIME, RAMP_HOLD])
    levels = [RAMP_TOP, RAMP_TOP, RAMP_BOTTOM, RAMP_BOTTOM, RAMP_TOP, RAMP_TOP]
    return times, np.array(levels)


def node_capacitance(time, level, current, levels):
    """C(V) from a falling and a rising ramp. Each ramp's current is
    C dV/dt plus the replica current, so the difference over the difference
    of slopes is C alone."""
    times, _ = ramp_points()
    slope = np.gradient(level, time)
    ramps = []
    for start, end in [(times[1], times[2]), (times[3], times[4])]:
        settle = 0.05 * (end - start)
        inside = (time > start + settle) & (time < end - settle)
        order = np.argsort(level[inside])
        along = level[inside][order]
        if along[0] > levels.min() or along[-1] < levels.max():
            raise SimulationError("the ramp does not cover the monitor's levels")
        ramps.append((np.interp(levels, along, current[inside][order]),
                      np.interp(levels, along, slope[inside][order])))
    (current_down, slope_down), (current_up, slope_up) = ramps
    return (current_up - current_down) / (slope_up - slope_down)


def node_table(path, levels):
    try:
        wave = load(path, ["mon", "current"], t_end=ramp_points()[0][-1])
    except WaveformError as error:
        raise SimulationError(str(error)) from error
    return node_capacitance(wave.time, wave["mon"], wave["current"], levels)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def seeded_header(text, index):
    """The header with seed S replaced by 1000 S + index + 1, so that each
    deck draws its own mismatch and the run stays repeatable."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines)
             if line.strip().lower().startswith(".option") and re.search(r"\bseed=\d+", line)]
    if len(found) != 1:
        raise SimulationError("the header has no single .option seed")
    line = lines[found[0]]
    seed = int(re.search(r"\bseed=(\d+)", line).group(1))
    lines[found[0]] = re.sub(r"\bseed=\d+", f"seed={seed * 1000 + index + 1}", line)
    return "\n".join(lines) + "\n"


def sweep_text(low, high, step):
    return f"{low:.6g} {high:.6g} {step:.6g}"


def write_die_header(corner, name, header, z):
    path = corner.directory / f"{name}.spice"
    path.write_text(die_header(header, z))
    return path


def simulate_dies(corner, width, vpre):
    header = corner.header.read_text()
    currents = []
    for index, z in enumerate(DIE_GRID):
        # The typical run holds the whole inter-die distribution: each grid
        # die is the typical header moved along the kit's ss-ff axis.
        name = f"misdetect_die{index}"
        path = write_die_header(corner, name, header, z)
        table = f"{name}.txt"
        spice.run(corner, name, f"misdetect die {z:+.2f} sigma: replica current",
                  body("misdetect_replica", width=f"{width:.6g}", table=table,
                       sweep=sweep_text(*SWEEP)), header=path)
        levels, current = replica_current(corner.directory / table, vpre)
        currents.append(current)
    return levels, np.array(currents)


def simulate_slope(corner, vpre):
    table = "misdetect_slope.txt"
    spice.run(corner, "misdetect_slope", "misdetect slope: replica current against gate offset",
              body("misdetect_slope", vpre=vpre, shift=GATE_SHIFT, table=table,
                   finger=finger_parameters(corner.netlist.read_text())))
    return gate_gain(corner.directory / table)


def simulate_fingers(corner, vpre):
    table = "misdetect_fingers.txt"
    parameters = finger_parameters(corner.netlist.read_text())
    lines = []
    for index in range(FINGER_COUNT):
        lines.append(f"vsense{index:<3} mon       drain{index:<3} 0")
        lines.append(f"xfinger{index:<2} drain{index:<3} vfbb pw 0  sky130_fd_pr__nfet_01v8 "
                     f"{parameters}")
    columns = " ".join(f"i(vsense{index})" for index in range(FINGER_COUNT))
    spice.run(corner, "misdetect_fingers", "misdetect fingers: replica fingers with mismatch",
              body("misdetect_fingers", vpre=vpre, fingers="\n".join(lines), columns=columns,
                   sweep=sweep_text(vpre - 0.4, vpre, 0.2), table=table))
    return finger_spread(corner.directory / table, FINGER_COUNT, vpre)


def simulate_offsets(corner, references):
    # One comparator pair a deck, each with its own seed. One deck holding
    # all pairs took about 20 times longer a pair, because every step of
    # the transient then follows the slowest of 80 regenerating latches.
    library = cell_library(corner.header.read_text())
    header = corner.header.read_text()
    found = []
    for index in range(SLOT_COUNT):
        name = f"misdetect_offset{index}"
        path = corner.directory / f"{name}.spice"
        path.write_text(seeded_header(header, index))
        log = spice.run(corner, name, f"misdetect offset {index}: comparator pair by binary search",
                        body("misdetect_offset", library=library, steps=SEARCH_STEPS,
                             span=SEARCH_SPAN, strobe=STROBE, strobe_end=STROBE + stimulus.EDGE,
                             step=STROBE_STEP, max_step=STROBE_MAX_STEP, stop=STROBE + STROBE_SETTLE,
                             vref_hi=references["vref_hi_level"],
                             vref_lo=references["vref_lo_level"]), header=path)
        values = log_figures(log, ["offset_hi", "offset_lo", "undecided"])
        if values["undecided"]:
            raise SimulationError(f"{name}: a comparator had not decided at the end")
        found.append((values["offset_hi"], values["offset_lo"]))
    hi, lo = np.array(found).T
    if np.any(np.abs(np.concatenate([hi, lo])) > 0.9 * SEARCH_SPAN):
        raise SimulationError("a comparator offset reached the search's edge")
    # The search leaves a 0.375 mV grid, so two pairs can land on one step.
    if np.ptp(hi) == 0 or np.ptp(lo) == 0:
        raise SimulationError("comparator pairs share their mismatch")
    return hi, lo


def simulate_node(corner, references, levels):
    """C(V) of the monitor node at each die of NODE_GRID."""
    header = corner.header.read_text()
    times, ramp = ramp_points()
    points = " ".join(f"{when:.6g} {level:.6g}" for when, level in zip(times, ramp))
    rows = []
    for index, z in enumerate(NODE_GRID):
        name = f"misdetect_node{index}"
        path = write_die_header(corner, name, header, z)
        table = f"{name}.txt"
        spice.run(corner, name, f"misdetect node at die {z:+.1f} sigma: monitor node charge on two ramps",
                  body("misdetect_node", library=cell_library(header), ramp=points, step="0.5n",
                       stop=f"{times[-1]:.6g}", table=table, vpre=references["vpre_level"],
                       vref_hi=references["vref_hi_level"], vref_lo=references["vref_lo_level"]),
                  header=path)
        rows.append(node_table(corner.directory / table, levels))
    return np.array(rows)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(corner):
    if corner.process != "tt":
        raise SimulationError("misdetection is taken from the tt run alone")
    references = read_params(BENCH_INCLUDE, ["vpre_level", "vref_hi_level", "vref_lo_level"])
    window = read_params(CALIBRATE_DECK, ["t_window"])["t_window"]
    vpre = references["vpre_level"]
    count, width = replica_fingers(corner.netlist.read_text())

    sweep_levels, current_per_um = simulate_dies(corner, count * width, vpre)
    gain = simulate_slope(corner, vpre)
    finger_sigma, mean_over_median = simulate_fingers(corner, vpre)
    offset_hi, offset_lo = simulate_offsets(corner, references)

    levels = np.linspace(vpre, SWEEP[0], LEVEL_POINTS)
    capacitance = simulate_node(corner, references, levels)
    log_current = np.array([np.interp(levels, sweep_levels, np.log(row * width))
                            for row in current_per_um])

    monitor = Monitor(
        die_grid=DIE_GRID, levels=levels, log_current=log_current,
        node_grid=NODE_GRID, capacitance=capacitance,
        finger_sigma=finger_sigma,
        offset_hi=(float(np.mean(offset_hi)), float(np.std(offset_hi, ddof=1))),
        offset_lo=(float(np.mean(offset_lo)), float(np.std(offset_lo, ddof=1))),
        vref_hi=references["vref_hi_level"], vref_lo=references["vref_lo_level"],
        window=window, fingers=count)

    curve = [(fingers, misdetection(monitor, fingers)) for fingers in FINGERS]
    limit = misdetection(monitor, None)
    with open(corner.directory / "misdetect.csv", "w") as table:
        table.write("fingers,misdetect_pct\n")
        for fingers, probability in curve:
            table.write(f"{fingers},{100 * probability:.4f}\n")
        table.write(f"inf,{100 * limit:.4f}\n")

    at_vpre = np.array([np.interp(vpre, sweep_levels, row) for row in current_per_um])
    corners = np.array([-3.0, 0.0, 3.0])
    nominal = final_level(levels, interpolate_dies(corners, NODE_GRID, capacitance),
                          np.exp(interpolate_dies(corners, DIE_GRID, log_current)) * count, window)
    die_slope = np.polyfit(DIE_GRID, np.log(at_vpre), 1)[0]
    return {
        "misdetect_pct": 100 * dict(curve)[count],
        "misdetect_many_fingers_pct": 100 * limit,
        "replica_ss_na_per_um": 1e9 * at_vpre[0],
        "replica_tt_na_per_um": 1e9 * float(np.interp(0.0, DIE_GRID, at_vpre)),
        "replica_ff_na_per_um": 1e9 * at_vpre[-1],
        "replica_slope_mv_per_decade": 1e3 * np.log(10) / gain,
        "die_sigma_mv": 1e3 * die_slope / gain,
        "finger_sigma_ln": finger_sigma,
        "finger_sigma_mv": 1e3 * finger_sigma / gain,
        "finger_mean_over_median": mean_over_median,
        "offset_hi_mean_mv": 1e3 * monitor.offset_hi[0],
        "offset_hi_sigma_mv": 1e3 * monitor.offset_hi[1],
        "offset_lo_mean_mv": 1e3 * monitor.offset_lo[0],
        "offset_lo_sigma_mv": 1e3 * monitor.offset_lo[1],
        "node_capacitance_ss_ff": 1e15 * float(np.mean(capacitance[0])),
        "node_capacitance_tt_ff": 1e15 * float(np.mean(capacitance[1])),
        "node_capacitance_ff_ff": 1e15 * float(np.mean(capacitance[2])),
        "discharge_ss_mv": 1e3 * (vpre - nominal[0]),
        "discharge_tt_mv": 1e3 * (vpre - nominal[1]),
        "discharge_ff_mv": 1e3 * (vpre - nominal[2]),
    }


def main():
    start = time.monotonic()
    try:
        corner = spice.corner_from_environment()
        values = figures(corner)
    except (SimulationError, OSError) as error:
        print(f"misdetect: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"misdetect: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
