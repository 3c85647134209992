# ----------------------------------------------------------------------------
# test_model.py
# Bitline and read failure equations on known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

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
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "absent.dat", ["time"])
    (tmp_path / "short.dat").write_text("time level into\n0 1.8 0\n1e-9 1.7 1e-6\n2e-9 1.6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "short.dat", ["time", "level", "into"])
    (tmp_path / "other.dat").write_text("time level\n0 1.8\n1e-9 1.7\n2e-9 1.6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(corner, "other.dat", ["time", "level", "into"])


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
    deck = sense.offset_deck(instances=3, halvings=2)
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
