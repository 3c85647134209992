# ----------------------------------------------------------------------------
# test_macro_stimulus.py
# Macro cycle plans, input timing and the stimulus includes
# ----------------------------------------------------------------------------

import re

import pytest

from snapsense import macro_stimulus, stimulus
from snapsense.macro_stimulus import BITS, COLUMNS, ROWS, physical_column

PLANS = {
    "macro_read": (macro_stimulus.READ_PLAN, macro_stimulus.read_initial()),
    "macro_idd": (macro_stimulus.IDD_PLAN, macro_stimulus.idd_initial()),
    "macro_march": (macro_stimulus.march_plan(), macro_stimulus.march_initial()),
}


def reads_of(plan):
    return [cycle for cycle in plan if not cycle.write]


def replay(plan, cells):
    """Run a plan on a cell map; every read must find the bits it expects.
    Returns the number of cells that each write flipped."""
    cells = dict(cells)
    flipped = []
    for cycle in plan:
        places = cycle.cells()
        if cycle.write:
            flipped.append(sum(cells[place] != bit for place, bit in zip(places, cycle.bits)))
            cells.update(zip(places, cycle.bits))
        else:
            assert tuple(cells[place] for place in places) == cycle.bits
    return flipped


@pytest.fixture(scope="module")
def includes(tmp_path_factory):
    directory = tmp_path_factory.mktemp("stimulus")
    macro_stimulus.main([str(directory)])
    return {name: (directory / f"{name}_stimulus.inc").read_text() for name in PLANS}


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def test_cycle_counts():
    assert len(macro_stimulus.READ_PLAN) == 8
    assert len(reads_of(macro_stimulus.READ_PLAN)) == 4
    assert len(macro_stimulus.IDD_PLAN) == 4
    march = macro_stimulus.march_plan()
    assert len(march) == 128
    assert len(reads_of(march)) == 64
    assert sum(len(cycle.bits) for cycle in reads_of(march)) == 512
    assert stimulus.stop_time(macro_stimulus.READ_PLAN) == pytest.approx(240e-9)
    assert stimulus.stop_time(macro_stimulus.IDD_PLAN) == pytest.approx(160e-9)
    assert stimulus.stop_time(march) == pytest.approx(2640e-9)


def test_read_plan_order():
    order = [(cycle.write, cycle.row, cycle.column) for cycle in macro_stimulus.READ_PLAN]
    assert order == [(True, 0, 0), (False, 0, 0), (True, 0, 1), (False, 0, 1),
                     (True, 15, 1), (False, 15, 1), (True, 15, 0), (False, 15, 0)]


@pytest.mark.parametrize("name", PLANS)
def test_words_follow_the_physical_checkerboard(name):
    plan, _ = PLANS[name]
    march = name == "macro_march"
    for index, cycle in enumerate(plan):
        inverse = march and index >= len(plan) // 2
        for bit, level in enumerate(cycle.bits):
            assert level == stimulus.checkerboard(cycle.row, 2 * bit + cycle.column, inverse)
        assert len(set(cycle.bits)) == 1


def test_every_write_of_the_read_plan_flips_all_its_cells():
    flipped = replay(macro_stimulus.READ_PLAN, macro_stimulus.read_initial())
    assert flipped == [BITS] * 4


@pytest.mark.parametrize("name", ["macro_read", "macro_idd"])
def test_every_dout_bit_toggles(name):
    plan, _ = PLANS[name]
    words = [cycle.bits for cycle in reads_of(plan)]
    assert words == [(0,) * BITS, (1,) * BITS, (0,) * BITS, (1,) * BITS]


def test_idd_plan_only_reads_its_preloaded_cells():
    plan, cells = PLANS["macro_idd"]
    assert not any(cycle.write for cycle in plan)
    assert plan == reads_of(macro_stimulus.READ_PLAN)
    replay(plan, cells)
    assert cells == {(row, column): (row + column) % 2 for row in range(ROWS) for column in range(COLUMNS)}


