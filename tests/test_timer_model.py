# ----------------------------------------------------------------------------
# test_timer_model.py
# Replica timer equation and tables on known answers
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import macro_synthetic
import synthetic
from snapsense import macro_readout, macro_stimulus, stimulus
from snapsense.model import bitline, spice, timer

VDD = macro_synthetic.VDD
LEVELS = np.linspace(0, VDD, 91)
WORDLINE = np.linspace(0, VDD, 37)
CASES = Path(__file__).parent / "cases"
TRIP = 0.8


def table(function):
    wl, bl = np.meshgrid(WORDLINE, LEVELS, indexing="ij")
    return bitline.CellCurrent(WORDLINE, LEVELS, function(wl, bl))


def constant(value):
    return bitline.Capacitance(LEVELS, np.full_like(LEVELS, value))


def open_wordline(t):
    return VDD


def step_at(t_on):
    """A measured rise that jumps to VDD at t_on and holds there."""
    return timer.Rise(np.array([-1e-9, t_on, t_on + 1e-15]), np.array([0.0, 0.0, VDD]))


# ----------------------------------------------------------------------------
# Replica bitline equation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cells", [1, 4, 8])
def test_constant_current_trips_at_c_dv_over_k_i(cells):
    current, capacitance = 50e-6, 38e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    result = timer.replica_discharge(cell, constant(capacitance), open_wordline, VDD, 0.0, TRIP,
                                     cells, 16 - cells)
    assert result.trip == pytest.approx(capacitance * (VDD - TRIP) / (cells * current), rel=1e-6)
    assert result.level[-1] == pytest.approx(TRIP, abs=1e-6)


def test_idle_cells_leak_onto_the_replica_bitline():
    on, leak, capacitance, cells = 50e-6, 2e-6, 38e-15, 4
    cell = table(lambda wl, bl: on * (wl > 0.9) + leak)
    result = timer.replica_discharge(cell, constant(capacitance), open_wordline, VDD, 0.0, TRIP,
                                     cells, 16 - cells)
    expected = capacitance * (VDD - TRIP) / (cells * on + 16 * leak)
    assert result.trip == pytest.approx(expected, rel=1e-6)


def test_replica_follows_its_measured_wordline():
    current, capacitance = 50e-6, 38e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    result = timer.replica_discharge(cell, constant(capacitance), step_at(40e-12), VDD, -0.5e-9,
                                     TRIP, 4, 12)
    assert result.trip == pytest.approx(40e-12 + capacitance * (VDD - TRIP) / (4 * current), abs=0.2e-12)


def test_replica_that_never_trips_fails():
    cell = table(lambda wl, bl: 1e-9 + 0 * wl)
    with pytest.raises(bitline.TableError, match="does not reach"):
        timer.replica_discharge(cell, constant(38e-15), open_wordline, VDD, 0.0, TRIP, 4, 12,
                                limit=1e-9)


def test_trip_level_above_the_start_fails():
    cell = table(lambda wl, bl: 50e-6 + 0 * wl)
    with pytest.raises(bitline.TableError):
        timer.replica_discharge(cell, constant(38e-15), open_wordline, VDD, 0.0, VDD + 0.1, 4, 12)


def mux_table(conductance):
    bl, sense = np.meshgrid(LEVELS, LEVELS, indexing="ij")
    return bitline.MuxCurrent(LEVELS, LEVELS, conductance * (sense - bl))


def test_replica_sense_node_behind_an_open_mux_drops_out_of_the_load():
    current, whole, node = 50e-6, 38e-15, 10e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    sense = bitline.SenseNode(mux_table(0.0), constant(node))
    result = timer.replica_discharge(cell, constant(whole), open_wordline, VDD, 0.0, TRIP, 4, 12,
                                     sense=sense)
    assert result.trip == pytest.approx((whole - node) * (VDD - TRIP) / (4 * current), rel=1e-6)
    assert np.all(result.sense == VDD)


def test_replica_sense_node_behind_a_closed_mux_keeps_the_whole_load():
    current, whole, node = 50e-6, 38e-15, 10e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    sense = bitline.SenseNode(mux_table(1.0), constant(node))
    result = timer.replica_discharge(cell, constant(whole), open_wordline, VDD, 0.0, TRIP, 4, 12,
                                     sense=sense)
    assert result.trip == pytest.approx(whole * (VDD - TRIP) / (4 * current), rel=1e-3)


