# ----------------------------------------------------------------------------
# test_macro_readout.py
# Macro read and march figures on synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import macro_synthetic
from macro_synthetic import VDD, grid
from snapsense import macro_readout, macro_stimulus, stimulus
from snapsense.waveform import Waveform, WaveformError

PLAN = macro_stimulus.READ_PLAN
READS = sum(1 for cycle in PLAN if not cycle.write)
BITS_READ = 8 * READS

# cycle index of each read
READ_CYCLES = [index for index, cycle in enumerate(PLAN) if not cycle.write]


def planted(base, worst, read, bit, step):
    """A read by bit table of unequal values with one worst at (read, bit)."""
    values = [[base + step * ((3 * number + 5 * index) % 7) for index in range(8)]
              for number in range(READS)]
    values[read][bit] = worst
    return values


# Unequal tables, each with its worst away from the first and last read
ACCESS = planted(0.9e-9, 1.37e-9, 2, 5, 20e-12)
CLK_TO_WL = [0.52e-9, 0.71e-9, 0.66e-9, 0.64e-9, 0.55e-9, 0.61e-9, 0.58e-9]
WL_TO_SE = planted(0.35e-9, 0.47e-9, 1, 6, 5e-12)
DIFFERENTIAL = planted(0.6, 0.21, 2, 2, 0.05)
KICK = planted(0.02, 0.09, 1, 4, 0.005)


def reversed_table(table):
    return [row[::-1] for row in table[::-1]]


def known(**changes):
    tables = dict(access=ACCESS, clk_to_wl=CLK_TO_WL, wl_to_se=WL_TO_SE, differential=DIFFERENTIAL,
                  kick=KICK)
    tables.update(changes)
    return tables


def figures_of(**tables):
    time, columns = macro_synthetic.read_wave(**tables)
    return macro_readout.read_figures(Waveform(time, columns), VDD)


def write_read(directory, time, columns, names=macro_readout.READ_SIGNALS, rows=None):
    macro_synthetic.write_wrdata(directory / "macro_read.dat", time, columns, names, rows)


