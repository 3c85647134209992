# ----------------------------------------------------------------------------
# test_misdetect.py
# Misdetection model on synthetic tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from snapsense.model import misdetect
from snapsense.model.misdetect import FBB, RBB, ZBB, Monitor
from snapsense.model.spice import SimulationError

HEADER = """* tt
.param MC_MM_SWITCH=0
.param corner_factor=1
.include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=7 num_threads=1
"""

NETLIST = """* cells
.subckt leak_monitor mon cal vpre vfbb pw vdd vss
xpre  mon cal vpre vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
xrep0 mon vfbb vss pw sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.29
xrep1 mon vfbb vss pw sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.29
xrep2 mon vfbb vss pw sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.29
.ends leak_monitor
"""

VPRE = 1.2
WINDOW = 2e-6
NODE = 160e-15
FINGERS = 16

# dies 0.05 sigma either side of both region edges, and their regions
EDGE_DIES = [-1.55, -1.45, 1.45, 1.55]
EDGE_REGIONS = [FBB, ZBB, ZBB, RBB]


# ----------------------------------------------------------------------------
# Synthetic monitor
# ----------------------------------------------------------------------------

def current_at(z, die_slope=0.4, nominal=1e-9):
    return nominal * np.exp(die_slope * z)


def node_at(z, node_slope=0.0):
    return NODE * (1 + node_slope * np.asarray(z))


def discharge_at(z, node_slope=0.0, replica_factor=1.0):
    return replica_factor * FINGERS * current_at(z) * WINDOW / node_at(z, node_slope)


def synthetic_monitor(offset_sigma=3e-3, node_slope=0.0, replica_factor=1.0):
    """Finger current flat in V and exponential in z, node capacitance
    linear in z, references at the discharges of the region edges for a
    replica that draws replica_factor times its nominal current."""
    grid = np.linspace(-3, 3, 25)
    levels = np.linspace(VPRE, 0.2, 201)
    log_current = np.log(current_at(grid))[:, None] * np.ones(len(levels))
    node_grid = np.array([-3.0, 0.0, 3.0])
    edges = [discharge_at(edge, node_slope, replica_factor) for edge in (-1.5, 1.5)]
    return Monitor(die_grid=grid, levels=levels, log_current=log_current,
                   node_grid=node_grid,
                   capacitance=node_at(node_grid, node_slope)[:, None] * np.ones(len(levels)),
                   finger_sigma=0.3, offset_hi=(0.0, offset_sigma), offset_lo=(0.0, offset_sigma),
                   vref_hi=VPRE - edges[0], vref_lo=VPRE - edges[1],
                   window=WINDOW, fingers=FINGERS)


def nominal_bins(monitor, z, offset_hi=0.0, offset_lo=0.0):
    z = np.atleast_1d(np.asarray(z, dtype=float))
    return misdetect.bins(monitor, z, np.ones(len(z)), np.full(len(z), offset_hi),
                          np.full(len(z), offset_lo))


# ----------------------------------------------------------------------------
# Values given once elsewhere
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("1.096", 1.096), ("10p", 1e-11),
                                         ("4f", 4e-15), ("1meg", 1e6), ("-3e-3", -3e-3)])
def test_spice_number(text, value):
    assert misdetect.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_expression():
    with pytest.raises(SimulationError):
        misdetect.spice_number("{vdd}")


def test_read_params(tmp_path):
    path = tmp_path / "bench.inc"
    path.write_text(".param vpre_level    = 1.2\n.param t_window = 2u\n.param other = {vdd}\n")
    assert misdetect.read_params(path, ["vpre_level", "t_window"]) == {
        "vpre_level": pytest.approx(1.2), "t_window": pytest.approx(2e-6)}


def test_read_params_missing_fails(tmp_path):
    path = tmp_path / "bench.inc"
    path.write_text(".param vpre_level = 1.2\n")
    with pytest.raises(SimulationError, match="vref_lo_level"):
        misdetect.read_params(path, ["vpre_level", "vref_lo_level"])


def test_project_references_are_given():
    values = misdetect.read_params(misdetect.BENCH_INCLUDE,
                                   ["vpre_level", "vref_hi_level", "vref_lo_level"])
    assert values["vpre_level"] > values["vref_hi_level"] > values["vref_lo_level"]
    assert misdetect.read_params(misdetect.CALIBRATE_DECK, ["t_window"])["t_window"] > 0