def test_replica_sense_node_that_holds_the_whole_load_fails():
    cell = table(lambda wl, bl: 50e-6 + 0 * wl)
    sense = bitline.SenseNode(mux_table(1e-4), constant(38e-15))
    with pytest.raises(bitline.TableError, match="whole replica bitline load"):
        timer.replica_discharge(cell, constant(38e-15), open_wordline, VDD, 0.0, TRIP, 4, 12,
                                sense=sense)


def test_rise_holds_its_ends():
    rise = timer.Rise(np.array([-0.1e-9, 0.0, 0.1e-9]), np.array([0.0, VDD / 2, VDD]))
    assert rise(-1e-9) == 0.0
    assert rise(0.05e-9) == pytest.approx(0.75 * VDD)
    assert rise(1e-9) == VDD


# ----------------------------------------------------------------------------
# Sense enable and differential of the model
# ----------------------------------------------------------------------------

def synthetic_read(buffer):
    rise = step_at(0.0)
    return timer.TimerRead(row=0, column=0, bit=0, start=-0.5e-9, sense=0.3e-9, trip=0.3e-9 - buffer,
                           differential=0.5, wordline=rise, replica_wordline=rise)


def test_model_sense_enable_is_trip_plus_the_transistors_buffer():
    current, c_bl, c_rbl, buffer = 40e-6, 30e-15, 38e-15, 0.25e-9
    cell = table(lambda wl, bl: current * (wl > 0.9))
    model = timer.model_read(synthetic_read(buffer), cell, constant(c_bl), constant(c_rbl), TRIP,
                             4, 12, VDD)
    trip = c_rbl * (VDD - TRIP) / (4 * current)
    assert model.replica.trip == pytest.approx(trip, abs=0.2e-12)
    assert model.sense == pytest.approx(trip + buffer, abs=0.2e-12)
    assert model.differential == pytest.approx(current * (trip + buffer) / c_bl, rel=2e-3)


def test_model_replica_starts_at_the_release():
    current, c_rbl, release = 40e-6, 38e-15, 0.06
    cell = table(lambda wl, bl: current * (wl > 0.9))
    read = synthetic_read(0.25e-9)
    arguments = (cell, constant(30e-15), constant(c_rbl), TRIP, 4, 12, VDD)
    released = timer.model_read(read, *arguments, release=release)
    held = timer.model_read(read, *arguments)
    assert released.replica.level[0] == pytest.approx(VDD + release)
    assert released.replica.trip - held.replica.trip == pytest.approx(
        c_rbl * release / (4 * current), rel=1e-3)


def test_model_leakage_on_the_read_side_widens_the_differential():
    on, leak = 40e-6, 1e-6
    cell = table(lambda wl, bl: on * (wl > 0.9) + leak)
    read = synthetic_read(0.25e-9)
    arguments = (cell, constant(30e-15), constant(38e-15), TRIP, 4, 12, VDD)
    assisted = timer.model_read(read, *arguments, assisting=7, leaking=8)
    opposed = timer.model_read(read, *arguments, assisting=0, leaking=15)

    # Both bitlines leak from the clock on, and the read cell leaks as well.
    # Seven cells move from blb's side to bl's, and the eighth stops opposing.
    span = assisted.sense - read.start
    assert assisted.sense == pytest.approx(opposed.sense)
    assert assisted.differential - opposed.differential == pytest.approx(14 * leak * span / 30e-15,
                                                                         rel=1e-3)


# ----------------------------------------------------------------------------
# Replica cells counted from the netlist
# ----------------------------------------------------------------------------

def test_replica_cells_counted_from_a_netlist():
    assert timer.replica_cells((CASES / "replica_column_three_on_rwl.spice").read_text()) == (3, 13)


def test_netlist_with_no_replica_cell_on_rwl_fails():
    with pytest.raises(spice.SimulationError, match="gate on rwl"):
        timer.replica_cells((CASES / "replica_column_none_on_rwl.spice").read_text())


def test_replica_cell_with_its_gate_elsewhere_fails():
    text = (CASES / "replica_column_three_on_rwl.spice").read_text()
    text = text.replace("xr3   rbl  vss", "xr3   rbl  clk")
    with pytest.raises(spice.SimulationError, match="gate on clk"):
        timer.replica_cells(text)


def test_netlist_without_the_cell_fails():
    text = (CASES / "replica_column_three_on_rwl.spice").read_text()
    text = text.replace(".subckt replica_cell", ".subckt other_cell")
    with pytest.raises(spice.SimulationError, match="0 definitions of replica_cell"):
        timer.replica_cells(text)


