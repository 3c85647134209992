# ----------------------------------------------------------------------------
# test_model.py
# Bitline and read failure equations on known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import synthetic
from snapsense import stimulus
from snapsense.model import __main__ as bench
from snapsense.model import bitline, failure, sense, spice
from snapsense.model.__main__ import bias_name

VDD = 1.8
LEVELS = np.linspace(0, VDD, 91)
WORDLINE = np.linspace(0, VDD, 37)


def table(function):
    wl, bl = np.meshgrid(WORDLINE, LEVELS, indexing="ij")
    return bitline.CellCurrent(WORDLINE, LEVELS, function(wl, bl))


def open_wordline(t):
    return VDD


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_constant_current_into_constant_capacitance_is_a_ramp():
    current, capacitance = 50e-6, 30e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, capacitance))
    result = bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 0.5e-9, leaking_cells=15)
    expected = current * 0.3e-9 / capacitance
    assert result.differential_at(0.3e-9) == pytest.approx(expected, rel=1e-4)
    assert np.all(result.blb == VDD)


def test_differential_is_positive_when_bl_falls():
    cell = table(lambda wl, bl: 20e-6 * (wl > 0.9))
    constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, 30e-15))
    result = bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 0.2e-9)
    assert result.bl[-1] < VDD
    assert result.differential_at(0.2e-9) > 0


def test_doubled_capacitance_halves_the_differential():
    cell = table(lambda wl, bl: 20e-6 * (wl > 0.9))
    results = []
    for value in (30e-15, 60e-15):
        constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, value))
        results.append(bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 0.5e-9))
    assert results[1].differential_at(0.5e-9) == pytest.approx(results[0].differential_at(0.5e-9) / 2,
                                                               rel=1e-4)


def test_saturating_bitline_decays_and_does_not_overshoot():
    conductance, capacitance = 200e-6, 30e-15
    cell = table(lambda wl, bl: conductance * bl * (wl > 0.9))
    constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, capacitance))
    result = bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 1e-9)
    t = 0.4e-9
    expected = VDD * (1 - math.exp(-conductance * t / capacitance))
    assert result.differential_at(t) == pytest.approx(expected, rel=1e-3)
    assert result.differential.max() <= VDD


def test_leakage_of_unselected_cells_narrows_the_differential():
    leak = 1e-6
    cell = table(lambda wl, bl: np.where(wl > 0.9, 20e-6, leak))
    constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, 30e-15))
    result = bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 0.3e-9, leaking_cells=15)
    drop = 15 * leak * 0.3e-9 / 30e-15
    assert VDD - result.blb[-1] == pytest.approx(drop, rel=1e-3)


def test_wordline_ramp_has_its_half_point_at_zero():
    level = bitline.wordline_ramp(VDD, 100e-12)
    assert level(0.0) == pytest.approx(VDD / 2)
    assert level(-50e-12) == 0.0
    assert level(50e-12) == pytest.approx(VDD)
    assert level(-1e-9) == 0.0 and level(1e-9) == VDD


def test_error_sign_and_scale():
    assert bitline.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bitline.error_pct(90.0, 100.0) == pytest.approx(-10.0)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def nested_sweep():
    bl = np.tile(LEVELS, len(WORDLINE))
    wl = np.repeat(WORDLINE, len(LEVELS))
    return bl, wl, 1e-6 * wl * bl


def test_nested_sweep_becomes_a_grid():
    bl, wl, current = nested_sweep()
    cell = bitline.cell_current_from_sweep(bl, wl, current)
    assert cell(1.0, 0.5) == pytest.approx(0.5e-6, rel=1e-3)
    assert cell(0.5, 1.0) == pytest.approx(0.5e-6, rel=1e-3)
    assert cell(VDD, 0.2) == pytest.approx(1e-6 * VDD * 0.2, rel=1e-3)


def test_truncated_sweep_fails():
    bl, wl, current = nested_sweep()
    with pytest.raises(bitline.TableError):
        bitline.cell_current_from_sweep(bl[:-5], wl[:-5], current[:-5])