def test_replica_fingers():
    assert misdetect.replica_fingers(NETLIST) == (3, 2.0)


def test_replica_fingers_unequal_fails():
    with pytest.raises(SimulationError):
        misdetect.replica_fingers(NETLIST.replace("w=2 ad=0.29\n.ends", "w=3 ad=0.29\n.ends"))


def test_replica_fingers_missing_cell_fails():
    with pytest.raises(SimulationError):
        misdetect.replica_fingers(NETLIST.replace("leak_monitor", "other_cell"))


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("z, process, rescap, factor", [(-1.5, "ss", "high", "0.5"),
                                                        (-3, "ss", "high", "1"),
                                                        (3, "ff", "low", "1"),
                                                        (0.75, "ff", "low", "0.25"),
                                                        (0, "ff", "low", "0")])
def test_die_header(z, process, rescap, factor):
    text = misdetect.die_header(HEADER, z)
    assert f".param corner_factor={factor}\n" in text
    assert f"/parameters_fet_{process}.spice\n" in text
    assert f"/parameters_res_{rescap}.spice\n" in text
    assert f"/parameters_cap_{rescap}.spice\n" in text
    assert "parameters_fet_tt" not in text and "_nom.spice" not in text
    assert ".param corner_factor=1\n" not in text or factor == "1"
    assert "models_fet.spice" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".param corner_factor=1\n", ""),
    HEADER.replace("parameters_fet_tt.spice", "parameters_fet_ss.spice"),
    HEADER.replace("parameters_cap_nom.spice", "parameters_cap_high.spice"),
    HEADER + ".param corner_factor=1\n",
])
def test_die_header_needs_its_lines(broken):
    with pytest.raises(SimulationError):
        misdetect.die_header(broken, -1.0)


def test_seeded_header():
    assert ".option seed=7005 num_threads=1" in misdetect.seeded_header(HEADER, 4)
    assert misdetect.seeded_header(HEADER, 0) != misdetect.seeded_header(HEADER, 1)


def test_seeded_header_needs_a_seed():
    with pytest.raises(SimulationError):
        misdetect.seeded_header(HEADER.replace("seed=7 ", ""), 0)


# ----------------------------------------------------------------------------
# Regions and bins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("z, expected", [(-2.0, FBB), (2.0, RBB), (0.0, ZBB), (-1.4, ZBB),
                                         (1.4, ZBB), (-1.6, FBB), (1.6, RBB)])
def test_region(z, expected):
    assert misdetect.region(z) == expected


@pytest.mark.parametrize("cmp_hi, cmp_lo, expected", [(1, 1, FBB), (0, 1, ZBB), (0, 0, RBB),
                                                      (1, 0, ZBB)])
def test_bin_code(cmp_hi, cmp_lo, expected):
    assert misdetect.bin_code(cmp_hi, cmp_lo) == expected


def test_decide_uses_each_offset():
    assert misdetect.decide(1.0, 0.999, 0.8, 0.0, 0.0) == (True, True)
    assert misdetect.decide(1.0, 0.999, 0.8, 0.002, 0.0) == (False, True)
    assert misdetect.decide(0.801, 0.999, 0.8, 0.0, -0.002) == (False, True)
    assert misdetect.decide(0.801, 0.999, 0.8, 0.0, 0.002) == (False, False)


def test_bin_order_against_discharge():
    codes = [misdetect.bin_code(*misdetect.decide(VPRE - drop, 1.096, 0.871, 0.0, 0.0))
             for drop in np.linspace(0, 0.6, 61)]
    assert codes[0] == FBB and codes[-1] == RBB
    assert np.all(np.diff(codes) >= 0)
    assert ZBB in codes


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def test_constant_current_gives_a_ramp():
    levels = np.linspace(VPRE, 0.2, 101)
    current = np.full((3, len(levels)), 10e-9) * np.array([[1], [2], [0.5]])
    level = misdetect.final_level(levels, np.full(len(levels), NODE), current, WINDOW)
    assert level == pytest.approx(VPRE - np.array([0.125, 0.25, 0.0625]), abs=1e-9)