def test_project_replica_column_is_whole():
    deck = ".include $ROOT/cells/replica_column.spice\n"
    on_rwl, idle = timer.replica_cells(timer.netlist_text(deck, spice.ROOT / "cells" / "replica_cell.spice"))
    assert on_rwl >= 1
    assert on_rwl + idle == macro_stimulus.ROWS


def test_missing_include_fails():
    with pytest.raises(spice.SimulationError, match="cannot read"):
        timer.netlist_text(".include $ROOT/cells/no_such_cell.spice\n",
                           spice.ROOT / "cells" / "replica_cell.spice")


# ----------------------------------------------------------------------------
# Stored data of the timer reads
# ----------------------------------------------------------------------------

def timer_initial_text():
    return "\n".join(stimulus.format_initial(macro_stimulus.timer_initial()))


def test_checkerboard_leaks_on_both_sides():
    stored = timer.stored_column(timer_initial_text(), 0)
    assert timer.leakage(stored, 0, 0) == (7, 8)
    assert timer.leakage(stored, 15, 1) == (7, 8)
    assert timer.leakage(timer.stored_column(timer_initial_text(), 1), 0, 1) == (7, 8)


def test_read_of_the_wrong_bit_fails():
    with pytest.raises(spice.SimulationError, match="expects"):
        timer.leakage(timer.stored_column(timer_initial_text(), 0), 0, 1)


def test_stimulus_missing_a_row_fails():
    text = "\n".join(line for line in timer_initial_text().splitlines() if "xcol0.xr9." not in line)
    with pytest.raises(spice.SimulationError, match="15 cells of column 0"):
        timer.stored_column(text, 0)


# ----------------------------------------------------------------------------
# Detector trip level and replica charge tables
# ----------------------------------------------------------------------------

def trip_columns(trip=0.7123, points=361):
    level = np.linspace(0, VDD, points)
    return {"v-sweep": level, "detector": VDD / 2 * (1 - np.tanh((level - trip) / 0.05))}


def test_trip_level(tmp_path):
    path = tmp_path / "replica_trip.dat"
    synthetic.write_columns(path, trip_columns())
    assert timer.read_trip(path, VDD) == pytest.approx(0.7123, abs=1e-4)


def test_trip_sweep_cut_short_fails(tmp_path):
    path = tmp_path / "replica_trip.dat"
    synthetic.write_columns(path, trip_columns(), rows=300)
    with pytest.raises(spice.SimulationError, match="v-sweep covers"):
        timer.read_trip(path, VDD)


def test_detector_that_never_trips_fails(tmp_path):
    path = tmp_path / "replica_trip.dat"
    columns = trip_columns()
    columns["detector"] = np.full_like(columns["detector"], VDD)
    synthetic.write_columns(path, columns)
    with pytest.raises(spice.SimulationError, match="expected one fall"):
        timer.read_trip(path, VDD)


def replica_ramp(sign=1.0, threshold=0.7):
    """Columns of replica_charge.dat: 38 fF on rbl, 10 fF of it behind a mux
    that carries the sense node along above threshold and lets go below.
    The mux current is given by its size, signed by sign."""
    columns = synthetic.bitline_ramp(38e-15, 3e-9, 0.0)
    slope = np.gradient(columns["level"], columns["time"])
    following = columns["level"] > threshold
    columns["mux"] = sign * np.abs(10e-15 * slope) * following
    columns["sense"] = np.where(following, columns["level"] - 1e-3 * np.sign(slope), threshold)
    return columns


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_replica_charge_table(tmp_path, sign):
    path = tmp_path / "replica_charge.dat"
    synthetic.write_columns(path, replica_ramp(sign), ["time", "level", "into", "mux", "sense"])
    load = timer.read_charge(path, VDD)
    assert np.mean(load.whole.value) == pytest.approx(38e-15, rel=1e-3)
    assert load.sense(VDD) == pytest.approx(10e-15, rel=1e-3)
    assert load.sense(1.2) == pytest.approx(10e-15, rel=1e-3)
    assert load.sense(0.3) == pytest.approx(0.1e-15, rel=1e-3)


def test_replica_charge_without_a_sense_node_fails(tmp_path):
    path = tmp_path / "replica_charge.dat"
    columns = replica_ramp()
    columns["mux"] = np.zeros_like(columns["mux"])
    synthetic.write_columns(path, columns, ["time", "level", "into", "mux", "sense"])
    with pytest.raises(spice.SimulationError, match="sense node holds"):
        timer.read_charge(path, VDD)


