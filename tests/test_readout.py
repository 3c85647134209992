# ----------------------------------------------------------------------------
# test_readout.py
# Read access, differential and march bits on synthetic waveforms
# ----------------------------------------------------------------------------

import pytest

import synthetic
from snapsense import readout, stimulus
from snapsense.waveform import WaveformError

ACCESSES = [1.0e-9, 0.8e-9, 1.3e-9, 0.7e-9, 0.9e-9]
DIFFERENTIALS = [0.25, 0.20, 0.14, 0.30, 0.22]


def write_phases(directory, accesses=ACCESSES, differentials=DIFFERENTIALS, rows=None,
                 swap=None):
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, accesses, differentials)
    if swap:
        columns[swap[0]], columns[swap[1]] = columns[swap[1]], columns[swap[0]]
    for phase in range(readout.READ_PHASES):
        synthetic.write_wrdata(directory / f"read_phase{phase}.dat", time, columns,
                               readout.READ_SIGNALS, rows)


def run(bench, directory, capsys):
    status = readout.main([bench, "--dir", str(directory), "--vdd", str(synthetic.VDD)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Read figures
# ----------------------------------------------------------------------------

def test_known_access_and_differential(tmp_path, capsys):
    write_phases(tmp_path)
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    # the warm-up read sets dout and has no access figure
    assert figures["access_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["dv_bl_mv"] == pytest.approx(140, abs=2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    accesses = [1.0e-9] + [0.6e-9, 1.5e-9, 0.9e-9, 1.1e-9][::order]
    differentials = [0.3] + [0.12, 0.28, 0.2, 0.25][::order]
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, accesses, differentials)
    wave = readout.load_columns(time, columns)
    access, differential, _ = readout.read_figures([wave], synthetic.VDD)
    assert access == pytest.approx(1.5e-9, abs=20e-12)
    assert differential == pytest.approx(0.12, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_kick_in_both_orders(order):
    kicks = [0.02] + [0.05, 0.19, 0.0, 0.11][::order]
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS, kicks=kicks)
    wave = readout.load_columns(time, columns)
    _, differential, kick = readout.read_figures([wave], synthetic.VDD)
    assert kick == pytest.approx(0.19, abs=0.002)
    assert differential == pytest.approx(0.14, abs=0.002)


def test_no_kick_reads_zero():
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS)
    wave = readout.load_columns(time, columns)
    _, _, kick = readout.read_figures([wave], synthetic.VDD)
    assert kick == pytest.approx(0, abs=1e-6)


def test_worst_over_phases(tmp_path):
    slow = [1.0e-9, 0.8e-9, 2.1e-9, 0.7e-9, 0.9e-9]
    waves = []
    for accesses in (ACCESSES, slow):
        time, columns = synthetic.read_wave(stimulus.READ_PLAN, accesses, DIFFERENTIALS)
        waves.append(readout.load_columns(time, columns))
    for order in (waves, waves[::-1]):
        access, _, _ = readout.read_figures(order, synthetic.VDD)
        assert access == pytest.approx(2.1e-9, abs=20e-12)


def test_swapped_bitlines_give_negative_differential(tmp_path, capsys):
    write_phases(tmp_path, swap=("bl0", "blb0"))
    status, figures = run("read", tmp_path, capsys)
    assert status == 0
    assert figures["dv_bl_mv"] < -100


def test_wrong_bit_fails(tmp_path, capsys):
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS)
    columns["dout"] = synthetic.VDD - columns["dout"]
    for phase in range(readout.READ_PHASES):
        synthetic.write_wrdata(tmp_path / f"read_phase{phase}.dat", time, columns,
                               readout.READ_SIGNALS)
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


def test_dout_that_does_not_move_fails():
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS)
    # dout crosses only after the clock has fallen
    late = [1.0e-9, 12e-9, 1.3e-9, 0.7e-9, 0.9e-9]
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, late, DIFFERENTIALS)
    with pytest.raises(WaveformError):
        readout.read_figures([readout.load_columns(time, columns)], synthetic.VDD)


def test_swapped_sense_edge_is_not_a_read(tmp_path):
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS)
    columns["se"] = synthetic.VDD - columns["se"]
    with pytest.raises(WaveformError):
        readout.read_figures([readout.load_columns(time, columns)], synthetic.VDD)


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

def test_truncated_file_fails(tmp_path, capsys):
    write_phases(tmp_path, rows=15000)
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


def test_missing_phase_fails(tmp_path, capsys):
    write_phases(tmp_path)
    (tmp_path / "read_phase3.dat").unlink()
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


def test_garbled_line_fails(tmp_path, capsys):
    write_phases(tmp_path)
    path = tmp_path / "read_phase2.dat"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    time, columns = synthetic.read_wave(stimulus.READ_PLAN, ACCESSES, DIFFERENTIALS)
    names = [name for name in readout.READ_SIGNALS if name != "dout"]
    for phase in range(readout.READ_PHASES):
        synthetic.write_wrdata(tmp_path / f"read_phase{phase}.dat", time, columns, names)
    status, _ = run("read", tmp_path, capsys)
    assert status == 1


# ----------------------------------------------------------------------------
# March bits
# ----------------------------------------------------------------------------

def march_columns(errors=()):
    plan = stimulus.march_plan()
    reads = sum(1 for cycle in plan if not cycle.write)
    time, columns = synthetic.read_wave(plan, [0.8e-9] * reads, [0.2] * reads)
    if errors:
        # flip dout after the chosen reads, up to the next read's wordline
        read_starts = [stimulus.T_FIRST_CYCLE + index * stimulus.T_CYCLE
                       for index, cycle in enumerate(plan) if not cycle.write]
        for number in errors:
            window = (time > read_starts[number] + 5e-9) & (time < read_starts[number] + 12e-9)
            columns["dout"][window] = synthetic.VDD - columns["dout"][window]
    return time, columns


def test_march_all_bits(tmp_path, capsys):
    time, columns = march_columns()
    synthetic.write_wrdata(tmp_path / "march.dat", time, columns, readout.MARCH_SIGNALS)
    status, figures = run("march", tmp_path, capsys)
    assert status == 0
    assert figures["bits_ok"] == 64


def test_march_counts_wrong_bits(tmp_path, capsys):
    time, columns = march_columns(errors=(0, 17, 63))
    synthetic.write_wrdata(tmp_path / "march.dat", time, columns, readout.MARCH_SIGNALS)
    status, figures = run("march", tmp_path, capsys)
    assert status == 0
    assert figures["bits_ok"] == 61


def test_march_truncated_fails(tmp_path, capsys):
    time, columns = march_columns()
    synthetic.write_wrdata(tmp_path / "march.dat", time, columns, readout.MARCH_SIGNALS,
                           rows=len(time) // 2)
    status, _ = run("march", tmp_path, capsys)
    assert status == 1


def test_march_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        readout.main(["march", "--dir", str(tmp_path)])