def run(bench, directory, capsys):
    status = macro_readout.main([bench, "--dir", str(directory), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def skew_of(table, number):
    return max(table[number]) - min(table[number])


# ----------------------------------------------------------------------------
# Read figures
# ----------------------------------------------------------------------------

def test_known_figures(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    assert figures["bits_ok"] == BITS_READ
    assert figures["access_ns"] == pytest.approx(1.37, abs=1e-3)
    assert figures["clk_to_wl_ps"] == pytest.approx(710, abs=0.2)
    assert figures["wl_to_se_ps"] == pytest.approx(470, abs=0.2)
    assert figures["dv_se_mv"] == pytest.approx(210, abs=0.1)
    assert figures["se_skew_ps"] == pytest.approx(max(skew_of(WL_TO_SE, number) for number in range(READS))
                                                  * 1e12, abs=0.2)
    assert figures["kick_mv"] == pytest.approx(90, abs=0.1)
    lag = max(max(row) - min(row) for row in WL_TO_SE) + macro_synthetic.RAMP
    assert figures["wl_fall_after_se_ps"] == pytest.approx(lag * 1e12, abs=0.2)


def test_figures_of_even_tables():
    figures = figures_of()
    assert figures["bits_ok"] == BITS_READ
    assert figures["access"] == pytest.approx(1.0e-9, abs=1e-13)
    assert figures["clk_to_wl"] == pytest.approx(0.6e-9, abs=1e-13)
    assert figures["wl_to_se"] == pytest.approx(0.4e-9, abs=1e-13)
    assert figures["dv_se"] == pytest.approx(0.5, abs=1e-6)
    assert figures["se_skew"] == pytest.approx(0, abs=1e-13)
    assert figures["kick"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_in_both_orders(order):
    # every worst in the first read and bit, or in the last
    tables = dict(access=planted(0.9e-9, 1.37e-9, 0, 0, 20e-12), clk_to_wl=CLK_TO_WL[1:] + CLK_TO_WL[:1],
                  wl_to_se=planted(0.35e-9, 0.47e-9, 0, 0, 5e-12), differential=planted(0.6, 0.21, 0, 0, 0.05),
                  kick=planted(0.02, 0.09, 0, 0, 0.005))
    if order == "last":
        tables = {name: reversed_table(table) if isinstance(table[0], list) else table[::-1]
                  for name, table in tables.items()}
    assert tables["clk_to_wl"][0 if order == "first" else -1] == max(CLK_TO_WL)
    figures = figures_of(**tables)
    assert figures["access"] == pytest.approx(1.37e-9, abs=1e-13)
    assert figures["clk_to_wl"] == pytest.approx(0.71e-9, abs=1e-13)
    assert figures["wl_to_se"] == pytest.approx(0.47e-9, abs=1e-13)
    assert figures["dv_se"] == pytest.approx(0.21, abs=1e-6)
    assert figures["kick"] == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("latest", [0, 7])
def test_skew_with_the_latest_sense_enable_first_and_last(latest):
    wl_to_se = grid(0.40e-9, READS)
    wl_to_se[1] = [0.38e-9] * 8
    wl_to_se[1][latest] = 0.45e-9
    wl_to_se[1][7 - latest] = 0.36e-9
    wl_to_se[5][2] = 0.43e-9
    figures = figures_of(wl_to_se=wl_to_se)
    assert figures["se_skew"] == pytest.approx(90e-12, abs=1e-13)
    assert figures["wl_to_se"] == pytest.approx(0.45e-9, abs=1e-13)


def test_skew_is_taken_within_one_read():
    wl_to_se = [[(0.30e-9, 0.50e-9)[number % 2]] * 8 for number in range(READS)]
    figures = figures_of(wl_to_se=wl_to_se)
    assert figures["se_skew"] == pytest.approx(0, abs=1e-13)
    assert figures["wl_to_se"] == pytest.approx(0.50e-9, abs=1e-13)


def test_access_counts_from_the_clock_not_the_wordline():
    figures = figures_of(access=grid(1.2e-9, READS), clk_to_wl=[0.9e-9] * READS)
    assert figures["access"] == pytest.approx(1.2e-9, abs=1e-13)


def test_access_is_taken_where_dout_settles():
    # dout3 of the third read crosses near 1 ns, falls back and settles by 1.6 ns
    time, columns = macro_synthetic.read_wave(**known())
    number = 2
    t_clk = macro_synthetic.clock_rise(READ_CYCLES[number])
    back = (time > t_clk + 1.0e-9) & (time < t_clk + 1.6e-9)
    level = PLAN[READ_CYCLES[number]].bits[3]
    assert level != PLAN[READ_CYCLES[number - 1]].bits[3]
    columns["dout3"] = np.where(back, (0.8 - 0.6 * level) * VDD, columns["dout3"])
    figures = macro_readout.read_figures(Waveform(time, columns), VDD)
    assert figures["access"] == pytest.approx(1.55e-9, abs=0.06e-9)


def test_swapped_bitlines_give_a_negative_differential(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    for column in range(macro_stimulus.COLUMNS):
        columns[f"bl{column}"], columns[f"blb{column}"] = columns[f"blb{column}"], columns[f"bl{column}"]
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    assert figures["dv_se_mv"] == pytest.approx(-max(map(max, DIFFERENTIAL)) * 1e3, abs=0.1)


def test_unselected_columns_do_not_count():
    # each bit's neighbour column points the other way during every read
    time, columns = macro_synthetic.read_wave(**known())
    for index in READ_CYCLES:
        cycle = PLAN[index]
        window = (time > macro_synthetic.clock_rise(index)) & (time < macro_synthetic.clock_rise(index + 1))
        for bit in range(8):
            selected = 2 * bit + cycle.column
            other = 2 * bit + 1 - cycle.column
            columns[f"bl{other}"] = np.where(window, columns[f"blb{selected}"], columns[f"bl{other}"])
            columns[f"blb{other}"] = np.where(window, columns[f"bl{selected}"], columns[f"blb{other}"])
    figures = macro_readout.read_figures(Waveform(time, columns), VDD)
    assert figures["dv_se"] == pytest.approx(0.21, abs=1e-6)
    assert figures["kick"] == pytest.approx(0.09, abs=1e-6)


def wrong_after(stuck):
    """Bits that a dout left stuck in the reads of stuck gets wrong."""
    reads = [cycle.bits for cycle in PLAN if not cycle.write]
    wrong = 0
    for bit in range(8):
        level = 1 - reads[0][bit]
        for number, word in enumerate(reads):
            if (number, bit) not in stuck:
                level = word[bit]
            wrong += level != word[bit]
    return wrong


def test_wrong_bits_are_counted(tmp_path, capsys):
    # bit 3 stays in the second read, and bit 5 in the fourth, where both move
    stuck = {(1, 3), (3, 5)}
    assert wrong_after(stuck) >= 2
    time, columns = macro_synthetic.read_wave(**known(), stuck=stuck)
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    assert figures["bits_ok"] == BITS_READ - wrong_after(stuck)
    assert figures["access_ns"] == pytest.approx(1.37, abs=1e-3)
    assert figures["dv_se_mv"] == pytest.approx(210, abs=0.1)


def test_late_dout_is_a_wrong_bit():
    # bit 0 moves again in the second read
    access = [row[:] for row in ACCESS]
    access[0][0] = 11e-9
    figures = figures_of(**known(access=access))
    assert figures["bits_ok"] == BITS_READ - 1
    assert figures["access"] == pytest.approx(1.37e-9, abs=1e-13)


def test_dout_that_does_not_move_fails(tmp_path, capsys):
    # dout already holds the first read's word, so it has nothing to do
    time, columns = macro_synthetic.read_wave(**known(), dout_start=[0] * 8)
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_dout_that_never_moves_prints_bits_and_fails(tmp_path, capsys):
    stuck = {(number, bit) for number in range(READS) for bit in range(8)}
    time, columns = macro_synthetic.read_wave(**known(), stuck=stuck)
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures["bits_ok"] == BITS_READ - wrong_after(stuck)
    assert "access_ns" not in figures


# ----------------------------------------------------------------------------
# Writes, p-well and input timing
# ----------------------------------------------------------------------------

def test_write_ripple_and_input_figures(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    undriven = 100 * (VDD - macro_synthetic.UNDRIVEN_DIP) / VDD
    assert figures["write_undriven_min_pct"] == pytest.approx(undriven, abs=0.01)
    assert figures["write_driven_at_wl_mv"] == pytest.approx(0, abs=0.1)
    margin = (stimulus.T_HIGH + macro_synthetic.WORDLINE_FALL - macro_synthetic.WRITE_WORDLINE
              - macro_synthetic.CELL_FLIP)
    assert figures["write_margin_ns"] == pytest.approx(margin * 1e9, abs=1e-3)
    lead = macro_synthetic.ENABLE_DELAY - macro_synthetic.PRECHARGE_DELAY
    assert figures["write_enable_after_release_ps"] == pytest.approx(lead * 1e12, abs=0.2)
    lead = macro_synthetic.PRECHARGE_DELAY - macro_synthetic.RELEASE_DELAY
    assert figures["write_release_before_precharge_ps"] == pytest.approx(lead * 1e12, abs=0.2)
    assert figures["open_cell_min_mv"] == pytest.approx(VDD * 1e3, abs=0.1)
    assert figures["pwell_ripple_read_mv"] == pytest.approx(6, abs=0.01)
    assert figures["pwell_ripple_write_mv"] == pytest.approx(9, abs=0.01)
    assert figures["pwell_ripple_mv"] == pytest.approx(9, abs=0.01)
    assert figures["input_hold_ps"] == pytest.approx(macro_stimulus.HOLD * 1e12, abs=0.2)
    assert figures["input_setup_ps"] == pytest.approx(macro_stimulus.SETUP * 1e12, abs=0.2)
    settle = macro_stimulus.SETUP - macro_synthetic.DECODE - 0.4 * macro_synthetic.RAMP
    assert figures["setup_margin_ps"] == pytest.approx((macro_synthetic.WL_EN_DELAY + settle) * 1e12, abs=0.2)


def test_reads_set_the_ripple_where_they_dip_deeper():
    time, columns = macro_synthetic.read_wave(**known(), pwell_dip={False: 0.011, True: 0.004})
    ripple = macro_readout.ripple_figures(Waveform(time, columns), PLAN, VDD, stimulus.stop_time(PLAN))
    assert ripple["read"] == pytest.approx(0.011, abs=1e-6)
    assert ripple["write"] == pytest.approx(0.004, abs=1e-6)


def test_deeper_undriven_dip_lowers_the_write_figure():
    time, columns = macro_synthetic.read_wave(**known(), undriven_dip=0.5)
    writes = macro_readout.write_figures(Waveform(time, columns), PLAN, VDD)
    assert writes["undriven"] == pytest.approx(VDD - 0.5, abs=1e-6)


def test_a_cell_that_flips_after_the_wordline_has_a_negative_margin():
    flip = stimulus.T_HIGH + macro_synthetic.WORDLINE_FALL - macro_synthetic.WRITE_WORDLINE + 0.3e-9
    time, columns = macro_synthetic.read_wave(**known(), cell_flip=flip)
    writes = macro_readout.write_figures(Waveform(time, columns), PLAN, VDD)
    assert writes["margin"] == pytest.approx(-0.3e-9, abs=1e-12)


def test_a_cell_that_never_flips_has_a_negative_margin():
    time, columns = macro_synthetic.read_wave(**known(), cell_flip=30e-9)
    writes = macro_readout.write_figures(Waveform(time, columns), PLAN, VDD)
    assert writes["margin"] < -5e-9


def test_a_driver_that_overlaps_the_precharge_gives_negative_leads():
    time, columns = macro_synthetic.read_wave(**known())
    early = np.interp(time + 0.2e-9, time, columns["wen_b"])
    late = np.interp(time - 0.2e-9, time, columns["wen_b"])
    columns["wen_b"] = np.minimum(early, late)
    writes = macro_readout.write_figures(Waveform(time, columns), PLAN, VDD)
    assert writes["start"] == pytest.approx(-0.1e-9, abs=2e-12)
    assert writes["end"] == pytest.approx(-0.1e-9, abs=2e-12)


def test_a_read_that_upsets_its_cell_shows_in_the_open_cell_figure():
    time, columns = macro_synthetic.read_wave(**known())
    index = READ_CYCLES[0]
    row, column = PLAN[index].cells()[3]
    name = macro_readout.cell_name(row, column)
    t_clk = macro_synthetic.clock_rise(index)
    dip = (time > t_clk + 1e-9) & (time < t_clk + 1.2e-9)
    columns[name] = np.where(dip, 0.4 * columns[name], columns[name])
    least = macro_readout.open_cell_figures(Waveform(time, columns), PLAN, VDD)
    assert least == pytest.approx(0.4 * VDD, abs=1e-6)


def test_a_late_predecode_gives_a_negative_setup_margin():
    time, columns = macro_synthetic.read_wave(**known(), decode=2.0e-9)
    setup = macro_readout.setup_figures(Waveform(time, columns), PLAN, VDD)
    late = 2.0e-9 - macro_stimulus.SETUP + 0.4 * macro_synthetic.RAMP
    assert setup["margin"] == pytest.approx(macro_synthetic.WL_EN_DELAY - late, abs=1e-12)


# ----------------------------------------------------------------------------
# Broken reads
# ----------------------------------------------------------------------------

def fails(time, columns):
    with pytest.raises(WaveformError):
        macro_readout.read_figures(Waveform(time, columns), VDD)


def test_swapped_wordline_and_sense_enable_fail(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    columns["wl"], columns["se0"] = columns["se0"], columns["wl"]
    write_read(tmp_path, time, columns)
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_sense_enable_ahead_of_the_wordline_fails():
    wl_to_se = [row[:] for row in WL_TO_SE]
    wl_to_se[1][3] = -0.2e-9
    time, columns = macro_synthetic.read_wave(**known(wl_to_se=wl_to_se))
    with pytest.raises(WaveformError, match="ahead of the wordline"):
        macro_readout.read_figures(Waveform(time, columns), VDD)


def test_inverted_sense_enable_fails():
    time, columns = macro_synthetic.read_wave(**known())
    columns["se3"] = VDD - columns["se3"]
    fails(time, columns)


def test_missing_sense_enable_fails():
    time, columns = macro_synthetic.read_wave(**known())
    window = (time > macro_synthetic.clock_rise(READ_CYCLES[1])) & (time < macro_synthetic.clock_rise(READ_CYCLES[2]))
    columns["se5"][window] = 0
    fails(time, columns)


def test_sense_enable_in_a_write_is_an_extra_read():
    time, columns = macro_synthetic.read_wave(**known())
    t_clk = macro_synthetic.clock_rise(2)
    pulse = (time > t_clk + 1e-9) & (time < t_clk + 2e-9)
    columns["se0"] = np.where(pulse, VDD, columns["se0"])
    with pytest.raises(WaveformError, match=f"{READS + 1} reads, the plan has {READS}"):
        macro_readout.read_figures(Waveform(time, columns), VDD)


def test_missing_clock_cycle_fails():
    time, columns = macro_synthetic.read_wave(**known())
    window = (time > macro_synthetic.clock_rise(3) - 1e-9) & (time < macro_synthetic.clock_fall(3) + 1e-9)
    columns["clk"][window] = 0
    fails(time, columns)


def test_wrong_address_fails():
    time, columns = macro_synthetic.read_wave(**known())
    columns["a0"] = VDD - columns["a0"]
    fails(time, columns)


def test_write_enable_high_in_a_read_fails():
    time, columns = macro_synthetic.read_wave(**known())
    columns["we"] = np.full_like(time, VDD)
    fails(time, columns)


def test_expected_bits_off_the_plan_fail():
    time, columns = macro_synthetic.read_wave(**known())
    columns["expect2"] = VDD - columns["expect2"]
    fails(time, columns)


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

def test_truncated_file_fails(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    write_read(tmp_path, time, columns, rows=len(time) - 10)
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_garbled_field_fails(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    write_read(tmp_path, time, columns)
    path = tmp_path / "macro_read.dat"
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    fields[20] = fields[20].replace("e", "x", 1)
    lines[1500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_missing_column_fails(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    write_read(tmp_path, time, columns, [name for name in macro_readout.READ_SIGNALS if name != "blb9"])
    status, figures = run("read", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_missing_file_fails(tmp_path, capsys):
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


def test_wrapped_and_bare_names_read_alike(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**known())
    path = tmp_path / "macro_read.dat"
    header = "time " + " ".join(f"v({name})" for name in macro_readout.READ_SIGNALS)
    data = np.column_stack([time] + [columns[name] for name in macro_readout.READ_SIGNALS])
    path.write_text("\n".join([header] + [" ".join(f"{value:.10e}" for value in row) for row in data]) + "\n")
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    assert figures["access_ns"] == pytest.approx(1.37, abs=1e-3)


def test_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        macro_readout.main(["read", "--dir", str(tmp_path)])


# ----------------------------------------------------------------------------
# March bits
# ----------------------------------------------------------------------------

def write_march(directory, rows=None, **changes):
    time, columns = macro_synthetic.march_wave(**changes)
    macro_synthetic.write_wrdata(directory / "macro_march.dat", time, columns,
                                 macro_readout.MARCH_SIGNALS, rows)
    return time, columns


def test_march_all_bits(tmp_path, capsys):
    write_march(tmp_path)
    status, figures = run("march", tmp_path, capsys)
    assert status == 0
    assert figures == {"bits_ok": 512}


def test_march_counts_wrong_bits(tmp_path, capsys):
    write_march(tmp_path, wrong={(0, 0), (17, 4), (40, 4), (63, 7)})
    status, figures = run("march", tmp_path, capsys)
    assert status == 0
    assert figures == {"bits_ok": 508}


def test_march_truncated_fails(tmp_path, capsys):
    time, _ = macro_synthetic.march_wave()
    write_march(tmp_path, rows=len(time) // 2)
    status, figures = run("march", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_march_read_with_write_enable_high_fails():
    time, columns = macro_synthetic.march_wave()
    # the last read of the plan taken for a write
    t_clk = macro_synthetic.clock_rise(127)
    window = (time > t_clk - 3e-9) & (time < t_clk + 3e-9)
    columns["we"][window] = VDD
    with pytest.raises(WaveformError, match="63 reads, the plan has 64"):
        macro_readout.march_figures(Waveform(time, columns), VDD)


def test_march_garbled_field_fails(tmp_path, capsys):
    write_march(tmp_path)
    path = tmp_path / "macro_march.dat"
    lines = path.read_text().splitlines()
    fields = lines[9000].split()
    fields[5] = "nan"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures = run("march", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ----------------------------------------------------------------------------
# Timer figures: the pair of bit 0 alone
# ----------------------------------------------------------------------------

def timer_tables(other=(0.05, 0.9e-9)):
    """The testbench's one read, of bit 0 with 230 mV at a se 410 ps after
    the wordline; the other bits carry the differential and se of other,
    which the timer file leaves out."""
    reads = len(macro_stimulus.TIMER_PLAN)
    differential = grid(other[0], reads)
    wl_to_se = grid(other[1], reads)
    differential[0][0] = 0.23
    wl_to_se[0][0] = 0.41e-9
    return dict(plan=macro_stimulus.TIMER_PLAN, differential=differential, wl_to_se=wl_to_se)


@pytest.mark.parametrize("other", [(0.05, 0.9e-9), (1.5, 0.1e-9)])
def test_timer_reads_bit_zero_alone(tmp_path, capsys, other):
    time, columns = macro_synthetic.read_wave(**timer_tables(other))
    macro_synthetic.write_wrdata(tmp_path / "timer.dat", time, columns, macro_readout.TIMER_SIGNALS)
    status, figures = run("timer", tmp_path, capsys)
    assert status == 0
    assert figures["bits_ok"] == 1
    assert figures["dv_se_mv"] == pytest.approx(230, abs=0.1)
    assert figures["wl_to_se_ps"] == pytest.approx(410, abs=0.2)


def test_timer_swapped_bitlines_give_a_negative_differential(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**timer_tables())
    column = macro_stimulus.physical_column(0, macro_stimulus.TIMER_PLAN[0].column)
    columns[f"bl{column}"], columns[f"blb{column}"] = columns[f"blb{column}"], columns[f"bl{column}"]
    macro_synthetic.write_wrdata(tmp_path / "timer.dat", time, columns, macro_readout.TIMER_SIGNALS)
    status, figures = run("timer", tmp_path, capsys)
    assert status == 0
    assert figures["dv_se_mv"] < 0


def test_timer_truncated_fails(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**timer_tables())
    macro_synthetic.write_wrdata(tmp_path / "timer.dat", time, columns, macro_readout.TIMER_SIGNALS,
                                 rows=len(time) * 3 // 4)
    status, figures = run("timer", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_timer_missing_column_fails(tmp_path, capsys):
    time, columns = macro_synthetic.read_wave(**timer_tables())
    names = [name for name in macro_readout.TIMER_SIGNALS if name != "blb1"]
    macro_synthetic.write_wrdata(tmp_path / "timer.dat", time, columns, names)
    status, figures = run("timer", tmp_path, capsys)
    assert status == 1
    assert figures == {}
