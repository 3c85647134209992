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
WINDOWS = {name: macro_stimulus.INCLUDES[name][2] for name in PLANS}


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


def read_back(plan, cells, address=lambda value: value, lanes=tuple(range(BITS))):
    """The words that a plan reads from a macro whose address lines pass
    through address and whose din lane k carries the plan's bit lanes[k]."""
    cells = dict(cells)
    words = []
    for cycle in plan:
        row, column = macro_stimulus.split(address(cycle.address))
        places = [(row, physical_column(bit, column)) for bit in range(BITS)]
        if cycle.write:
            cells.update(zip(places, [cycle.bits[lane] for lane in lanes]))
        else:
            words.append(tuple(cells[place] for place in places))
    return words


def stuck_line(line, level):
    return lambda value: (value & ~(1 << line)) | (level << line)


def swapped_lines(first, second):
    def address(value):
        one, other = (value >> first) & 1, (value >> second) & 1
        value &= ~((1 << first) | (1 << second))
        return value | (one << second) | (other << first)
    return address


@pytest.fixture(scope="module")
def includes(tmp_path_factory):
    directory = tmp_path_factory.mktemp("stimulus")
    macro_stimulus.main([str(directory)])
    return {name: (directory / f"{name}_stimulus.inc").read_text() for name in PLANS}


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def test_cycle_counts():
    assert len(macro_stimulus.READ_PLAN) == 11
    assert len(reads_of(macro_stimulus.READ_PLAN)) == 7
    assert len(macro_stimulus.IDD_PLAN) == 4
    march = macro_stimulus.march_plan()
    assert len(march) == 128
    assert len(reads_of(march)) == 64
    assert sum(len(cycle.bits) for cycle in reads_of(march)) == 512
    assert stimulus.stop_time(macro_stimulus.READ_PLAN) == pytest.approx(300e-9)
    assert stimulus.stop_time(macro_stimulus.IDD_PLAN) == pytest.approx(160e-9)
    assert stimulus.stop_time(march) == pytest.approx(2640e-9)


def test_read_plan_order():
    order = [(cycle.write, cycle.row, cycle.column) for cycle in macro_stimulus.READ_PLAN]
    assert order == [(True, 0, 0), (True, 0, 1), (True, 15, 1), (True, 15, 0),
                     (False, 0, 0), (False, 0, 1), (False, 15, 1), (False, 15, 0),
                     (False, 12, 1), (False, 5, 0), (False, 10, 0)]


def test_idd_words_follow_the_physical_checkerboard():
    for cycle in macro_stimulus.IDD_PLAN:
        for bit, level in enumerate(cycle.bits):
            assert level == stimulus.checkerboard(cycle.row, 2 * bit + cycle.column)
        assert len(set(cycle.bits)) == 1


@pytest.mark.parametrize("name", ["macro_read", "macro_march"])
def test_words_hold_their_address_data(name):
    plan, cells = PLANS[name]
    inverse = [cells[cycle.cells()[0]] == cycle.bits[0] for cycle in plan]
    for cycle in plan:
        assert cycle.bits in (macro_stimulus.word_bits(cycle.address),
                              macro_stimulus.word_bits(cycle.address, inverse=True))
    values = {macro_stimulus.word_bits(address) for address in range(32)}
    assert len(values) == 32


def test_written_words_differ_across_bits_and_words():
    words = [cycle.bits for cycle in macro_stimulus.READ_PLAN if cycle.write]
    assert len(set(words)) == 4
    assert all(sum(word) == 4 for word in words)
    lanes = {tuple(word[bit] for word in words) for bit in range(BITS)}
    assert len(lanes) == BITS


def test_read_plan_reads_back_its_words():
    plan, cells = PLANS["macro_read"]
    assert read_back(plan, cells) == [cycle.bits for cycle in reads_of(plan)]


@pytest.mark.parametrize("line", range(macro_stimulus.ADDRESS_BITS))
@pytest.mark.parametrize("level", [0, 1])
def test_a_stuck_address_line_changes_the_read_back(line, level):
    plan, cells = PLANS["macro_read"]
    assert read_back(plan, cells, stuck_line(line, level)) != read_back(plan, cells)


@pytest.mark.parametrize("first, second", [(first, second) for first in range(5) for second in range(first + 1, 5)])
def test_swapped_address_lines_change_the_read_back(first, second):
    plan, cells = PLANS["macro_read"]
    assert read_back(plan, cells, swapped_lines(first, second)) != read_back(plan, cells)


@pytest.mark.parametrize("first, second", [(first, second) for first in range(BITS) for second in range(first + 1, BITS)])
def test_swapped_data_lanes_change_the_read_back(first, second):
    plan, cells = PLANS["macro_read"]
    lanes = list(range(BITS))
    lanes[first], lanes[second] = second, first
    assert read_back(plan, cells, lanes=tuple(lanes)) != read_back(plan, cells)


def test_a_decoder_that_ignores_the_row_changes_the_read_back():
    plan, cells = PLANS["macro_read"]
    assert read_back(plan, cells, lambda value: value & 1) != read_back(plan, cells)


def test_every_write_of_the_read_plan_flips_all_its_cells():
    flipped = replay(macro_stimulus.READ_PLAN, macro_stimulus.read_initial())
    assert flipped == [BITS] * 4


