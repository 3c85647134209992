# ----------------------------------------------------------------------------
# __main__.py
# Model command bench at one corner
# ----------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

import numpy as np

from snapsense import stimulus
from snapsense.model import bitline, failure, sense, spice, timer
from snapsense.waveform import WaveformError, first_crossing

BIASES = {"rbb": -0.3, "zbb": 0.0, "fbb": 0.3}
MID_SWING = 0.3e-9
CURVE_END = 1.2e-9
SENSE_LEVEL = 0.1
NODE_FLOOR = 0.01
READ_COLUMNS = ["time", "wl", "sense", "bl", "blb", "sa_p", "sa_n"]


# ----------------------------------------------------------------------------
# Decks and what they hold
# ----------------------------------------------------------------------------

def deck_file(name):
    return (spice.DECKS / name).read_text()


def timing_values():
    return {"wl_delay": stimulus.WL_DELAY, "sense_delay": stimulus.SENSE_DELAY,
            "edge": stimulus.EDGE}


def timing_params():
    return "\n".join(f".param {name:<11} = {value:.6e}" for name, value in timing_values().items())


def leaking_cells(data_text, column=0, row=0):
    """Cells of the read column, other than the read row, that hold their
    zero on blb in the read's stored data. The read cell must hold its zero
    on bl, and no other cell may, because the model leaks blb alone."""
    stored = {}
    for match in re.finditer(rf"v\(xcol{column}\.xr(\d+)\.q\)=(\S+)", data_text):
        stored[int(match.group(1))] = match.group(2) != "0"
    if sorted(stored) != list(range(stimulus.ROWS)):
        raise spice.SimulationError(f"the stored data holds {len(stored)} cells of column {column}")
    if stored[row]:
        raise spice.SimulationError(f"row {row} of column {column} does not hold a zero on bl")
    on_bitline = [index for index, high in stored.items() if index != row and not high]
    if on_bitline:
        raise spice.SimulationError(f"rows {on_bitline} also hold their zero on bl")
    return sum(stored.values())