def test_one_wordline_level_fails():
    with pytest.raises(bitline.TableError):
        bitline.cell_current_from_sweep(LEVELS, np.zeros_like(LEVELS), LEVELS)


def ramps(capacitance, leak, rise_first=False, slope=1.8 / 20e-9):
    t_ramp = VDD / slope
    time = np.linspace(0, 2 * t_ramp, 4001)
    down = VDD - slope * time
    up = slope * (time - t_ramp)
    level = np.where(time < t_ramp, down, up)
    rate = np.where(time < t_ramp, -slope, slope)
    if rise_first:
        level = np.where(time < t_ramp, slope * time, VDD - slope * (time - t_ramp))
        rate = -rate
    current = capacitance(level) * rate + leak(level)
    return time, level, current


def test_capacitance_from_ramps_removes_leakage():
    capacitance = lambda v: 20e-15 + 5e-15 * v
    time, level, current = ramps(capacitance, lambda v: 2e-6 * v)
    result = bitline.capacitance_from_ramps(time, level, current)
    assert result(0.9) == pytest.approx(capacitance(0.9), rel=1e-2)
    assert result(1.5) == pytest.approx(capacitance(1.5), rel=1e-2)


def test_capacitance_from_ramps_in_either_order():
    capacitance = lambda v: 30e-15 - 4e-15 * v
    first = bitline.capacitance_from_ramps(*ramps(capacitance, lambda v: 1e-6 + 0 * v))
    second = bitline.capacitance_from_ramps(*ramps(capacitance, lambda v: 1e-6 + 0 * v, rise_first=True))
    assert first(1.2) == pytest.approx(second(1.2), rel=1e-3)
    assert first(1.2) == pytest.approx(capacitance(1.2), rel=1e-2)


def test_ramp_without_a_rising_part_fails():
    time, level, current = ramps(lambda v: 20e-15 + 0 * v, lambda v: 0 * v)
    half = len(time) // 2 - 10
    with pytest.raises(bitline.TableError):
        bitline.capacitance_from_ramps(time[:half], level[:half], current[:half])


def test_missing_and_truncated_tables_fail(tmp_path):
    corner = spice.Corner("tt", "tt", VDD, 27, 0.0, tmp_path / "h", tmp_path / "n", tmp_path)
    spans = {"time": (0.0, 2e-9)}
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "absent.dat", ["time"], spans)
    (tmp_path / "short.dat").write_text("time level into\n0 1.8 0\n1e-9 1.7 1e-6\n2e-9 1.6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "short.dat", ["time", "level", "into"], spans)
    (tmp_path / "other.dat").write_text("time level\n0 1.8\n1e-9 1.7\n2e-9 1.6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "other.dat", ["time", "level", "into"], spans)


def test_corner_needs_every_variable():
    with pytest.raises(spice.SimulationError):
        spice.corner_from_environment({"SIGNOFF_CORNER": "tt"})


# ----------------------------------------------------------------------------
# Failure probability
# ----------------------------------------------------------------------------

def test_q_function_at_known_points():
    assert failure.q_function(0.0) == pytest.approx(0.5)
    assert failure.q_function(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert failure.q_function(-1.0) == pytest.approx(0.841345, rel=1e-5)
    assert failure.q_function(6.0) == pytest.approx(9.8659e-10, rel=1e-4)


def test_log10_q_in_the_far_tail():
    assert failure.log10_q(6.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)
    assert failure.log10_q(40.0) == pytest.approx(-349.5, abs=0.5)


def test_offset_and_noise_add_in_quadrature():
    assert failure.failure_probability(0.030, 0.003, 0.004) == pytest.approx(failure.q_function(6.0))
    assert failure.failure_probability(0.030, 0.004, 0.003) == pytest.approx(failure.q_function(6.0))


def test_required_differential_for_one_in_a_billion():
    assert failure.required_differential(0.010, 0.0) == pytest.approx(0.05998, rel=1e-3)


def test_shortest_delay_on_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    differential = 1e9 * time          # 1 V/ns
    delay = failure.shortest_delay(time, differential, 0.010, 0.0)
    assert delay == pytest.approx(59.98e-12, rel=1e-3)
    assert failure.shortest_delay(time, 0.01 * differential, 0.010, 0.0) is None


def test_flat_noise_through_the_window():
    frequency = np.logspace(3, 14, 20001)
    density = np.full_like(frequency, 5e-9)
    window = 50e-12
    expected = 5e-9 * math.sqrt(1 / (2 * window))
    assert failure.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.02)


def test_noise_needs_rising_frequencies():
    with pytest.raises(ValueError):
        failure.integrated_noise([1e6, 1e6], [1e-9, 1e-9], 50e-12)


def test_sample_sigma():
    assert failure.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2.0))
    with pytest.raises(ValueError):
        failure.sample_sigma([1.0])


