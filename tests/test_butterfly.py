# ----------------------------------------------------------------------------
# test_butterfly.py
# Bitcell margins on half-cell curves with known squares
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from snapsense import butterfly
from snapsense.waveform import WaveformError

VDD = 1.8
HELD = np.linspace(0, VDD, 1801)
EDGE = 0.002


def step(held, at, high, low=0.0):
    """Free node of an ideal half cell: high below the trip, low above it."""
    return low + (high - low) * np.clip((at + EDGE / 2 - held) / EDGE, 0, 1)


def q_held(trip, high=VDD, low=0.0):
    return HELD, step(HELD, trip, high, low)


def qb_held(trip, high=VDD, low=0.0):
    return step(HELD, trip, high, low), HELD


def write_curve(path, q, qb):
    lines = [" v-sweep q qb"]
    lines += [f" {index * 1e-3:.6e} {a:.10e} {b:.10e}" for index, (a, b) in enumerate(zip(q, qb))]
    path.write_text("\n".join(lines) + "\n")


def write_bench(directory, read_trip=(0.6, 0.8), write_high=0.4, write_trip=0.5):
    write_curve(directory / "read_q.dat", *q_held(read_trip[0]))
    write_curve(directory / "read_qb.dat", *qb_held(read_trip[1]))
    write_curve(directory / "write_q.dat", *qb_held(write_trip, high=write_high))
    # mirror image of write_q: qb is pulled to write_high at most while q is low
    qb = step(HELD, write_trip, write_high)
    write_curve(directory / "write_qb.dat", HELD, qb)


# ----------------------------------------------------------------------------
# Read lobes
# ----------------------------------------------------------------------------

def test_known_lobes():
    # q = 0 lobe: min(0.6, 1.8 - 0.8), q = 1 lobe: min(1.8 - 0.6, 0.8)
    q0, q1 = butterfly.lobes(q_held(0.6), qb_held(0.8))
    assert q0 == pytest.approx(0.6, abs=0.005)
    assert q1 == pytest.approx(0.8, abs=0.005)


@pytest.mark.parametrize("trips, smaller, expected", [
    ((0.6, 0.8), 0, (0.6, 0.8)),
    ((0.9, 0.6), 1, (0.9, 0.6)),
])
def test_unequal_lobes_in_both_orders(tmp_path, trips, smaller, expected):
    lobes = butterfly.lobes(q_held(trips[0]), qb_held(trips[1]))
    assert lobes == pytest.approx(expected, abs=0.005)
    assert int(np.argmin(lobes)) == smaller

    write_bench(tmp_path, read_trip=trips)
    figures = butterfly.margins(tmp_path, VDD)
    assert figures["read_snm_mv"] == pytest.approx(600, abs=5)
    assert figures["read_snm_q0_mv"] == pytest.approx(1e3 * expected[0], abs=5)
    assert figures["read_snm_q1_mv"] == pytest.approx(1e3 * expected[1], abs=5)


def test_swapped_curves_lose_the_margin():
    lobes = butterfly.lobes(qb_held(0.8), q_held(0.6))
    assert min(lobes) < 0.05


def test_monostable_cell_has_a_negative_lobe():
    # the q = 0 state is lost when the other half trips below the read bump
    q0, q1 = butterfly.lobes(q_held(0.3), qb_held(1.6, low=0.5))
    assert q0 < 0 < q1


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

def test_known_write_margin(tmp_path):
    # the written side stands at 0.4 V against a trip at 0.6 V: 0.2 V a side
    write_bench(tmp_path)
    figures = butterfly.margins(tmp_path, VDD)
    assert figures["write_margin_q_mv"] == pytest.approx(200, abs=5)
    assert figures["write_margin_mv"] == pytest.approx(min(figures["write_margin_q_mv"],
                                                           figures["write_margin_qb_mv"]), abs=0.01)


def test_cell_that_cannot_be_written(tmp_path):
    write_bench(tmp_path, write_high=0.9)
    figures = butterfly.margins(tmp_path, VDD)
    assert figures["write_margin_q_mv"] < 0
    assert figures["write_margin_mv"] < 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "write_qb.dat").unlink()
    with pytest.raises(WaveformError, match="write_qb.dat"):
        butterfly.margins(tmp_path, VDD)
    assert butterfly.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_sweep_fails(tmp_path):
    write_bench(tmp_path)
    lines = (tmp_path / "read_q.dat").read_text().splitlines()
    (tmp_path / "read_q.dat").write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(WaveformError, match="held node q runs"):
        butterfly.margins(tmp_path, VDD)


def test_cut_row_fails(tmp_path):
    write_bench(tmp_path)
    lines = (tmp_path / "read_qb.dat").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    (tmp_path / "read_qb.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        butterfly.margins(tmp_path, VDD)


def test_main_prints_figures(tmp_path, capsys):
    write_bench(tmp_path)
    assert butterfly.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(600, abs=5)
    assert float(figures["write_margin_mv"]) == pytest.approx(200, abs=5)
