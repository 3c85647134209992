# ----------------------------------------------------------------------------
# timer.py
# Replica-bitline timer and the differential at its sense enable
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from snapsense import macro_readout, macro_stimulus, stimulus
from snapsense.model import bitline, spice
from snapsense.waveform import WaveformError, crossings, first_crossing, load

STIMULUS = spice.ROOT / "build" / "stimulus" / "timer_stimulus.inc"
PLAN = macro_stimulus.TIMER_PLAN
COLUMNS = macro_readout.TIMER_SIGNALS + ["rbl", "rwl"]

REPLICA_COLUMN = "replica_column"
REPLICA_CELL = "replica_cell"

TRIP_LIMIT = 5e-9
TRIP_STEP = 1e-12
SENSE_FLOOR = 0.01

# Fine steps from each read's clock edge to past its sense enable. ngspice
# takes each mark as a breakpoint, starts the step after it small and doubles
# it up to the next, so marks 3.6 ps apart keep every step within 2 ps (at
# most 1.92 ps at tt). The tt deck then took 2,654 time points where marks
# 2 ps apart took 4,135, with the same trip and sense enable to 0.01 ps.
READ_WINDOW = 1.5e-9
READ_STEP = 2e-12
MARK_GAP = 3.6e-12


# ----------------------------------------------------------------------------
# Replica cells in the netlist
# ----------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list          # (instance, nodes, subcircuit or model)


def statements(text):
    """Netlist lines in lower case, comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise spice.SimulationError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    found = {}
    current = None
    for line in statements(text):
        fields = line.split()
        if fields[0] == ".subckt":
            current = Subcircuit(fields[1], [field for field in fields[2:] if "=" not in field], [])
            found.setdefault(current.name, []).append(current)
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            current.instances.append((fields[0], nodes[:-1], nodes[-1]))
    return found


def only_definition(found, name):
    definitions = [definition for index, definition in enumerate(found.get(name, []))
                   if definition not in found[name][:index]]
    if len(definitions) != 1:
        raise spice.SimulationError(f"the netlist holds {len(definitions)} definitions of {name}")
    return definitions[0]


def replica_cells(text):
    """Cells of replica_column with their gate on rwl, and with it on vss."""
    found = subcircuits(text)
    column = only_definition(found, REPLICA_COLUMN)
    cell = only_definition(found, REPLICA_CELL)
    for port in ("rbl", "rwl", "vss"):
        if port not in column.ports:
            raise spice.SimulationError(f"{REPLICA_COLUMN} has no port {port}")
    for port in ("rbl", "rwl"):
        if port not in cell.ports:
            raise spice.SimulationError(f"{REPLICA_CELL} has no port {port}")
    gate, line = cell.ports.index("rwl"), cell.ports.index("rbl")

    on_rwl = on_vss = 0
    for name, nodes, model in column.instances:
        if model != REPLICA_CELL:
            continue
        if len(nodes) != len(cell.ports):
            raise spice.SimulationError(f"{name}: {len(nodes)} nodes on {len(cell.ports)} ports")
        if nodes[line] != "rbl":
            raise spice.SimulationError(f"{name}: a replica cell on {nodes[line]}, not on rbl")
        if nodes[gate] == "rwl":
            on_rwl += 1
        elif nodes[gate] == "vss":
            on_vss += 1
        else:
            raise spice.SimulationError(f"{name}: a replica cell with its gate on {nodes[gate]}")
    if not on_rwl:
        raise spice.SimulationError(f"no cell of {REPLICA_COLUMN} has its gate on rwl")
    return on_rwl, on_vss


def netlist_text(deck, netlist):
    """A deck with every project file that it includes, each once, and the
    corner's cells."""
    parts, seen = [], set()

    def add(text):
        parts.append(text)
        for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
            name = match.group(1).strip("'\"")
            if not name.startswith("$ROOT/"):
                continue
            path = spice.ROOT / name[len("$ROOT/"):]
            if path in seen:
                continue
            seen.add(path)
            try:
                add(path.read_text())
            except OSError as error:
                raise spice.SimulationError(f"{name}: cannot read ({error.strerror})") from error

    add(deck)
    parts.append(Path(netlist).read_text())
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Stored data of the reads
# ----------------------------------------------------------------------------

def stored_column(text, column, rows=macro_stimulus.ROWS):
    """Row and bit of every cell of a column in the stimulus's initial state."""
    stored = {}
    for match in re.finditer(rf"v\(xdut\.xcol{column}\.xr(\d+)\.q\)=(\S+)", text):
        row = int(match.group(1))
        if row in stored:
            raise spice.SimulationError(f"the stimulus sets row {row} of column {column} twice")
        stored[row] = int(match.group(2) != "0")
    if sorted(stored) != list(range(rows)):
        raise spice.SimulationError(f"the stimulus holds {len(stored)} cells of column {column}, "
                                    f"expected {rows}")
    return stored