# ----------------------------------------------------------------------------
# Sense amplifier decks and the bin
# ----------------------------------------------------------------------------

def test_offsets_are_read_per_instance():
    text = "\n".join(f"instance_offset_mv {k} {k * 0.5}" for k in range(3))
    assert list(sense.read_offsets(text, 3)) == [0.0, 0.5, 1.0]
    with pytest.raises(spice.SimulationError):
        sense.read_offsets(text, 4)


def test_input_stage_must_be_whole(tmp_path):
    cell = tmp_path / "sense_amp.spice"
    cell.write_text("xtail tail se vss vss nfet\nxinp dp inp tail vss nfet\n")
    with pytest.raises(spice.SimulationError):
        sense.input_stage(cell)
    cell.write_text(cell.read_text() + "xinn dn inn tail vss nfet\n")
    assert len(sense.input_stage(cell).splitlines()) == 3


def test_offset_deck_has_one_search_per_instance():
    deck = sense.offset_deck(22e-15, 0.06, instances=3, halvings=2)
    assert deck.count("read_core") == 3
    assert deck.count("alterparam vin_") == 3
    assert "MC_MM_SWITCH=1" in deck


@pytest.mark.parametrize("bias, name", [(0.3, "fbb"), (-0.3, "rbb"), (0.0, "zbb"), (0.02, "zbb")])
def test_bin_of_a_bias(bias, name):
    assert bias_name(bias) == name


# ----------------------------------------------------------------------------
# Coupling between the bitlines
# ----------------------------------------------------------------------------

def test_coupling_pulls_the_quiet_bitline_after_the_read_one():
    current, total, coupling = 50e-6, 30e-15, 2e-15
    cell = table(lambda wl, bl: current * (wl > 0.9))
    constant = bitline.Capacitance(LEVELS, np.full_like(LEVELS, total))
    result = bitline.discharge(cell, constant, open_wordline, VDD, 0.0, 0.2e-9,
                               leaking_cells=0, coupling=coupling)
    determinant = total ** 2 - coupling ** 2
    t = 0.2e-9
    assert VDD - result.bl[-1] == pytest.approx(current * total / determinant * t, rel=1e-4)
    assert VDD - result.blb[-1] == pytest.approx(current * coupling / determinant * t, rel=1e-4)


def test_coupling_from_ramps_has_the_right_sign():
    time, level, _ = ramps(lambda v: 20e-15 + 0 * v, lambda v: 0 * v)
    slope = np.gradient(level, time)
    held = -2e-15 * slope + 1e-9
    assert bitline.coupling_from_ramps(time, level, held) == pytest.approx(2e-15, rel=1e-2)


# ----------------------------------------------------------------------------
# Sense nodes behind the mux
# ----------------------------------------------------------------------------

def linear_mux(conductance):
    levels = np.linspace(0, VDD, 91)
    bl, sense_level = np.meshgrid(levels, levels, indexing="ij")
    return bitline.MuxCurrent(levels, levels, conductance * (sense_level - bl))


def constant(value):
    return bitline.Capacitance(LEVELS, np.full_like(LEVELS, value))