def test_replica_release(tmp_path):
    path = tmp_path / "replica_release.dat"
    time = np.linspace(0, 1.5e-9, 301)
    pre_b = np.interp(time, [0, 0.4e-9, 0.5e-9, 1.5e-9], [0, 0, VDD, VDD])
    synthetic.write_columns(path, {"time": time, "rbl": VDD + 0.03 * pre_b / VDD,
                                   "supply": np.full_like(time, VDD - 0.001), "pre_b": pre_b})
    assert timer.read_release(path, VDD) == pytest.approx(0.031)

    synthetic.write_columns(path, {"time": time, "rbl": np.full_like(time, VDD),
                                   "supply": np.full_like(time, VDD), "pre_b": np.zeros_like(time)})
    with pytest.raises(spice.SimulationError, match="does not let go"):
        timer.read_release(path, VDD)


# ----------------------------------------------------------------------------
# Transistor timer table
# ----------------------------------------------------------------------------

# Four reads test the choice of the worst; the testbench itself reads one.
PLAN = macro_stimulus.IDD_PLAN
READS = len(PLAN)
CLK_TO_WL = 0.45e-9
RWL_LAG = 15e-12
RBL_SLOPE = 10e9
PRECHARGE = 0.3e-9


def timer_wave(worst_read, plan=PLAN):
    """Reads of bit 0 with unequal differentials, sense enables and trips, the
    least differential in worst_read."""
    reads = len(plan)
    differential = macro_synthetic.grid(0.5, reads)
    wl_to_se = macro_synthetic.grid(0.4e-9, reads)
    trips = []
    for read in range(reads):
        differential[read][0] = 0.23 if read == worst_read else 0.8 - 0.1 * read
        wl_to_se[read][0] = 0.41e-9 if read == worst_read else 0.30e-9 + 10e-12 * read
        trips.append(60e-12 + 5e-12 * read)
    time, columns = macro_synthetic.read_wave(plan=plan, clk_to_wl=[CLK_TO_WL] * reads,
                                              wl_to_se=wl_to_se, differential=differential)

    # the timer plan reads in every cycle
    rbl, rwl = macro_synthetic.Trace(VDD), macro_synthetic.Trace(0.0)
    for read in range(reads):
        t_wl = macro_synthetic.clock_rise(read) + CLK_TO_WL
        t_trip = t_wl + trips[read]
        rbl.hold(t_trip - (VDD - TRIP) / RBL_SLOPE, VDD)
        rbl.hold(t_trip + TRIP / RBL_SLOPE, 0.0)
        rbl.move(macro_synthetic.clock_fall(read) + PRECHARGE, VDD)
        rwl.move(t_wl + RWL_LAG, VDD)
        rwl.move(t_wl + wl_to_se[read][0] + macro_synthetic.RAMP, 0.0)

    # Both traces' breakpoints join the grid, on which every column is linear,
    # in whole femtoseconds so that no two rows print alike.
    grid = np.concatenate([time] + [np.array([when for when, _ in trace.points]) for trace in (rbl, rwl)])
    grid = np.unique(np.round(grid[grid <= time[-1]] / 1e-15)) * 1e-15
    columns = {name: np.interp(grid, time, values) for name, values in columns.items()}
    columns["rbl"], columns["rwl"] = rbl.sample(grid), rwl.sample(grid)
    expected = [dict(differential=differential[read][0], sense=wl_to_se[read][0], trip=trips[read])
                for read in range(reads)]
    return grid, columns, expected


def write_timer(path, worst_read=1, names=timer.COLUMNS, rows=None, swap=None, plan=PLAN):
    time, columns, expected = timer_wave(worst_read, plan)
    if swap:
        first, second = swap
        columns[first], columns[second] = columns[second], columns[first]
    macro_synthetic.write_wrdata(path, time, columns, names, rows=rows)
    return expected


@pytest.mark.parametrize("worst_read", [0, 3])
def test_timer_table(tmp_path, worst_read):
    path = tmp_path / "timer_read.dat"
    expected = write_timer(path, worst_read)
    reads = timer.read_timer(path, VDD, TRIP, PLAN)
    assert len(reads) == READS
    for read, known in zip(reads, expected):
        assert read.differential == pytest.approx(known["differential"], abs=1e-6)
        assert read.sense == pytest.approx(known["sense"], abs=0.1e-12)
        assert read.trip == pytest.approx(known["trip"], abs=0.1e-12)
        assert read.buffer == pytest.approx(known["sense"] - known["trip"], abs=0.1e-12)
        assert read.start == pytest.approx(-CLK_TO_WL, abs=0.1e-12)
        assert read.wordline(0.0) == pytest.approx(VDD / 2, abs=1e-6)
        assert read.replica_wordline(RWL_LAG) == pytest.approx(VDD / 2, abs=1e-6)
        assert read.replica_wordline(1e-9) == pytest.approx(VDD, abs=1e-6)
    plan = [cycle for cycle in PLAN if not cycle.write]
    assert [(read.row, read.column, read.bit) for read in reads] == \
        [(cycle.row, cycle.column, cycle.bits[0]) for cycle in plan]
    worst = timer.worst_read(reads)
    assert worst is reads[worst_read]
    assert worst.differential == pytest.approx(0.23, abs=1e-6)
    assert worst.sense == pytest.approx(0.41e-9, abs=0.1e-12)