def leakage(stored, row, bit):
    """Unselected cells of the read column on the read side, and on the other."""
    if stored[row] != bit:
        raise spice.SimulationError(f"row {row} does not hold the {bit} that its read expects")
    others = [value for index, value in stored.items() if index != row]
    return sum(value == bit for value in others), sum(value != bit for value in others)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_trip(path, vdd):
    """The rbl level at which the detector's output crosses half supply."""
    name = Path(path).name
    header, data = spice.read_swept(path, ["detector"], {"v-sweep": (0.0, vdd)})
    level = data[:, header.index("v-sweep")]
    detector = data[:, header.index("detector")]
    if np.any(np.diff(level) <= 0):
        raise spice.SimulationError(f"{name}: the sweep does not rise")
    falls = crossings(level, detector, vdd / 2, rising=False)
    rises = crossings(level, detector, vdd / 2, rising=True)
    if len(falls) != 1 or len(rises):
        raise spice.SimulationError(f"{name}: the detector falls through half supply {len(falls)} "
                                    f"times and rises {len(rises)} times, expected one fall")
    return float(falls[0])


@dataclass
class ReplicaLoad:
    """rbl's whole load on a slow ramp, and the part of it that lies behind
    the mux on the replica's sense node."""
    whole: bitline.Capacitance
    sense: bitline.Capacitance


def read_charge(path, vdd):
    """rbl's load from its ramp, with the sense node's share from the mux
    current. The kit model reports the mux's drain current on its own
    choice of source and drain, so its sign does not say which way it
    flows. The current into the sense node is taken from its size and from
    the side that stands higher."""
    time, level, current = spice.read_ramp(path, vdd, ["into", "mux", "sense"])
    span = (0.0, vdd)
    whole = bitline.capacitance_from_ramps(time, level, current["into"], span=span)
    into_sense = np.abs(current["mux"]) * np.sign(level - current["sense"])
    sense = bitline.capacitance_from_ramps(time, level, into_sense, span=span)

    # Below the mux's threshold the sense node stops following rbl and its
    # share falls to the noise of the difference. The share is held at a
    # hundredth of its value at vdd there to keep it positive, since the
    # sense node never falls that far before the detector trips.
    at_top = sense(vdd)
    if not 0 < at_top < whole(vdd):
        raise spice.SimulationError(f"{Path(path).name}: the sense node holds "
                                    f"{1e15 * at_top:.3g} fF of rbl's {1e15 * whole(vdd):.3g} fF")
    sense.value = np.maximum(sense.value, SENSE_FLOOR * at_top)
    return ReplicaLoad(whole, sense)


def read_release(path, vdd):
    """rbl above vdd once the precharge has let go of it."""
    name = Path(path).name
    try:
        wave = load(path, ["rbl", "supply", "pre_b"])
    except WaveformError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    if not wave["pre_b"][0] < vdd / 2 < wave["pre_b"][-1]:
        raise spice.SimulationError(f"{name}: the precharge does not let go of rbl")
    return float(wave["rbl"][-1] - wave["supply"][-1])


@dataclass
class Rise:
    """A wordline's measured rise from the read's wordline 50% point, held at
    its top."""
    time: np.ndarray
    level: np.ndarray

    def __call__(self, t):
        return float(np.interp(t, self.time, self.level))


@dataclass
class TimerRead:
    """One read of the timer slice, timed from its wordline's 50% point."""
    row: int
    column: int
    bit: int
    start: float
    sense: float
    trip: float
    differential: float
    wordline: Rise
    replica_wordline: Rise

    @property
    def buffer(self):
        """rbl at the trip level to se 50% at the sense amplifier."""
        return self.sense - self.trip


def rise(time, level, vdd, name):
    """The rise up to the highest point between clk and se."""
    top = int(np.argmax(level))
    if not level[0] < vdd / 2 < level[top]:
        raise spice.SimulationError(f"{name} does not rise through half supply between clk and se")
    return Rise(time[:top + 1].copy(), level[:top + 1].copy())