def test_sense_node_lags_the_bitline_through_the_mux():
    # C1 dV1/dt = -I + g u and C2 dV2/dt = -g u with u = V2 - V1 give
    # u = (I tau / C1)(1 - exp(-t/tau)), tau = C1 C2 / (g (C1 + C2)).
    current, own, node, conductance = 100e-6, 20e-15, 14e-15, 1 / 3600
    cell = table(lambda wl, bl: current * (wl > 0.9))
    sense_node = bitline.SenseNode(linear_mux(conductance), constant(node))
    result = bitline.discharge(cell, constant(own + node), open_wordline, VDD, 0.0, 0.2e-9,
                               sense=sense_node)
    tau = own * node / (conductance * (own + node))
    t = 0.1e-9
    lag = current * tau / own * (1 - math.exp(-t / tau))
    sense_drop = current / (own + node) * (t - tau * (1 - math.exp(-t / tau)))
    assert result.sense_at(t) == pytest.approx(sense_drop, rel=1e-3)
    assert result.differential_at(t) == pytest.approx(sense_drop + lag, rel=1e-3)
    assert np.all(result.sense_n == VDD) and np.all(result.blb == VDD)


def test_sense_node_reaches_its_level_later_than_the_bitline():
    # The same two nodes, timed to 100 mV against the closed forms.
    current, own, node, conductance = 100e-6, 20e-15, 14e-15, 1 / 3600
    cell = table(lambda wl, bl: current * (wl > 0.9))
    sense_node = bitline.SenseNode(linear_mux(conductance), constant(node))
    result = bitline.discharge(cell, constant(own + node), open_wordline, VDD, 0.0, 0.3e-9,
                               points=3001, sense=sense_node)
    tau = own * node / (conductance * (own + node))

    def sense_drop(t):
        return current / (own + node) * (t - tau * (1 - math.exp(-t / tau)))

    def bitline_drop(t):
        return sense_drop(t) + current * tau / own * (1 - math.exp(-t / tau))

    on_bitline = bitline.first_reach(result.time, result.differential, 0.1)
    on_sense = bitline.first_reach(result.time, result.sense_differential, 0.1)
    assert bitline_drop(on_bitline) == pytest.approx(0.1, rel=1e-3)
    assert sense_drop(on_sense) == pytest.approx(0.1, rel=1e-3)
    assert on_sense > on_bitline + 20e-12


def test_strong_mux_leaves_the_whole_load_on_the_read():
    cell = table(lambda wl, bl: 50e-6 * (wl > 0.9))
    sense_node = bitline.SenseNode(linear_mux(1e-2), constant(10e-15))
    result = bitline.discharge(cell, constant(30e-15), open_wordline, VDD, 0.0, 0.2e-9,
                               sense=sense_node)
    assert result.sense_at(0.2e-9) == pytest.approx(50e-6 * 0.2e-9 / 30e-15, rel=5e-3)


def test_cells_in_parallel_share_one_table():
    cell = table(lambda wl, bl: 20e-6 * (wl > 0.9))
    one = bitline.discharge(cell, constant(30e-15), open_wordline, VDD, 0.0, 0.1e-9)
    four = bitline.discharge(cell, constant(30e-15), open_wordline, VDD, 0.0, 0.1e-9, read_cells=4)
    assert four.differential_at(0.1e-9) == pytest.approx(4 * one.differential_at(0.1e-9), rel=1e-4)


def test_sense_node_larger_than_the_bitline_fails():
    cell = table(lambda wl, bl: 20e-6 * (wl > 0.9))
    sense_node = bitline.SenseNode(linear_mux(1e-3), constant(40e-15))
    with pytest.raises(bitline.TableError):
        bitline.discharge(cell, constant(30e-15), open_wordline, VDD, 0.0, 0.1e-9, sense=sense_node)


def test_discharge_without_sense_nodes_has_no_sense_differential():
    cell = table(lambda wl, bl: 20e-6 * (wl > 0.9))
    result = bitline.discharge(cell, constant(30e-15), open_wordline, VDD, 0.0, 0.1e-9)
    with pytest.raises(bitline.TableError):
        result.sense_differential


@pytest.mark.parametrize("values, expected", [([0.0, 0.05, 0.15, 0.3], 1.5),
                                              ([0.2, 0.3, 0.4, 0.5], 0.0)])
