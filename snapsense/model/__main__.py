# ----------------------------------------------------------------------------
# __main__.py
# Model command bench at one corner
# ----------------------------------------------------------------------------

import json
import sys

import numpy as np

from snapsense import stimulus
from snapsense.model import bitline, failure, misdetect, sense, spice
from snapsense.waveform import WaveformError, first_crossing

BIASES = {"rbb": -0.3, "zbb": 0.0, "fbb": 0.3}
MID_SWING = 0.3e-9
CURVE_END = 1.2e-9


# ----------------------------------------------------------------------------
# Tables from the decks
# ----------------------------------------------------------------------------

def deck_file(name):
    return (spice.ROOT / "benches" / "model" / name).read_text()


def timing_params():
    return "\n".join([
        f".param wl_delay    = {stimulus.WL_DELAY:.6e}",
        f".param sense_delay = {stimulus.SENSE_DELAY:.6e}",
        f".param edge        = {stimulus.EDGE:.6e}",
    ])


def cell_tables(corner):
    spice.run(corner, "cell_current", "model: sram6t read current table", deck_file("cell_current.sp"))
    tables = {}
    for index, name in enumerate(BIASES):
        header, data = spice.table(corner, f"cell_current_{index}.dat", ["wordline", "cell_current"])
        tables[name] = bitline.cell_current_from_sweep(
            data[:, 0], data[:, header.index("wordline")], data[:, header.index("cell_current")])
    return tables


def capacitance_tables(corner):
    spice.run(corner, "bitline_charge", "model: bitline charge of column 0", deck_file("bitline_charge.sp"))
    tables = {}
    for index, name in enumerate(BIASES):
        header, data = spice.table(corner, f"bitline_charge_{index}.dat",
                                   ["time", "level", "into", "coupled"])
        time, level = data[:, 0], data[:, header.index("level")]
        tables[name] = (bitline.capacitance_from_ramps(time, level, data[:, header.index("into")]),
                        bitline.coupling_from_ramps(time, level, data[:, header.index("coupled")]))
    return tables


def transistor_read(corner):
    body = timing_params() + "\n" + deck_file("single_read.sp")
    spice.run(corner, "single_read", "model: one read of the drawn core", body)
    header, data = spice.table(corner, "single_read.dat", ["time", "wl", "sense", "bl", "blb"])
    time = data[:, 0]
    column = {name: data[:, header.index(name)] for name in ("wl", "sense", "bl", "blb")}
    half = corner.vdd / 2
    try:
        t_wl = first_crossing(time, column["wl"], half, rising=True, after=0.0)
        t_se = first_crossing(time, column["sense"], half, rising=True, after=0.0)
    except WaveformError as error:
        raise spice.SimulationError(f"single_read: {error}") from error
    if t_wl is None or t_se is None or t_se <= t_wl:
        raise spice.SimulationError("single_read: no wordline ahead of sense enable")
    keep = time <= t_se
    return {
        "time": time[keep] - t_wl,
        "differential": (column["blb"] - column["bl"])[keep],
        "sense_delay": t_se - t_wl,
    }


# ----------------------------------------------------------------------------
# The corner
# ----------------------------------------------------------------------------

def bias_name(bin_bias):
    return min(BIASES, key=lambda name: abs(BIASES[name] - bin_bias))


def main():
    corner = spice.corner_from_environment()
    bin_name = bias_name(corner.bin_bias)
    wordline = bitline.wordline_ramp(corner.vdd, stimulus.EDGE)
    t_start = -stimulus.EDGE / 2

    cells = cell_tables(corner)
    capacitances = capacitance_tables(corner)
    transistors = transistor_read(corner)

    # bitline differential, model against transistors
    t_se = transistors["sense_delay"]
    curves = {}
    for name in BIASES:
        capacitance, coupling = capacitances[name]
        curves[name] = bitline.discharge(cells[name], capacitance, wordline, corner.vdd,
                                         t_start, max(CURVE_END, t_se), coupling=coupling)
    model = curves[bin_name]
    at_se = {"model": model.differential_at(t_se),
             "transistors": float(np.interp(t_se, transistors["time"], transistors["differential"]))}
    at_mid = {"model": model.differential_at(MID_SWING),
              "transistors": float(np.interp(MID_SWING, transistors["time"], transistors["differential"]))}
    figures = {
        "dv_model_mv": 1000 * at_se["model"],
        "dv_transistor_mv": 1000 * at_se["transistors"],
        "dv_error_pct": abs(bitline.error_pct(at_se["model"], at_se["transistors"])),
        "dv_mid_model_mv": 1000 * at_mid["model"],
        "dv_mid_transistor_mv": 1000 * at_mid["transistors"],
        "dv_mid_error_pct": abs(bitline.error_pct(at_mid["model"], at_mid["transistors"])),
        "sense_delay_ps": 1e12 * t_se,
        "c_bl_ff": 1e15 * float(np.mean(capacitances[bin_name][0].value)),
        "c_coupling_ff": 1e15 * capacitances[bin_name][1],
        "cell_current_ua": 1e6 * cells[bin_name](corner.vdd, corner.vdd),
    }

    # read failure probability under each bias
    offsets, sigma_offset = sense.offset_sigma_mv(corner)
    window, sigma_noise = sense.noise_sigma_mv(corner)
    figures["sa_offset_sigma_mv"] = sigma_offset
    figures["sa_offset_mean_mv"] = float(np.mean(offsets))
    figures["sa_noise_estimate_mv"] = sigma_noise
    figures["noise_window_ps"] = 1e12 * window
    sigma = failure.sigma_total(sigma_offset, sigma_noise) / 1000
    delays = {}
    for name, curve in curves.items():
        dv = curve.differential_at(t_se)
        figures[f"dv_{name}_mv"] = 1000 * dv
        figures[f"fail_log10_{name}"] = failure.log10_q(dv / sigma)
        delay = failure.shortest_delay(curve.time, curve.differential, sigma, 0.0)
        if delay is None:
            raise spice.SimulationError(f"{name}: the differential never reaches the 1e-9 level")
        delays[name] = delay
        figures[f"sense_delay_min_ps_{name}"] = 1e12 * delay
    figures["sense_delay_min_ps"] = figures[f"sense_delay_min_ps_{bin_name}"]

    # corner misdetection, from the typical run, which holds every die
    if corner.process == "tt":
        figures.update(misdetect.figures(corner))

    record = {
        "corner": corner.name, "bin": bin_name, "vdd": corner.vdd, "temp": corner.temp,
        "sense_delay": t_se, "sigma_offset_mv": sigma_offset, "sigma_noise_mv": sigma_noise,
        "transistors": {"time": transistors["time"].tolist(),
                        "differential": transistors["differential"].tolist()},
        "model": {name: {"time": curve.time.tolist(), "differential": curve.differential.tolist()}
                  for name, curve in curves.items()},
        "figures": figures,
    }
    (corner.directory / "model.json").write_text(json.dumps(record))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, bitline.TableError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