def test_larger_capacitance_falls_less():
    levels = np.linspace(VPRE, 0.2, 101)
    current = np.full((1, len(levels)), 10e-9)
    level = misdetect.final_level(levels, np.full(len(levels), 2 * NODE), current, WINDOW)
    assert level == pytest.approx([VPRE - 0.0625], abs=1e-9)


def test_level_dependent_current_decays():
    # I = g V gives V0 exp(-g t / C)
    levels = np.linspace(VPRE, 0.2, 2001)
    conductance = 40e-9
    current = (conductance * levels)[None, :]
    level = misdetect.final_level(levels, np.full(len(levels), NODE), current, WINDOW)
    assert level == pytest.approx([VPRE * np.exp(-conductance * WINDOW / NODE)], rel=1e-4)


def test_node_stops_at_last_level():
    levels = np.linspace(VPRE, 0.4, 41)
    current = np.full((1, len(levels)), 1e-6)
    assert misdetect.final_level(levels, np.full(len(levels), NODE), current, WINDOW) == \
        pytest.approx([0.4])


# ----------------------------------------------------------------------------
# Replica spread and dies
# ----------------------------------------------------------------------------

def test_mean_of_lognormal_sum():
    rng = np.random.default_rng(3)
    factor = misdetect.finger_factor(rng, 4, 0.5, 200_000)
    assert np.mean(factor) == pytest.approx(np.exp(0.5 ** 2 / 2), rel=0.01)
    assert np.median(factor) < np.mean(factor)


def test_lognormal_sum_narrows_with_fingers():
    rng = np.random.default_rng(4)
    one = np.std(np.log(misdetect.finger_factor(rng, 1, 0.2, 50_000)))
    sixteen = np.std(np.log(misdetect.finger_factor(rng, 16, 0.2, 50_000)))
    assert one == pytest.approx(0.2, rel=0.02)
    assert sixteen == pytest.approx(0.05, rel=0.05)


def test_many_fingers_limit_is_the_mean():
    factor = misdetect.finger_factor(None, None, 0.5, 3)
    assert factor == pytest.approx(np.full(3, np.exp(0.125)))


@pytest.mark.parametrize("values", [np.array([1.0, 3.0, 4.0]), np.array([4.0, 3.0, 1.0])])
def test_interpolate_dies(values):
    grid = np.array([-1.0, 0.0, 1.0])
    rows = values[:, None] * np.ones((1, 2))
    found = misdetect.interpolate_dies(np.array([-1.0, -0.5, 0.5, 1.5, -2.0]), grid, rows)
    first, middle, last = values
    expected = [first, (first + middle) / 2, (middle + last) / 2,
                last + (last - middle) / 2, first - (middle - first)]
    assert found[:, 0] == pytest.approx(expected)
    assert found[:, 1] == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Misdetection
# ----------------------------------------------------------------------------

def test_synthetic_references_bin_the_nominal_corners():
    monitor = synthetic_monitor()
    assert list(nominal_bins(monitor, [-3, -2, 0, 2, 3])) == [FBB, FBB, ZBB, RBB, RBB]


def test_node_capacitance_is_taken_at_the_die():
    monitor = synthetic_monitor(offset_sigma=0.0, node_slope=0.1)
    assert list(nominal_bins(monitor, EDGE_DIES)) == EDGE_REGIONS


def test_finger_spread_raises_the_mean_current():
    # References set for exp(sigma^2 / 2) times the median current bin the
    # edge dies correctly only when the many-finger factor multiplies it.
    sigma = 0.3
    monitor = synthetic_monitor(offset_sigma=0.0, replica_factor=np.exp(sigma ** 2 / 2))
    monitor.finger_sigma = sigma
    count = len(EDGE_DIES)
    factor = misdetect.finger_factor(None, None, sigma, count)
    codes = misdetect.bins(monitor, np.array(EDGE_DIES), factor, np.zeros(count), np.zeros(count))
    assert list(codes) == EDGE_REGIONS
    assert misdetect.misdetection(monitor, None, dies=20_000) == 0


def test_die_far_inside_a_region_is_never_misbinned():
    monitor = synthetic_monitor()
    rng = np.random.default_rng(5)
    for z, expected in [(-2.8, FBB), (0.0, ZBB), (2.8, RBB)]:
        count = 5000
        codes = misdetect.bins(monitor, np.full(count, z),
                               misdetect.finger_factor(rng, 16, 0.3, count),
                               rng.normal(0, 3e-3, count), rng.normal(0, 3e-3, count))
        assert np.all(codes == expected)