def test_first_reach(values, expected):
    assert bitline.first_reach([0.0, 1.0, 2.0, 3.0], values, 0.1) == pytest.approx(expected)
    assert bitline.first_reach([0.0, 1.0, 2.0, 3.0], values, 0.6) is None


def test_mux_resistance():
    mux = linear_mux(1 / 3600)
    assert mux.resistance(VDD) == pytest.approx(3600, rel=1e-6)
    assert mux.resistance(1.0) == pytest.approx(3600, rel=1e-6)
    assert mux(1.0, 0.9) == pytest.approx(0.1 / 3600)
    assert mux(0.9, 1.0) == pytest.approx(-0.1 / 3600)


def test_mux_that_does_not_conduct_fails():
    with pytest.raises(bitline.TableError):
        linear_mux(0.0).resistance(VDD)


def test_capacitance_less():
    whole = bitline.Capacitance(LEVELS, 30e-15 + 2e-15 * LEVELS)
    part = bitline.Capacitance(LEVELS[::3], 10e-15 + 2e-15 * LEVELS[::3])
    assert whole.less(part)(1.1) == pytest.approx(20e-15)


# ----------------------------------------------------------------------------
# Swept ranges of the tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, low, high, expected", [
    ([0.0, 0.9, 1.8], 0.0, 1.8, True),
    ([0.0, 0.9, 1.79], 0.0, 1.8, False),
    ([0.01, 0.9, 1.8], 0.0, 1.8, False),
    ([1e6, 1e9, 1e12], 1e6, 1e12, True),
    ([1e6, 1e9], 1e6, 1e12, False),
    ([1e8, 1e12], 1e6, 1e12, False),
    ([-5e-3, 5e-3], -5e-3, 5e-3, True),
])
def test_covers(values, low, high, expected):
    assert spice.covers(np.array(values), low, high) is expected


def cell_columns(function=lambda wl, bl: 100e-6 * (wl / VDD) ** 2 * np.minimum(bl / 0.5, 1)):
    return synthetic.nested_sweep(np.linspace(0, VDD, 91), np.linspace(0, VDD, 37), function,
                                  outer_name="wordline", value_name="cell_current")


def test_cell_table(tmp_path):
    path = tmp_path / "cell_current_0.dat"
    synthetic.write_columns(path, cell_columns())
    cell = bench.read_cells(path, VDD)
    assert cell(VDD, VDD) == pytest.approx(100e-6, rel=1e-6)
    assert cell(VDD / 2, 0.25) == pytest.approx(12.5e-6, rel=1e-6)


def test_cell_table_cut_after_18_wordline_levels_fails(tmp_path):
    # Cut between two whole bitline sweeps, the table would hold, clip the
    # wordline at 0.85 V and give about a fifth of the current.
    path = tmp_path / "cell_current_0.dat"
    synthetic.write_columns(path, cell_columns(), rows=18 * 91)
    with pytest.raises(spice.SimulationError, match="wordline covers"):
        bench.read_cells(path, VDD)


def test_cell_table_at_another_supply_fails(tmp_path):
    path = tmp_path / "cell_current_0.dat"
    synthetic.write_columns(path, cell_columns())
    with pytest.raises(spice.SimulationError):
        bench.read_cells(path, 1.98)


def test_charge_table(tmp_path):
    path = tmp_path / "bitline_charge_0.dat"
    synthetic.write_columns(path, synthetic.bitline_ramp(35e-15, 2e-9, 1.9e-15))
    capacitance, coupling = bench.read_charge(path, VDD)
    assert np.mean(capacitance.value) == pytest.approx(35e-15, rel=1e-3)
    assert coupling == pytest.approx(1.9e-15, rel=1e-3)


@pytest.mark.parametrize("fraction", [0.75, 0.97])
def test_charge_table_cut_on_the_rising_ramp_fails(tmp_path, fraction):
    path = tmp_path / "bitline_charge_0.dat"
    columns = synthetic.bitline_ramp(35e-15, 2e-9, 1.9e-15)
    synthetic.write_columns(path, columns, rows=int(fraction * len(columns["time"])))
    with pytest.raises(spice.SimulationError, match="ends at"):
        bench.read_charge(path, VDD)