def read_timer(path, vdd, trip_level, plan=PLAN, max_step=None):
    """Every read of the timer slice's run, as macro_readout's timer mode
    takes it, with rbl's fall through trip_level and both wordline rises.
    With max_step given, no step from clk to se may be longer."""
    name = Path(path).name
    try:
        wave = load(path, COLUMNS, stimulus.stop_time(plan))
        words = macro_readout.word_reads(wave, plan, vdd, bits=macro_readout.TIMER_BITS)
    except WaveformError as error:
        raise spice.SimulationError(f"{name}: {error}") from error

    reads = []
    for cycle, word in zip([cycle for cycle in plan if not cycle.write], words):
        bit = word.bits[0]
        where = f"in the read at {word.t_clk:.4g} s"
        t_trip = first_crossing(wave.time, wave["rbl"], trip_level, rising=False, after=word.t_clk,
                                before=bit.t_se)
        if t_trip is None:
            raise spice.SimulationError(f"{name}: rbl does not fall through {trip_level:.3g} V "
                                        f"between clk and se {where}")
        window = (wave.time >= word.t_clk) & (wave.time <= bit.t_se)
        time = wave.time[window] - word.t_wl
        if max_step is not None and np.max(np.diff(time)) > max_step * (1 + 1e-6):
            raise spice.SimulationError(f"{name}: steps of {1e12 * np.max(np.diff(time)):.3g} ps "
                                        f"between clk and se {where}")
        rises = {signal: rise(time, wave[signal][window], vdd, f"{name}: {signal} {where}")
                 for signal in ("wl", "rwl")}
        reads.append(TimerRead(row=cycle.row, column=bit.column, bit=bit.expected,
                               start=word.t_clk - word.t_wl, sense=bit.t_se - word.t_wl,
                               trip=t_trip - word.t_wl, differential=bit.differential,
                               wordline=rises["wl"], replica_wordline=rises["rwl"]))
    return reads


def worst_read(reads):
    return min(reads, key=lambda read: read.differential)


# ----------------------------------------------------------------------------
# C_RBL(V) dV/dt = -k I_cell(V_rwl(t), V) - (n - k) I_cell(0, V) + I_mux(V_s, V)
# C_S(V_s) dV_s/dt = -I_mux(V_s, V)
# ----------------------------------------------------------------------------

@dataclass
class ReplicaDischarge:
    time: np.ndarray
    level: np.ndarray
    trip: float
    sense: np.ndarray = None


def replica_discharge(cell, capacitance, wordline, v_start, t_start, trip_level, read_cells,
                      idle_cells, limit=TRIP_LIMIT, max_step=TRIP_STEP, sense=None):
    """rbl from v_start until it falls to trip_level, with read_cells cells
    on the replica wordline and idle_cells with their gate low. With sense
    given, rbl keeps its load less the sense node's and drives the sense
    node, from v_start as well, through the mux."""
    if not trip_level < v_start:
        raise bitline.TableError(f"the trip level {trip_level:.3g} V is not below {v_start:.3g} V")
    if sense is None:
        own = capacitance
    else:
        own = capacitance.less(sense.capacitance)
        if np.any(own.value <= 0):
            raise bitline.TableError("the sense node holds the whole replica bitline load")

    def cells(t, level):
        return read_cells * cell(wordline(t), level) + idle_cells * cell(0.0, level)

    def rate(t, levels):
        return [-cells(t, levels[0]) / own(levels[0])]

    def rate_with_sense(t, levels):
        level, sense_level = levels
        mux = sense.mux(sense_level, level)
        return [(mux - cells(t, level)) / own(level), -mux / sense.capacitance(sense_level)]

    def tripped(t, levels):
        return levels[0] - trip_level

    tripped.terminal = True
    tripped.direction = -1
    start = [v_start] if sense is None else [v_start, v_start]
    solution = solve_ivp(rate if sense is None else rate_with_sense, (t_start, t_start + limit),
                         start, events=tripped, rtol=1e-8, atol=1e-9, max_step=max_step)
    if not solution.success:
        raise bitline.TableError(f"integration failed: {solution.message}")
    if not len(solution.t_events[0]):
        raise bitline.TableError(f"rbl does not reach {trip_level:.3g} V within {1e9 * limit:.3g} ns")
    return ReplicaDischarge(solution.t, solution.y[0], float(solution.t_events[0][0]),
                            None if sense is None else solution.y[1])


@dataclass
class TimerModel:
    replica: ReplicaDischarge
    sense: float
    bitlines: bitline.Discharge

    @property
    def differential(self):
        return self.bitlines.differential_at(self.sense)