@pytest.mark.parametrize("edge, inside", [(-1.5, FBB), (1.5, RBB)])
def test_die_on_a_boundary_is_misbinned_half_the_time(edge, inside):
    monitor = synthetic_monitor()
    rng = np.random.default_rng(6)
    count = 20_000
    codes = misdetect.bins(monitor, np.full(count, edge), np.ones(count),
                           rng.normal(0, 3e-3, count), rng.normal(0, 3e-3, count))
    assert np.mean(codes == inside) == pytest.approx(0.5, abs=0.03)
    assert np.all((codes == inside) | (codes == ZBB))


def test_misdetection_falls_with_fingers_to_the_comparator_limit():
    monitor = synthetic_monitor()
    one = misdetect.misdetection(monitor, 1, dies=20_000)
    many = misdetect.misdetection(monitor, 256, dies=20_000)
    limit = misdetect.misdetection(monitor, None, dies=20_000)
    assert one > 2 * many
    assert many == pytest.approx(limit, abs=0.01)
    assert 0 < limit < 0.05


def blurred_misbinning(sigma_z, edge=misdetect.REGION_EDGE):
    """Fraction of all dies read on the wrong side of one of the two edges
    at +-edge when the reading is z plus a normal error of sigma_z."""
    one_edge, _ = quad(lambda z: norm.pdf(z) * norm.sf(abs(z - edge) / sigma_z),
                       edge - 12 * sigma_z, edge + 12 * sigma_z, points=[edge])
    return 2 * one_edge


def test_blurred_reading_misbins_0207_sigma_z():
    # Small-sigma limit of both edges: 2 x 2 phi(1.5) sigma_z / sqrt(2 pi).
    limit = 4 * norm.pdf(1.5) / np.sqrt(2 * np.pi)
    assert limit == pytest.approx(0.2067, abs=1e-4)
    assert blurred_misbinning(0.02) == pytest.approx(limit * 0.02, rel=2e-3)

    # The comparators alone blur the synthetic monitor's reading: an offset
    # of sigma_z times the discharge's slope in z at each edge.
    sigma_z = 0.05
    monitor = synthetic_monitor()
    monitor.finger_sigma = 0.0
    slope = 0.4
    monitor.offset_hi = (0.0, sigma_z * slope * discharge_at(-1.5))
    monitor.offset_lo = (0.0, sigma_z * slope * discharge_at(1.5))
    found = misdetect.misdetection(monitor, FINGERS, dies=400_000)
    assert found == pytest.approx(blurred_misbinning(sigma_z), rel=0.04)
    assert found == pytest.approx(0.207 * sigma_z, rel=0.04)


def test_ideal_monitor_never_misbins():
    monitor = synthetic_monitor(offset_sigma=0.0)
    monitor.finger_sigma = 0.0
    assert misdetect.misdetection(monitor, 16, dies=20_000) == 0


# ----------------------------------------------------------------------------
# Node capacitance
# ----------------------------------------------------------------------------

def test_node_capacitance_subtracts_the_replica():
    times, ramp = misdetect.ramp_points()
    time = np.linspace(0, times[-1], 20_001)
    level = np.interp(time, times, ramp)

    def capacitance(volts):
        return 150e-15 + 10e-15 * (1.3 - volts)

    current = capacitance(level) * np.gradient(level, time) + 20e-9 * np.exp(level)
    levels = np.linspace(VPRE, 0.4, 41)
    found = misdetect.node_capacitance(time, level, current, levels)
    assert found == pytest.approx(capacitance(levels), rel=0.005)


def test_node_capacitance_needs_the_whole_range():
    times, ramp = misdetect.ramp_points()
    time = np.linspace(0, times[-1], 2001)
    level = np.interp(time, times, np.clip(ramp, 0.6, None))
    with pytest.raises(SimulationError):
        misdetect.node_capacitance(time, level, np.zeros_like(time), np.linspace(VPRE, 0.4, 41))


# ----------------------------------------------------------------------------
# Tables and logs
# ----------------------------------------------------------------------------