def test_ramp_that_skips_part_of_a_ramp_fails():
    columns = synthetic.bitline_ramp(35e-15, 2e-9, 0.0)
    level = np.minimum(columns["level"], np.where(columns["time"] > 23e-9, VDD, 0.9 * VDD))
    with pytest.raises(bitline.TableError, match="falling ramp"):
        bitline.capacitance_from_ramps(columns["time"], level, columns["into"], span=(0, VDD))


def test_core_charge_table(tmp_path):
    for index, value in enumerate([19e-15, 5e-15]):
        synthetic.write_columns(tmp_path / f"core_charge_{index}.dat",
                                synthetic.bitline_ramp(value, 1e-12, 0.0), ["time", "level", "into"])
    selected = bench.read_core_charge(tmp_path / "core_charge_0.dat", VDD)
    deselected = bench.read_core_charge(tmp_path / "core_charge_1.dat", VDD)
    assert np.mean(selected.less(deselected).value) == pytest.approx(14e-15, rel=1e-3)


def test_mux_table(tmp_path):
    path = tmp_path / "mux_current.dat"
    columns = synthetic.nested_sweep(np.linspace(0, VDD, 91), np.linspace(0, VDD, 91),
                                     lambda bl, sense_level: (sense_level - bl) / 3600,
                                     outer_name="bitline", value_name="mux_current")
    synthetic.write_columns(path, columns)
    mux = bench.read_mux(path, VDD)
    assert mux.resistance(VDD) == pytest.approx(3600, rel=1e-6)
    assert mux(1.7, 1.5) == pytest.approx(0.2 / 3600, rel=1e-6)
    synthetic.write_columns(path, columns, rows=91 * 60)
    with pytest.raises(spice.SimulationError):
        bench.read_mux(path, VDD)


def noise_columns(stop=1e12):
    frequency = np.logspace(6, np.log10(stop), int(40 * np.log10(stop / 1e6)) + 1)
    return {"frequency": frequency, "density": np.full_like(frequency, 5e-9)}


def test_noise_table(tmp_path):
    path = tmp_path / "sa_noise.dat"
    synthetic.write_columns(path, noise_columns())
    frequency, density = sense.read_noise(path)
    window = 45e-12
    assert failure.integrated_noise(frequency, density, window) == \
        pytest.approx(5e-9 * math.sqrt(1 / (2 * window)), rel=0.05)


def test_noise_table_cut_at_1_ghz_fails(tmp_path):
    path = tmp_path / "sa_noise.dat"
    synthetic.write_columns(path, noise_columns(stop=1e9))
    with pytest.raises(spice.SimulationError, match="frequency covers"):
        sense.read_noise(path)


def test_noise_log():
    text = "t_enable = 1.05e-09\nnoise_window_s = 4.4757E-11\nnoise_drain_v = 1.42\n"
    assert sense.noise_log(text, VDD) == (pytest.approx(4.4757e-11), pytest.approx(1.42))


@pytest.mark.parametrize("text", ["noise_window_s = 4.4757E-11\n",
                                  "noise_window_s = 4.4757E-11\nnoise_drain_v = 1.9\n",
                                  "noise_window_s = -1e-12\nnoise_drain_v = 1.4\n",
                                  "noise_window_s = 4e-11\nnoise_window_s = 5e-11\nnoise_drain_v = 1.4\n",
                                  ""])
def test_noise_log_incomplete_fails(text):
    with pytest.raises(spice.SimulationError):
        sense.noise_log(text, VDD)


def test_offset_deck_takes_its_load_and_headroom():
    deck = sense.offset_deck(22.5e-15, 0.0612, instances=2, halvings=1)
    assert "cbl0_1  bl0_1  0 2.25e-14" in deck
    assert ".param vcm = {vdd - 0.0612}" in deck
    noise = sense.NOISE_DECK % {"headroom": 0.0612, "stage": "", "start": 1e6, "stop": 1e12}
    assert ".param vcm = {vdd - 0.0612}" in noise and "dec 40 1e+06 1e+12" in noise