def model_read(read, cell, capacitance, replica_capacitance, trip_level, on_rwl, idle, vdd,
               assisting=0, leaking=0, coupling=0.0, sense=None, replica_sense=None, release=0.0):
    """The model's sense enable, t_trip + t_buffer with t_buffer the
    transistors', and the read bitline's differential there. rbl starts
    release above vdd, where the precharge leaves it."""
    replica = replica_discharge(cell, replica_capacitance, read.replica_wordline, vdd + release,
                                read.start, trip_level, on_rwl, idle, sense=replica_sense)
    t_se = replica.trip + read.buffer
    if not t_se > read.start:
        raise bitline.TableError("the model's sense enable comes before the clock")
    bitlines = bitline.discharge(cell, capacitance, read.wordline, vdd, read.start, t_se,
                                 leaking_cells=leaking, assisting_cells=assisting,
                                 coupling=coupling, sense=sense)
    return TimerModel(replica, t_se, bitlines)


# ----------------------------------------------------------------------------
# Simulations and figures
# ----------------------------------------------------------------------------

def read_marks(plan=PLAN, window=READ_WINDOW, step=MARK_GAP):
    """A source on a node of its own with a corner every step through each
    read's window. ngspice takes each corner as a breakpoint, so its steps
    there stay short (read_timer checks them) and elsewhere are its own."""
    times = []
    for index, cycle in enumerate(plan):
        if not cycle.write:
            start = stimulus.first_cycle_time(plan) + index * stimulus.T_CYCLE
            times += list(start + step * np.arange(int(np.ceil(window / step - 1e-9)) + 1))
    if not times:
        raise spice.SimulationError("the plan holds no read")
    points = [f"{when:.6e} 0" for when in times]
    lines = ["vmarks   marks 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines += ["+ )", "rmarks   marks 0 1meg"]
    return "\n".join(lines)


def deck_body(name, corner, **fields):
    if not STIMULUS.exists():
        raise spice.SimulationError(f"{STIMULUS}: missing, make stimulus writes it")
    return spice.body(name, library=spice.cell_library(corner.header.read_text()),
                      stimulus=STIMULUS, **fields)


def figures(corner, cell, capacitance, coupling, sense):
    """Timer figures at the corner's bias, and what the plots need. The
    replica's mux is drawn as the read mux, so it shares that mux's table."""
    body = deck_body("timer_read", corner, marks=read_marks())
    on_rwl, idle = replica_cells(netlist_text(body, corner.netlist))

    spice.run(corner, "replica_charge", "model: replica bitline charge and detector trip",
              deck_body("replica_charge", corner))
    load = read_charge(corner.directory / "replica_charge.dat", corner.vdd)
    replica_sense = bitline.SenseNode(sense.mux, load.sense)
    trip_level = read_trip(corner.directory / "replica_trip.dat", corner.vdd)
    spice.run(corner, "replica_release", "model: replica bitline at the precharge's release",
              deck_body("replica_release", corner))
    release = read_release(corner.directory / "replica_release.dat", corner.vdd)

    spice.run(corner, "timer_read", "model: nominal reads of the timer slice", body)
    reads = read_timer(corner.directory / "timer_read.dat", corner.vdd, trip_level,
                       max_step=READ_STEP)
    read = worst_read(reads)
    assisting, leaking = leakage(stored_column(STIMULUS.read_text(), read.column), read.row, read.bit)

    model = model_read(read, cell, capacitance, load.whole, trip_level, on_rwl, idle, corner.vdd,
                       assisting, leaking, coupling, sense, replica_sense, release)
    values = {
        "timer_replica_cells": on_rwl,
        "timer_idle_cells": idle,
        "timer_trip_mv": 1000 * trip_level,
        "timer_c_rbl_ff": 1e15 * float(np.mean(load.whole.value)),
        "timer_c_sense_ff": 1e15 * load.sense(corner.vdd),
        "timer_release_mv": 1000 * release,
        "timer_rbl_trip_model_ps": 1e12 * model.replica.trip,
        "timer_rbl_trip_transistors_ps": 1e12 * read.trip,
        "timer_rbl_trip_error_pct": abs(bitline.error_pct(model.replica.trip, read.trip)),
        "timer_buffer_ps": 1e12 * read.buffer,
        "timer_t_se_model_ps": 1e12 * model.sense,
        "timer_t_se_transistors_ps": 1e12 * read.sense,
        "timer_t_se_error_pct": abs(bitline.error_pct(model.sense, read.sense)),
        "timer_dv_model_mv": 1000 * model.differential,
        "timer_dv_transistors_mv": 1000 * read.differential,
        "timer_dv_error_pct": abs(bitline.error_pct(model.differential, read.differential)),
    }
    record = {
        "read": {"row": read.row, "column": read.column, "bit": read.bit},
        "replica": {"time": model.replica.time.tolist(), "level": model.replica.level.tolist()},
        "differential": {"time": model.bitlines.time.tolist(),
                         "model": model.bitlines.differential.tolist()},
    }
    return values, record
