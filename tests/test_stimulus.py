# ----------------------------------------------------------------------------
# test_stimulus.py
# March order, input timing and the committed stimulus files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from snapsense import stimulus

BENCHES = Path(__file__).parent.parent / "benches"


def test_march_reads_every_cell_in_both_patterns():
    plan = stimulus.march_plan()
    reads = [(cycle.row, cycle.column, cycle.bit) for cycle in plan if not cycle.write]
    assert len(reads) == 64
    for inverse in (False, True):
        for row in range(stimulus.ROWS):
            for column in range(stimulus.COLUMNS):
                assert (row, column, stimulus.checkerboard(row, column, inverse)) in reads


def test_march_reads_follow_opposite_write_in_same_column():
    plan = stimulus.march_plan()
    following_write = 0
    for previous, cycle in zip(plan, plan[1:]):
        if cycle.write or not previous.write:
            continue
        following_write += 1
        assert previous.column == cycle.column
        assert previous.bit != cycle.bit
    assert following_write == 60


def test_march_reads_only_written_cells():
    state = stimulus.march_initial()
    written = set()
    for cycle in stimulus.march_plan():
        if cycle.write:
            state[(cycle.row, cycle.column)] = cycle.bit
            written.add((cycle.row, cycle.column))
        else:
            assert (cycle.row, cycle.column) in written
            assert state[(cycle.row, cycle.column)] == cycle.bit


def test_inputs_change_only_while_clock_is_low():
    signals = stimulus.signals_for(stimulus.march_plan())
    clock = signals["clk"].changes
    for name in ("we", "din", "csel"):
        for when, _ in signals[name].changes[1:]:
            level = [level for change, level in clock if change <= when][-1]
            assert level == 0, f"{name} changes at {when:.4g} s with clk high"


def test_write_enable_held_into_precharge():
    plan = stimulus.march_plan()
    signals = stimulus.signals_for(plan)
    falls = [when for when, level in signals["we"].changes if level == 0 and when > 0]
    for when in falls:
        offset = (when - stimulus.T_FIRST_CYCLE) % stimulus.T_CYCLE
        assert offset == pytest.approx(stimulus.INPUT_CHANGE)


def test_ripple_phases_place_edges_at_sense_and_between():
    wordline = stimulus.WL_DELAY + stimulus.EDGE / 2
    sense = wordline + stimulus.SENSE_DELAY
    half = stimulus.RIPPLE_EDGE / 2
    delays = stimulus.ripple_delays()
    rising = [(delay + half) % stimulus.RIPPLE_PERIOD for delay in delays]
    falling = [(delay + half + stimulus.RIPPLE_PERIOD / 2) % stimulus.RIPPLE_PERIOD for delay in delays]
    assert rising[0] == pytest.approx((wordline + sense) / 2)
    assert falling[1] == pytest.approx((wordline + sense) / 2)
    assert rising[2] == pytest.approx(sense)
    assert falling[3] == pytest.approx(sense)


def test_idle_circuit_only_calibrates_before_start():
    signals = stimulus.signals_for([])
    for name, signal in signals.items():
        if name in ("rst_n", "cal", "win"):
            continue
        assert signal.changes == [(0.0, 0)], f"{name} moves in the idle stimulus"
    cal_fall = [when for when, level in signals["cal"].changes if level == 0 and when > 0]
    assert cal_fall == [stimulus.CAL_FALL]
    assert stimulus.CAL_FALL + stimulus.EDGE < stimulus.T_IDLE_BIAS_CHECK < stimulus.T_IDLE_START
    assert stimulus.WIN_FALL < stimulus.T_IDLE_START
    assert stimulus.stop_time([]) == stimulus.T_IDLE_START


def test_constant_input_is_a_dc_source():
    lines = stimulus.format_pwl("we", stimulus.Signal())
    assert lines[0] == "vwe we_drive 0 0"
    assert lines[1] == f"rwe we_drive we {stimulus.SOURCE_OHMS}"


def test_overlapping_changes_are_refused():
    signal = stimulus.Signal()
    signal.set(1e-9, 1)
    with pytest.raises(ValueError):
        signal.set(1.05e-9, 0)


@pytest.mark.parametrize("name", sorted(stimulus.INCLUDES))
def test_committed_includes_are_current(tmp_path, name):
    cycles, initial, ripple_phases = stimulus.INCLUDES[name]
    path = tmp_path / f"{name}_stimulus.inc"
    stimulus.write_include(path, cycles, initial(), "python3 -m snapsense.stimulus", ripple_phases)
    assert path.read_text() == (BENCHES / path.name).read_text()