# ----------------------------------------------------------------------------
# Transistor read
# ----------------------------------------------------------------------------

T_WL = 4e-9 + stimulus.WL_DELAY
T_STOP = T_WL + stimulus.SENSE_DELAY + 2e-9


def read_columns(slope=2e9, lag=20e-12):
    return synthetic.single_read(T_WL, stimulus.SENSE_DELAY, slope, lag, T_STOP)


def test_transistor_read(tmp_path):
    path = tmp_path / "single_read.dat"
    synthetic.write_columns(path, read_columns(), bench.READ_COLUMNS)
    read = bench.read_single(path, VDD, T_STOP)
    assert read["sense_delay"] == pytest.approx(stimulus.SENSE_DELAY, rel=1e-6)
    assert np.interp(read["sense_delay"], read["time"], read["differential"]) == \
        pytest.approx(2e9 * stimulus.SENSE_DELAY, rel=1e-4)
    assert np.interp(0.3e-9, read["time"], read["differential"]) == pytest.approx(0.6, rel=1e-4)
    assert read["sense_reach"] == pytest.approx(20e-12 + 0.1 / 2e9, rel=1e-4)


def test_transistor_read_in_another_column_order(tmp_path):
    path = tmp_path / "single_read.dat"
    synthetic.write_columns(path, read_columns(slope=1e9),
                            ["time", "sense", "sa_n", "blb", "wl", "sa_p", "bl"])
    read = bench.read_single(path, VDD, T_STOP)
    assert read["sense_delay"] == pytest.approx(stimulus.SENSE_DELAY, rel=1e-6)
    assert read["sense_reach"] == pytest.approx(20e-12 + 0.1 / 1e9, rel=1e-4)


def test_transistor_read_with_wordline_and_sense_enable_swapped_fails(tmp_path):
    path = tmp_path / "single_read.dat"
    columns = read_columns()
    columns["wl"], columns["sense"] = columns["sense"], columns["wl"]
    synthetic.write_columns(path, columns, bench.READ_COLUMNS)
    with pytest.raises(spice.SimulationError, match="ahead of sense enable"):
        bench.read_single(path, VDD, T_STOP)


def test_transistor_read_with_bitlines_swapped_fails(tmp_path):
    path = tmp_path / "single_read.dat"
    columns = read_columns()
    columns["bl"], columns["blb"] = columns["blb"], columns["bl"]
    columns["sa_p"], columns["sa_n"] = columns["sa_n"], columns["sa_p"]
    synthetic.write_columns(path, columns, bench.READ_COLUMNS)
    with pytest.raises(spice.SimulationError, match="not below blb"):
        bench.read_single(path, VDD, T_STOP)


@pytest.mark.parametrize("kept", [0.5, 0.9, 0.999])
def test_truncated_transistor_read_fails(tmp_path, kept):
    path = tmp_path / "single_read.dat"
    columns = read_columns()
    synthetic.write_columns(path, columns, bench.READ_COLUMNS, rows=int(kept * len(columns["time"])))
    with pytest.raises(spice.SimulationError, match="time covers"):
        bench.read_single(path, VDD, T_STOP)


def test_transistor_read_cut_in_a_row_fails(tmp_path):
    path = tmp_path / "single_read.dat"
    synthetic.write_columns(path, read_columns(), bench.READ_COLUMNS)
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")] + "\n")
    with pytest.raises(spice.SimulationError):
        bench.read_single(path, VDD, T_STOP)


def test_transistor_read_without_sense_nodes_fails(tmp_path):
    path = tmp_path / "single_read.dat"
    synthetic.write_columns(path, read_columns(), ["time", "wl", "sense", "bl", "blb"])
    with pytest.raises(spice.SimulationError, match="sa_p"):
        bench.read_single(path, VDD, T_STOP)