def test_every_idd_dout_bit_toggles():
    words = [cycle.bits for cycle in reads_of(macro_stimulus.IDD_PLAN)]
    assert words == [(0,) * BITS, (1,) * BITS, (0,) * BITS, (1,) * BITS]


@pytest.mark.parametrize("name", PLANS)
def test_sense_latches_start_opposite_to_the_first_read(name):
    plan, _ = PLANS[name]
    first = reads_of(plan)[0]
    lines = macro_stimulus.sense_latches(plan, BITS)
    for bit, line in enumerate(lines):
        level = stimulus.spice_value(1 - first.bits[bit])
        assert line.startswith(f".ic v(xdut.xcore{bit}.xsa_q)={level} ")


def test_idd_plan_only_reads_its_preloaded_cells():
    plan, cells = PLANS["macro_idd"]
    assert not any(cycle.write for cycle in plan)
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
        address = 2 * row + column % 2
        bit = column // 2
        assert bits == [macro_stimulus.word_bits(address)[bit], 1 - macro_stimulus.word_bits(address)[bit]]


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
        assert previous.bits != cycle.bits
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


@pytest.mark.parametrize("name", ["macro_idd", "macro_march"])
def test_inputs_change_only_while_clock_is_low(name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan)
    inputs = [name for name in macro_stimulus.INPUTS if name not in ("clk", "rst_n", "cal", "win")]
    for input_name in inputs:
        for when, _ in signal[input_name].changes[1:]:
            assert level_at(signal["clk"], when) == 0
            offset = (when - stimulus.T_FIRST_CYCLE) % stimulus.T_CYCLE
            assert offset == pytest.approx(stimulus.INPUT_CHANGE)


def test_read_inputs_change_at_both_edges_of_their_window():
    plan = macro_stimulus.READ_PLAN
    signal = macro_stimulus.signals_for(plan, windows=True)
    offsets = {macro_stimulus.HOLD, macro_stimulus.DISTURB, stimulus.T_CYCLE - macro_stimulus.SETUP}
    inputs = [name for name in macro_stimulus.INPUTS if name not in ("clk", "rst_n", "cal", "win")]
    for input_name in inputs:
        changes = [when for when, _ in signal[input_name].changes[1:]]
        for index in range(len(plan)):
            start = stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
            assert any(when == pytest.approx(start + macro_stimulus.HOLD) for when in changes)
            assert any(when == pytest.approx(start - macro_stimulus.SETUP) for when in changes)
        for when in changes:
            offset = (when - stimulus.T_FIRST_CYCLE) % stimulus.T_CYCLE
            assert any(offset == pytest.approx(allowed) for allowed in offsets)


def test_read_inputs_hold_their_cycle_inside_the_window():
    plan = macro_stimulus.READ_PLAN
    signal = macro_stimulus.signals_for(plan, windows=True)
    for index, cycle in enumerate(plan):
        start = stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
        levels = macro_stimulus.input_levels(cycle)
        for when in (start - macro_stimulus.SETUP + stimulus.EDGE, start + macro_stimulus.HOLD - 1e-12):
            for name, level in levels.items():
                assert level_at(signal[name], when) == level


@pytest.mark.parametrize("name", ["macro_idd", "macro_march"])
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
    signal = macro_stimulus.signals_for(plan, windows=True)
    starts = [stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
              for index, cycle in enumerate(plan) if not cycle.write]
    for bit in range(BITS):
        changes = signal[f"expect{bit}"].changes[1:]
        assert all(any(when == pytest.approx(start) for start in starts) for when, _ in changes)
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
    signal = macro_stimulus.signals_for(plan, WINDOWS[name])
    for input_name in macro_stimulus.INPUTS:
        points = pwl_levels(includes[name], input_name)
        expected = [(when, stimulus.spice_value(1 - level)) for when, level in signal[input_name].points()]
        assert [level for _, level in points] == [level for _, level in expected]
        assert [when for when, _ in points] == pytest.approx([when for when, _ in expected], abs=1e-15)
    assert pwl_levels(includes[name], "clk")[0] == (0.0, "{vdd}")


@pytest.mark.parametrize("name", PLANS)
def test_expected_bits_are_plain_references(includes, name):
    plan, _ = PLANS[name]
    signal = macro_stimulus.signals_for(plan, WINDOWS[name])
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
    lines = [line for line in includes[name].splitlines() if line.startswith(".ic v(xdut.xcol")]
    assert len(lines) == ROWS * COLUMNS
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = f"xdut.xcol{column}.xr{row}"
            bit = cells[(row, column)]
            assert f".ic v({node}.q)={stimulus.spice_value(bit)}" in lines


def test_timer_cells_hold_both_nodes(tmp_path):
    macro_stimulus.main([str(tmp_path)])
    lines = [line for line in (tmp_path / "timer_stimulus.inc").read_text().splitlines()
             if line.startswith(".ic v(xdut.xcol")]
    assert len(lines) == ROWS * 2 and all(".qb)=" in line for line in lines)


@pytest.mark.parametrize("name", PLANS)
def test_operating_point_starts_at_gmin_stepping(includes, name):
    assert ".option noopiter" in includes[name].splitlines()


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