def test_timer_table_in_another_column_order(tmp_path):
    path = tmp_path / "timer_read.dat"
    expected = write_timer(path, 2, names=list(reversed(timer.COLUMNS)))
    reads = timer.read_timer(path, VDD, TRIP, PLAN)
    assert timer.worst_read(reads) is reads[2]
    assert reads[2].buffer == pytest.approx(expected[2]["sense"] - expected[2]["trip"], abs=0.1e-12)


@pytest.mark.parametrize("kept", [0.5, 0.9, 0.999])
def test_truncated_timer_table_fails(tmp_path, kept):
    path = tmp_path / "timer_read.dat"
    time, _, _ = timer_wave(1)
    write_timer(path, rows=int(kept * len(time)))
    with pytest.raises(spice.SimulationError, match="ends at"):
        timer.read_timer(path, VDD, TRIP, PLAN)


def test_timer_table_with_rbl_and_se_swapped_fails(tmp_path):
    path = tmp_path / "timer_read.dat"
    write_timer(path, swap=("rbl", "se0"))
    with pytest.raises(spice.SimulationError):
        timer.read_timer(path, VDD, TRIP, PLAN)


def test_timer_table_without_rbl_fails(tmp_path):
    path = tmp_path / "timer_read.dat"
    write_timer(path, names=[name for name in timer.COLUMNS if name != "rbl"])
    with pytest.raises(spice.SimulationError, match="missing columns rbl"):
        timer.read_timer(path, VDD, TRIP, PLAN)


def test_trip_level_that_rbl_never_reaches_fails(tmp_path):
    path = tmp_path / "timer_read.dat"
    write_timer(path)
    with pytest.raises(spice.SimulationError, match="does not fall through"):
        timer.read_timer(path, VDD, -0.1, PLAN)


def test_timer_table_of_the_testbench_plan(tmp_path):
    path = tmp_path / "timer_read.dat"
    expected = write_timer(path, 0, plan=timer.PLAN)
    reads = timer.read_timer(path, VDD, TRIP)
    assert len(reads) == 1
    assert reads[0].differential == pytest.approx(0.23, abs=1e-6)
    assert reads[0].trip == pytest.approx(expected[0]["trip"], abs=0.1e-12)
    assert (reads[0].row, reads[0].column, reads[0].bit) == (0, 1, 1)


def test_timer_table_with_long_steps_fails(tmp_path):
    path = tmp_path / "timer_read.dat"
    write_timer(path)
    assert len(timer.read_timer(path, VDD, TRIP, PLAN, max_step=macro_synthetic.COARSE)) == READS
    with pytest.raises(spice.SimulationError, match="steps of"):
        timer.read_timer(path, VDD, TRIP, PLAN, max_step=timer.READ_STEP)


def test_read_marks_cover_the_read():
    lines = timer.read_marks().splitlines()
    assert lines[0].startswith("vmarks") and lines[-1].startswith("rmarks")
    values = [float(value) for line in lines[1:-2] for value in line[1:].split()]
    times = np.array(values[0::2])
    start = stimulus.T_FIRST_CYCLE
    assert times[0] == pytest.approx(start)
    assert start + timer.READ_WINDOW - 1e-15 <= times[-1] < start + timer.READ_WINDOW + timer.MARK_GAP
    assert np.max(np.diff(times)) == pytest.approx(timer.MARK_GAP, rel=1e-3)
    assert not any(values[1::2])


def test_read_marks_need_a_read():
    with pytest.raises(spice.SimulationError, match="no read"):
        timer.read_marks([cycle for cycle in PLAN if cycle.write])


def test_timer_deck_takes_its_marks():
    text = spice.body("timer_read", library="/kit/cells.spice", stimulus="/build/timer.inc",
                      marks=timer.read_marks())
    assert "\nvmarks   marks 0 pwl(0 0\n" in text


def test_timer_columns_hold_the_readouts():
    assert set(macro_readout.TIMER_SIGNALS) <= set(timer.COLUMNS)