def test_transistor_read_whose_sense_nodes_stay_together_fails(tmp_path):
    path = tmp_path / "single_read.dat"
    columns = read_columns(lag=1e-9)
    synthetic.write_columns(path, columns, bench.READ_COLUMNS)
    with pytest.raises(spice.SimulationError, match="do not part"):
        bench.read_single(path, VDD, T_STOP)


def test_stop_of_the_read_deck():
    text = bench.deck_file("single_read.sp")
    assert spice.param_value(text, "t_stop", bench.timing_values()) == pytest.approx(T_STOP)


# ----------------------------------------------------------------------------
# Deck values and the netlist
# ----------------------------------------------------------------------------

def test_param_value():
    text = ".param a = 2n\n.param b = {a*3 + 1e-9}\n.param c = {(b - a)/2}\n"
    assert spice.param_value(text, "c") == pytest.approx(2.5e-9)
    assert spice.param_value(text, "b", {"a": 1e-9}) == pytest.approx(4e-9)


@pytest.mark.parametrize("text", [".param a = {b + 1}\n", ".param a = {sqrt(4)}\n",
                                  ".param a = {a + 1}\n", ".param b = 1\n"])
def test_param_value_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.param_value(text, "a")


def test_cell_library(tmp_path):
    library = tmp_path / "sky130A" / spice.CELL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* cells\n")
    header = f".include {tmp_path}/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
    assert spice.cell_library(header) == library
    with pytest.raises(spice.SimulationError):
        spice.cell_library(header.replace(str(tmp_path), str(tmp_path / "none")))


def test_body_fills_every_field():
    text = spice.body("replica_charge", library="/kit/cells.spice")
    assert ".include /kit/cells.spice" in text
    with pytest.raises(spice.SimulationError, match="@library@"):
        spice.body("replica_charge")


def test_leaking_cells_of_the_read_data():
    assert bench.leaking_cells(bench.deck_file("read_data.inc")) == 15


def test_leaking_cells_count_the_stored_data():
    lines = [f".ic v(xcol0.xr{row}.q)={'0' if row in (0, 3, 4) else '{vdd}'} v(xcol0.xr{row}.qb)=0"
             for row in range(16)]
    with pytest.raises(spice.SimulationError, match="also hold"):
        bench.leaking_cells("\n".join(lines))
    with pytest.raises(spice.SimulationError, match="15 cells"):
        bench.leaking_cells("\n".join(lines[1:]))
    lines[0] = ".ic v(xcol0.xr0.q)={vdd} v(xcol0.xr0.qb)=0"
    with pytest.raises(spice.SimulationError, match="does not hold"):
        bench.leaking_cells("\n".join(lines))


EXTRACTED = """* read_core, extracted by Magic
.subckt read_core bl0 blb0 bl1 blb1 clk se csel dout vdd vss
X0 bl1 xpm_mux1_b sa_p vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X11 sa_p xpm_pre_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.063 pd=0.72 as=0.126 ps=1.44 w=0.42 l=0.15
X82 sa_p xpm_mux0_b bl0 vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15
Cw5 bl0 sa_p 1.95e-16
.ends
"""


def test_mux_devices_come_from_the_netlist():
    lines = bench.mux_devices(EXTRACTED).splitlines()
    assert lines == ["xmux0 sense 0 bitline vdd sky130_fd_pr__pfet_01v8 "
                     "ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15"]


def test_mux_devices_of_the_schematic():
    text = (spice.ROOT / "cells" / "precharge_mux.spice").read_text()
    lines = bench.mux_devices(text).splitlines()
    assert len(lines) == 1 and lines[0].startswith("xmux0 bitline 0 sense vdd sky130_fd_pr__pfet_01v8")


@pytest.mark.parametrize("broken", [EXTRACTED.replace("X82 sa_p", "X82 sa_n"),
                                    EXTRACTED.replace("read_core", "other_core"),
                                    EXTRACTED.replace("bl0 vdd sky130_fd_pr__pfet_01v8",
                                                      "bl0 vss sky130_fd_pr__nfet_01v8")])
def test_mux_devices_missing_or_wrong_fail(broken):
    with pytest.raises(spice.SimulationError):
        bench.mux_devices(broken)