def mux_devices(netlist_text, bitline_node="bl0", sense_node="sa_p"):
    """Devices between bl0 and sa_p in read_core as netlisted (extracted, or
    precharge_mux in a schematic), as lines of the mux deck."""
    blocks = re.findall(r"^\.subckt\s+(?:read_core|precharge_mux)\s.*?^\.ends", netlist_text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    lines = []
    for block in blocks:
        for line in block.splitlines():
            fields = line.split(";")[0].split()
            if len(fields) < 6 or not fields[0].lower().startswith("x"):
                continue
            drain, _, source, body, model = fields[1:6]
            if {drain, source} != {bitline_node, sense_node}:
                continue
            if not model.startswith("sky130_fd_pr__pfet") or body != "vdd":
                raise spice.SimulationError(f"{fields[0]}: the mux is not a PMOS in the vdd well")
            nodes = ["sense" if node == sense_node else "bitline" for node in (drain, source)]
            lines.append(f"xmux{len(lines)} {nodes[0]} 0 {nodes[1]} vdd {model} "
                         + " ".join(fields[6:]))
    if not lines:
        raise spice.SimulationError(f"no device between {bitline_node} and {sense_node} in read_core")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_cells(path, vdd):
    header, data = spice.read_swept(path, ["wordline", "cell_current"],
                                    {"v-sweep": (0.0, vdd), "wordline": (0.0, vdd)})
    return bitline.cell_current_from_sweep(
        data[:, header.index("v-sweep")], data[:, header.index("wordline")],
        data[:, header.index("cell_current")])


def read_mux(path, vdd):
    header, data = spice.read_swept(path, ["bitline", "mux_current"],
                                    {"v-sweep": (0.0, vdd), "bitline": (0.0, vdd)})
    return bitline.mux_current_from_sweep(
        data[:, header.index("v-sweep")], data[:, header.index("bitline")],
        data[:, header.index("mux_current")])


def read_charge(path, vdd):
    time, level, current = spice.read_ramp(path, vdd, ["into", "coupled"])
    span = (0.0, vdd)
    return (bitline.capacitance_from_ramps(time, level, current["into"], span=span),
            bitline.coupling_from_ramps(time, level, current["coupled"], span=span))


def read_core_charge(path, vdd):
    time, level, current = spice.read_ramp(path, vdd, ["into"])
    return bitline.capacitance_from_ramps(time, level, current["into"], span=(0.0, vdd))


def read_single(path, vdd, t_stop):
    """The transistors' read: wordline and sense enable edges, the
    bitline and sense node differentials up to sense enable, and the time
    at which the sense nodes stand SENSE_LEVEL apart, all from the
    wordline's 50% point."""
    name = Path(path).name
    header, data = spice.read_swept(path, READ_COLUMNS, {"time": (0.0, t_stop)})
    column = {key: data[:, header.index(key)] for key in READ_COLUMNS}
    time = column["time"]
    if np.any(np.diff(time) <= 0):
        raise spice.SimulationError(f"{name}: time does not rise")
    half = vdd / 2
    try:
        t_wl = first_crossing(time, column["wl"], half, rising=True, after=0.0)
        t_se = first_crossing(time, column["sense"], half, rising=True, after=0.0)
    except WaveformError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    if t_wl is None or t_se is None or t_se <= t_wl:
        raise spice.SimulationError(f"{name}: no wordline ahead of sense enable")

    keep = time <= t_se
    differential = (column["blb"] - column["bl"])[keep]
    sense_differential = (column["sa_n"] - column["sa_p"])[keep]
    if not np.interp(t_se, time[keep], differential) > 0:
        raise spice.SimulationError(f"{name}: bl is not below blb at sense enable")
    reach = bitline.first_reach(time[keep], sense_differential, SENSE_LEVEL)
    if reach is None or reach <= t_wl:
        raise spice.SimulationError(f"{name}: the sense nodes do not part by "
                                    f"{1000 * SENSE_LEVEL:.0f} mV between wordline and sense enable")
    return {
        "time": time[keep] - t_wl,
        "differential": differential,
        "sense": sense_differential,
        "sense_delay": t_se - t_wl,
        "sense_reach": reach - t_wl,
    }


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def cell_tables(corner):
    spice.run(corner, "cell_current", "model: sram6t read current table", deck_file("cell_current.sp"))
    return {name: read_cells(corner.directory / f"cell_current_{index}.dat", corner.vdd)
            for index, name in enumerate(BIASES)}


def capacitance_tables(corner):
    spice.run(corner, "bitline_charge", "model: bitline charge of column 0", deck_file("bitline_charge.sp"))
    return {name: read_charge(corner.directory / f"bitline_charge_{index}.dat", corner.vdd)
            for index, name in enumerate(BIASES)}


def core_tables(corner):
    """read_core's load on bl0 with the mux open, and the sense node's."""
    spice.run(corner, "core_charge", "model: read_core charge at bl0", deck_file("core_charge.sp"))
    selected, deselected = (read_core_charge(corner.directory / f"core_charge_{index}.dat", corner.vdd)
                            for index in range(2))
    node = selected.less(deselected)
    at_top = node(corner.vdd)
    if not at_top > 0:
        raise spice.SimulationError("core_charge: the sense node has no capacitance at vdd")

    # Below the mux's threshold the sense node stops following the ramp, and
    # the difference of the two runs falls to their noise. A read never takes
    # the sense node there, since it discharges through that mux alone, so
    # the node is held at a hundredth of its load at vdd to keep it positive.
    node.value = np.maximum(node.value, NODE_FLOOR * at_top)
    return selected, node


def mux_table(corner):
    body = deck_file("mux_current.sp").replace("@devices@", mux_devices(corner.netlist.read_text()))
    spice.run(corner, "mux_current", "model: read mux current table", body)
    return read_mux(corner.directory / "mux_current.dat", corner.vdd)


def transistor_read(corner):
    text = deck_file("single_read.sp")
    t_stop = spice.param_value(text, "t_stop", timing_values())
    spice.run(corner, "single_read", "model: one read of the drawn core", timing_params() + "\n" + text)
    return read_single(corner.directory / "single_read.dat", corner.vdd, t_stop)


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
    core, node = core_tables(corner)
    mux = mux_table(corner)
    leaking = leaking_cells(deck_file("read_data.inc"))
    transistors = transistor_read(corner)

    # bitline and sense node differentials, model against transistors
    t_se = transistors["sense_delay"]
    sense_node = bitline.SenseNode(mux, node)
    curves = {}
    for name in BIASES:
        capacitance, coupling = capacitances[name]
        curves[name] = bitline.discharge(cells[name], capacitance, wordline, corner.vdd,
                                         t_start, max(CURVE_END, t_se), leaking_cells=leaking,
                                         coupling=coupling, sense=sense_node)
    model = curves[bin_name]
    at_se = {"model": model.differential_at(t_se),
             "transistors": float(np.interp(t_se, transistors["time"], transistors["differential"]))}
    at_mid = {"model": model.differential_at(MID_SWING),
              "transistors": float(np.interp(MID_SWING, transistors["time"], transistors["differential"]))}
    reach = bitline.first_reach(model.time, model.sense_differential, SENSE_LEVEL)
    if reach is None:
        raise spice.SimulationError(f"the model's sense nodes never part by {1000 * SENSE_LEVEL:.0f} mV")
    figures = {
        "dv_model_mv": 1000 * at_se["model"],
        "dv_transistor_mv": 1000 * at_se["transistors"],
        "dv_error_pct": abs(bitline.error_pct(at_se["model"], at_se["transistors"])),
        "dv_mid_model_mv": 1000 * at_mid["model"],
        "dv_mid_transistor_mv": 1000 * at_mid["transistors"],
        "dv_mid_error_pct": abs(bitline.error_pct(at_mid["model"], at_mid["transistors"])),
        "sense_100mv_model_ps": 1e12 * reach,
        "sense_100mv_transistor_ps": 1e12 * transistors["sense_reach"],
        "sense_100mv_error_pct": abs(bitline.error_pct(reach, transistors["sense_reach"])),
        "sense_delay_ps": 1e12 * t_se,
        "c_bl_ff": 1e15 * float(np.mean(capacitances[bin_name][0].value)),
        "c_coupling_ff": 1e15 * capacitances[bin_name][1],
        "c_sense_ff": 1e15 * float(np.mean(node.value)),
        "mux_ohms": mux.resistance(corner.vdd),
        "leaking_cells": leaking,
        "cell_current_ua": 1e6 * cells[bin_name](corner.vdd, corner.vdd),
    }

    # The sense amplifier is characterised where the shortest sense delay
    # lies: at the sense nodes' level when they part by SENSE_LEVEL, with
    # the column's share of the bitline load on each input.
    headroom = corner.vdd - model.sense_level_at(reach)
    column = capacitances[bin_name][0].less(core)
    load = column(corner.vdd - headroom)
    figures["sa_headroom_mv"] = 1000 * headroom
    figures["sa_bitline_load_ff"] = 1e15 * load

    # read failure probability under each bias, at the sense nodes
    offsets, sigma_offset = sense.offset_sigma_mv(corner, load, headroom)
    noise = sense.noise_sigma_mv(corner, headroom)
    figures["sa_offset_sigma_mv"] = sigma_offset
    figures["sa_offset_mean_mv"] = float(np.mean(offsets))
    figures["sa_noise_estimate_mv"] = noise["sigma_mv"]
    figures["noise_window_ps"] = 1e12 * noise["window"]
    figures["noise_drain_drop_mv"] = 1000 * (corner.vdd - noise["drain_level"])
    sigma = failure.sigma_total(sigma_offset, noise["sigma_mv"]) / 1000
    for name, curve in curves.items():
        dv = curve.differential_at(t_se)
        figures[f"dv_{name}_mv"] = 1000 * dv
        figures[f"fail_log10_{name}"] = failure.log10_q(curve.sense_at(t_se) / sigma)
        delay = failure.shortest_delay(curve.time, curve.sense_differential, sigma, 0.0)
        if delay is None:
            raise spice.SimulationError(f"{name}: the differential never reaches the 1e-9 level")
        figures[f"sense_delay_min_ps_{name}"] = 1e12 * delay
    figures["sense_delay_min_ps"] = figures[f"sense_delay_min_ps_{bin_name}"]

    # replica timer and the differential at its own sense enable
    capacitance, coupling = capacitances[bin_name]
    timer_figures, timer_record = timer.figures(corner, cells[bin_name], capacitance, coupling,
                                                sense_node)
    figures.update(timer_figures)

    record = {
        "corner": corner.name, "bin": bin_name, "vdd": corner.vdd, "temp": corner.temp,
        "sense_delay": t_se, "sigma_offset_mv": sigma_offset, "sigma_noise_mv": noise["sigma_mv"],
        "transistors": {"time": transistors["time"].tolist(),
                        "differential": transistors["differential"].tolist(),
                        "sense": transistors["sense"].tolist()},
        "model": {name: {"time": curve.time.tolist(), "differential": curve.differential.tolist(),
                         "sense": curve.sense_differential.tolist()}
                  for name, curve in curves.items()},
        "timer": timer_record,
        "figures": figures,
    }
    (corner.directory / "model.json").write_text(json.dumps(record))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, bitline.TableError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