def write_sweep(path, scale, columns, rows=None):
    names = list(columns)
    lines = [" ".join(["v-sweep"] + names)]
    data = np.column_stack([scale] + [columns[name] for name in names])
    if rows is not None:
        data = data[:rows]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def test_replica_table(tmp_path):
    path = tmp_path / "die.txt"
    scale = np.arange(0.4, 1.3001, 0.02)
    write_sweep(path, scale, {"current": 1e-10 * np.exp(scale)})
    levels, current = misdetect.replica_current(path, VPRE)
    assert levels[0] == pytest.approx(0.4) and current[-1] == pytest.approx(1e-10 * np.exp(1.3))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        misdetect.replica_current(tmp_path / "none.txt", VPRE)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "die.txt"
    scale = np.arange(0.4, 1.3001, 0.02)
    write_sweep(path, scale, {"current": 1e-10 * np.exp(scale)}, rows=20)
    with pytest.raises(SimulationError, match="covers"):
        misdetect.replica_current(path, VPRE)


def test_cut_row_fails(tmp_path):
    path = tmp_path / "die.txt"
    scale = np.arange(0.4, 1.3001, 0.02)
    write_sweep(path, scale, {"current": 1e-10 * np.exp(scale)})
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")] + "\n")
    with pytest.raises(SimulationError):
        misdetect.replica_current(path, VPRE)


def test_gate_gain(tmp_path):
    path = tmp_path / "slope.txt"
    shift = np.array([-0.005, 0.0, 0.005])
    write_sweep(path, shift, {"current": 1e-9 * np.exp(25 * shift)})
    assert misdetect.gate_gain(path) == pytest.approx(25)


def test_gate_gain_of_a_current_that_ignores_its_gate_fails(tmp_path):
    path = tmp_path / "slope.txt"
    shift = np.array([-0.005, 0.0, 0.005])
    write_sweep(path, shift, {"current": np.full(3, 1e-12)})
    with pytest.raises(SimulationError):
        misdetect.gate_gain(path)


def test_finger_spread(tmp_path):
    path = tmp_path / "fingers.txt"
    rng = np.random.default_rng(7)
    draws = np.exp(0.3 * rng.standard_normal(64))
    columns = {f"i(vsense{index})": np.array([0.5, 0.8, 1.0]) * draws[index] * 1e-9
               for index in range(64)}
    write_sweep(path, np.array([0.8, 1.0, 1.2]), columns)
    sigma, ratio = misdetect.finger_spread(path, 64, VPRE)
    assert sigma == pytest.approx(np.std(np.log(draws), ddof=1))
    assert ratio == pytest.approx(np.mean(draws) / np.median(draws))


def test_finger_spread_without_mismatch_fails(tmp_path):
    path = tmp_path / "fingers.txt"
    columns = {f"i(vsense{index})": np.full(3, 1e-9) for index in range(4)}
    write_sweep(path, np.array([0.8, 1.0, 1.2]), columns)
    with pytest.raises(SimulationError, match="no mismatch"):
        misdetect.finger_spread(path, 4, VPRE)


def test_log_figures(tmp_path):
    path = tmp_path / "offset.log"
    path.write_text("noise\noffset_hi = -1.5e-03\noffset_lo = 2.0e-03\n")
    assert misdetect.log_figures(path, ["offset_hi", "offset_lo"]) == {
        "offset_hi": pytest.approx(-1.5e-3), "offset_lo": pytest.approx(2e-3)}


@pytest.mark.parametrize("text", ["offset_hi = 1e-3\n", "offset_hi = 1e-3\noffset_lo = nan\n",
                                  "offset_hi = 1e-3\noffset_lo = 1e-3\noffset_lo = 2e-3\n", ""])
def test_log_figures_incomplete_fails(tmp_path, text):
    path = tmp_path / "offset.log"
    path.write_text(text)
    with pytest.raises(SimulationError):
        misdetect.log_figures(path, ["offset_hi", "offset_lo"])


def test_finger_parameters_come_from_an_inner_finger():
    assert misdetect.finger_parameters(NETLIST).startswith("l=0.15 w=2")
    with pytest.raises(SimulationError):
        misdetect.finger_parameters(NETLIST.replace("leak_monitor", "other_cell"))