def test_march_reads_every_cell_in_both_patterns():
    plan, cells = PLANS["macro_march"]
    replay(plan, cells)
    seen = {}
    for cycle in reads_of(plan):
        for place, bit in zip(cycle.cells(), cycle.bits):
            seen.setdefault(place, []).append(bit)
    assert len(seen) == ROWS * COLUMNS
    for (row, column), bits in seen.items():
        assert bits == [(row + column) % 2, 1 - (row + column) % 2]


def test_march_cells_start_opposite_to_the_first_pattern():
    plan, cells = PLANS["macro_march"]
    flipped = replay(plan[:len(plan) // 2], cells)
    assert flipped == [BITS] * 32


def test_march_reads_follow_an_opposite_write_into_the_same_columns():
    plan = macro_stimulus.march_plan()
    following = 0
    for previous, cycle in zip(plan, plan[1:]):
        if cycle.write or not previous.write:
            continue
        following += 1
        assert previous.column == cycle.column
        assert all(old != new for old, new in zip(previous.bits, cycle.bits))
    assert following == 60


def test_data_bit_lives_in_column_two_i_plus_a0():
    cycle = macro_stimulus.Cycle(False, 13, 1, (0,) * BITS)
    assert cycle.cells() == [(13, 2 * bit + 1) for bit in range(BITS)]
    assert [physical_column(bit, 0) for bit in range(BITS)] == [0, 2, 4, 6, 8, 10, 12, 14]


@pytest.mark.parametrize("row, column", [(0, 0), (13, 1), (6, 0), (15, 1)])
def test_address_bits(row, column):
    levels = macro_stimulus.address_levels(macro_stimulus.Cycle(True, row, column, (0,) * BITS))
    assert levels["a0"] == column
    assert 8 * levels["a4"] + 4 * levels["a3"] + 2 * levels["a2"] + levels["a1"] == row


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def level_at(signal, when):
    return [level for change, level in signal.changes if change <= when][-1]


@pytest.mark.parametrize("name", PLANS)
def test_inputs_change_only_while_clock_is_low(name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan)
    inputs = [name for name in macro_stimulus.INPUTS if name not in ("clk", "rst_n", "cal", "win")]
    for input_name in inputs:
        for when, _ in signal[input_name].changes[1:]:
            assert level_at(signal["clk"], when) == 0
            offset = (when - stimulus.T_FIRST_CYCLE) % stimulus.T_CYCLE
            assert offset == pytest.approx(stimulus.INPUT_CHANGE)


@pytest.mark.parametrize("name", PLANS)
def test_inputs_hold_each_cycle_from_clock_rise_to_fall(name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan)
    for index, cycle in enumerate(plan):
        start = stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
        for when in (start, start + stimulus.T_HIGH):
            assert level_at(signal["clk"], when + stimulus.EDGE) == int(when == start)
            assert level_at(signal["we"], when) == int(cycle.write)
            for address, level in macro_stimulus.address_levels(cycle).items():
                assert level_at(signal[address], when) == level
            if cycle.write:
                assert [level_at(signal[f"din{bit}"], when) for bit in range(BITS)] == list(cycle.bits)


def test_calibration_edges_as_the_slice():
    signal = macro_stimulus.signals_for(macro_stimulus.READ_PLAN)
    assert signal["rst_n"].changes == [(0.0, 0), (stimulus.RESET_END, 1)]
    assert signal["cal"].changes == [(0.0, 0), (stimulus.CAL_RISE, 1), (stimulus.CAL_FALL, 0)]
    assert signal["win"].changes == [(0.0, 0), (stimulus.WIN_RISE, 1), (stimulus.WIN_FALL, 0)]
    first_input = min(when for name in ("we", "a0") for when, _ in signal[name].changes[1:])
    assert stimulus.T_BIAS_CHECK < first_input < stimulus.T_FIRST_CYCLE


def test_expected_bits_held_from_read_to_read():
    plan = macro_stimulus.READ_PLAN
    signal = macro_stimulus.signals_for(plan)
    starts = [stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
              for index, cycle in enumerate(plan) if not cycle.write]
    for bit in range(BITS):
        changes = signal[f"expect{bit}"].changes[1:]
        assert [when for when, _ in changes] == pytest.approx(starts[1:])
        for number, cycle in enumerate(reads_of(plan)):
            until = starts[number + 1] if number + 1 < len(starts) else stimulus.stop_time(plan)
            assert level_at(signal[f"expect{bit}"], until - 1e-12) == cycle.bits[bit]


# ----------------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------------

def pwl_levels(text, name):
    match = re.search(rf"^v{name} {name}_drive 0 (pwl\(\n(?:\+ \S+ \S+\n)+\+ \)|\S+)$", text, re.M)
    assert match, f"no source for {name}"
    if not match.group(1).startswith("pwl"):
        return [(0.0, match.group(1))]
    return [(float(when), level) for when, level in re.findall(r"^\+ (\S+) (\S+)$", match.group(1), re.M)]


@pytest.mark.parametrize("name", PLANS)
def test_every_input_is_driven_through_an_inverter(includes, name):
    text = includes[name]
    for input_name in macro_stimulus.INPUTS:
        size = 4 if input_name == "clk" else 2
        assert f"\nr{input_name} {input_name}_drive {input_name}_b 50\n" in text
        assert (f"\nxdrive_{input_name} {input_name}_b 0 0 vdd_in vdd_in {input_name} "
                f"sky130_fd_sc_hd__inv_{size}\n") in text
    assert text.count("\nxdrive_") == len(macro_stimulus.INPUTS)


@pytest.mark.parametrize("name", PLANS)
def test_sources_hold_the_inverted_levels(includes, name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan)
    for input_name in macro_stimulus.INPUTS:
        points = pwl_levels(includes[name], input_name)
        expected = [(when, stimulus.spice_value(1 - level)) for when, level in signal[input_name].points()]
        assert [level for _, level in points] == [level for _, level in expected]
        assert [when for when, _ in points] == pytest.approx([when for when, _ in expected], abs=1e-15)
    assert pwl_levels(includes[name], "clk")[0] == (0.0, "{vdd}")


@pytest.mark.parametrize("name", PLANS)
def test_expected_bits_are_plain_references(includes, name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan)
    text = includes[name]
    for bit in range(BITS):
        assert f"\nrexpect{bit} expect{bit}_drive expect{bit} 50\n" in text
        points = pwl_levels(text, f"expect{bit}")
        assert [level for _, level in points] == [stimulus.spice_value(level)
                                                  for _, level in signal[f"expect{bit}"].points()]
    assert "xdrive_expect" not in text


@pytest.mark.parametrize("name", PLANS)
def test_every_cell_has_its_initial_state(includes, name):
    _, cells = PLANS[name]
    lines = [line for line in includes[name].splitlines() if line.startswith(".ic")]
    assert len(lines) == ROWS * COLUMNS
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = f"xdut.xcol{column}.xr{row}"
            bit = cells[(row, column)]
            line = (f".ic v({node}.q)={stimulus.spice_value(bit)} "
                    f"v({node}.qb)={stimulus.spice_value(1 - bit)}")
            assert line in lines


@pytest.mark.parametrize("name", PLANS)
def test_include_banner_and_timing(includes, name):
    plan, _ = PLANS[name]
    text = includes[name]
    assert text.startswith("* " + "-" * 76 + f"\n* {name}_stimulus.inc\n"
                           "* Generated by python3 -m snapsense.macro_stimulus, do not edit\n")
    assert f".param t_stop = {stimulus.stop_time(plan):.6e}\n" in text
    assert f".param t_bias_check = {stimulus.T_BIAS_CHECK:.6e}\n" in text
    assert f".param t_first_cycle = {stimulus.T_FIRST_CYCLE:.6e}\n" in text
    for line in (".csparam t_end = {t_stop}", ".csparam t_bias_check = {t_bias_check}",
                 ".csparam t_first = {t_first_cycle}"):
        assert line + "\n" in text


def test_inverted_signal_keeps_its_changes():
    signal = stimulus.Signal()
    signal.set(1e-9, 1)
    signal.set(3e-9, 0)
    assert signal.inverted().changes == [(0.0, 1), (1e-9, 0), (3e-9, 1)]
    assert signal.changes == [(0.0, 0), (1e-9, 1), (3e-9, 0)]
