# ----------------------------------------------------------------------------
# butterfly.py
# Bitcell noise margins from half-cell curves
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from snapsense.waveform import WaveformError, read_table

ROOT2 = np.sqrt(2.0)
GRID = 4001


def load_curve(path, held, vdd):
    """Read a DC sweep written by wrdata and return (q, qb) arrays.

    The held node must run from 0 to vdd in rising steps, so that a sweep cut
    short or a file from another bench is refused.
    """
    header, data = read_table(path, ["q", "qb"])
    q, qb = data[:, header.index("q")], data[:, header.index("qb")]
    forced = q if held == "q" else qb
    if np.any(np.diff(forced) <= 0):
        raise WaveformError(f"{path}: held node {held} does not rise")
    tolerance = 0.01 * vdd
    if forced[0] > tolerance or forced[-1] < vdd - tolerance:
        raise WaveformError(f"{path}: held node {held} runs from {forced[0]:.3g} to {forced[-1]:.3g} V,"
                            f" expected 0 to {vdd:.3g} V")
    return q, qb


def rotated(q, qb):
    """Curve in axes turned by 45 degrees: t across the diagonal, s along it, t rising."""
    t = (qb - q) / ROOT2
    s = (qb + q) / ROOT2
    order = np.argsort(t)
    t, s = t[order], s[order]
    if np.any(np.diff(t) <= 0):
        raise WaveformError("half-cell curve is not monotonic")
    return t, s


def lobes(q_held, qb_held):
    """Signed sides of the largest squares in the two lobes of a butterfly.

    q_held is the curve qb(q) taken with q held, qb_held the curve q(qb) with
    qb held, each as a (q, qb) pair of arrays. The result is (q0, q1): the lobe
    around the state q = 0 (upper left, qb high) and the one around q = 1. A
    lobe that has closed comes out negative, by the closest approach of the
    two curves on its side. The lobes are split at the diagonal q = qb.
    """
    t_forward, s_forward = rotated(*q_held)
    t_backward, s_backward = rotated(*qb_held)
    low = max(t_forward[0], t_backward[0])
    high = min(t_forward[-1], t_backward[-1])
    if not low < 0 < high:
        raise WaveformError("half-cell curves do not overlap across the diagonal")
    t = np.linspace(low, high, GRID)
    gap = np.interp(t, t_forward, s_forward) - np.interp(t, t_backward, s_backward)
    q0 = np.max(gap[t >= 0]) / ROOT2
    q1 = np.max(-gap[t <= 0]) / ROOT2
    return float(q0), float(q1)


def margins(directory, vdd):
    """Read static noise margin and write margin from the bitcell bench's files.

    The write margin of a side is the closest approach of the curves where
    the old state's lobe was, with that side's bitline at 0 V. It is negative
    when the old state survives, so the cell cannot be written.
    """
    directory = Path(directory)
    read_q = load_curve(directory / "read_q.dat", "q", vdd)
    read_qb = load_curve(directory / "read_qb.dat", "qb", vdd)
    write_q = load_curve(directory / "write_q.dat", "qb", vdd)
    write_qb = load_curve(directory / "write_qb.dat", "q", vdd)

    snm_q0, snm_q1 = lobes(read_q, read_qb)
    _, old_q1 = lobes(read_q, write_q)
    old_q0, _ = lobes(write_qb, read_qb)
    return {
        "read_snm_mv": 1e3 * min(snm_q0, snm_q1),
        "read_snm_q0_mv": 1e3 * snm_q0,
        "read_snm_q1_mv": 1e3 * snm_q1,
        "write_margin_mv": 1e3 * min(-old_q1, -old_q0),
        "write_margin_q_mv": -1e3 * old_q1,
        "write_margin_qb_mv": -1e3 * old_q0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="bitcell read and write margins")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    if arguments.vdd != arguments.vdd:
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        figures = margins(arguments.dir, arguments.vdd)
    except WaveformError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
