# ----------------------------------------------------------------------------
# sense.py
# Sense amplifier offset and noise decks
# ----------------------------------------------------------------------------

import numpy as np

from snapsense.model import failure, spice

INSTANCES = 30
HALVINGS = 8
SEARCH_SPAN = 0.06
NOISE_START = 1e6
NOISE_STOP = 1e12


# ----------------------------------------------------------------------------
# Offset: a parallel binary search on separate read_core instances
# ----------------------------------------------------------------------------

def offset_deck(load, headroom, instances=INSTANCES, halvings=HALVINGS):
    """Each instance draws its own mismatch and has its own input, so one
    search of `halvings` transients finds every instance's offset. Each
    bitline carries load farads, and the inputs sit headroom volts below
    vdd."""
    capacitor = f"{load:.4g}"
    lines = [
        "* mismatch on, whatever the corner run's own setting",
        ".param MC_MM_SWITCH=1",
        f".param vcm = {{vdd - {headroom:.6g}}}",
        ".csparam vdc = {vdd}",
        "",
        "vdd   vdd  0  {vdd}",
        "vload vdd_load 0 {vdd}",
        "vclk  clk_drive 0 pwl(0 0 1n 0 1.1n {vdd})",
        "vse   se_drive  0 pwl(0 0 2.05n 0 2.15n {vdd})",
        "vcsel csel_drive 0 0",
    ]
    for k in range(instances):
        lines += [
            "",
            f".param vin_{k} = 0",
            f"rclk_{k}  clk_drive  clk_{k}  50",
            f"rse_{k}   se_drive   se_{k}   50",
            f"rcsel_{k} csel_drive csel_{k} 50",
            f"vbl0_{k}  bl0_drive_{k}  0 pwl(0 {{vdd}} 1.2n {{vdd}} 1.3n {{vcm + vin_{k}/2}})",
            f"vblb0_{k} blb0_drive_{k} 0 pwl(0 {{vdd}} 1.2n {{vdd}} 1.3n {{vcm - vin_{k}/2}})",
            f"rbl0_{k}  bl0_drive_{k}  bl0_{k}  50",
            f"rblb0_{k} blb0_drive_{k} blb0_{k} 50",
            f"rbl1_{k}  vdd bl1_{k}  50",
            f"rblb1_{k} vdd blb1_{k} 50",
            f"cbl0_{k}  bl0_{k}  0 {capacitor}   ; column16 bitline, cells, wire and write driver",
            f"cblb0_{k} blb0_{k} 0 {capacitor}",
            f"cbl1_{k}  bl1_{k}  0 {capacitor}",
            f"cblb1_{k} blb1_{k} 0 {capacitor}",
            f"xcore_{k} bl0_{k} blb0_{k} bl1_{k} blb1_{k} clk_{k} se_{k} csel_{k} dout_{k} vdd 0 read_core",
            f"xload_{k} dout_{k} 0 0 vdd_load vdd_load dout_load_{k} sky130_fd_sc_hd__inv_1",
            f"cdout_{k} dout_{k} 0 5f     ; wire estimate to the next stage",
        ]

    lines += ["", ".control", "save " + " ".join(f"v(dout_{k})" for k in range(instances)),
              "let half = vdc/2"]
    for k in range(instances):
        lines.append(f"let low_{k} = {-SEARCH_SPAN}")
        lines.append(f"let high_{k} = {SEARCH_SPAN}")
    lines += ["", "* dout is read 4 ns after sense enable, as in the offset testbench",
              "* At tt a 50 ps maximum step moved an instance by one halving",
              "* (0.47 mV) at most and took a third of the CPU time of 10 ps.",
              f"repeat {halvings}"]
    for k in range(instances):
        lines.append(f"  let middle_{k} = (low_{k} + high_{k})/2")
        lines.append(f"  alterparam vin_{k} = $&middle_{k}")
    lines += ["  reset", "  tran 50p 6n"]
    for k in range(instances):
        lines += [
            f"  let out = v(dout_{k})",
            "  let decided = out[length(out) - 1]",
            "  if decided > half",
            f"    let high_{k} = middle_{k}",
            "  else",
            f"    let low_{k} = middle_{k}",
            "  end",
        ]
    lines.append("end")
    for k in range(instances):
        lines.append(f"let offset = 1000*(low_{k} + high_{k})/2")
        lines.append(f"echo \"instance_offset_mv {k} $&offset\"")
    lines.append(".endc")
    return "\n".join(lines)


def read_offsets(log_text, instances=INSTANCES):
    values = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "instance_offset_mv":
            values[int(fields[1])] = float(fields[2])
    if sorted(values) != list(range(instances)):
        raise spice.SimulationError(f"{len(values)} of {instances} offsets in the log")
    return np.array([values[k] for k in range(instances)])


def offset_sigma_mv(corner, load, headroom):
    log = spice.run(corner, "sa_offset", "model: sense amplifier offsets of separate instances",
                    offset_deck(load, headroom))
    offsets = read_offsets(log.read_text(errors="replace"))
    if np.max(np.abs(offsets)) > 0.95 * 1000 * SEARCH_SPAN:
        raise spice.SimulationError("an offset reached the end of the search span")
    if np.ptp(offsets) == 0:
        raise spice.SimulationError("every instance has the same offset, so mismatch is off")
    return offsets, failure.sample_sigma(offsets)


# ----------------------------------------------------------------------------
# Noise: a .noise estimate, integrated over the sensing window
# ----------------------------------------------------------------------------

# The integration phase has no DC operating point of its own: with sense
# enable held high the StrongARM settles with its drains near ground. The
# noise is therefore taken from the cell's own tail and input pair, biased
# as they integrate, with the drains held at DC through inductors and left
# free above 1 MHz. The input-referred density is then the pair's drain
# current noise over its gm. A transient of the whole sense amplifier with
# equal inputs gives the window and the drains' mean level over it.
INPUT_STAGE = ("xtail", "xinp", "xinn")

NOISE_DECK = """\
* the header's KLU breaks .noise
.option sparse
.param vcm = {vdd - %(headroom).6g}
.param se_start = 0
.param drain_level = {vdd}
.csparam vdc = {vdd}

.subckt sense_input drain_p drain_n inp inn se vss
%(stage)s
.ends sense_input

vdd    vdd      0  {vdd}
vcm    cm       0  {vcm}
vin    cm       inp  dc 0 ac 1
rinn   cm       inn  1m
vse    se_drive 0  pwl(0 {se_start} 1n {se_start} 1.1n {vdd})
rse    se_drive se 50

* window of the whole sense amplifier
xsa    inp inn se dout vdd 0 sense_amp
cdout  dout     0  5f

* input stage at its integration bias
vdp    dp_bias  0  {drain_level}
ldp    dp_bias  drain_p  1
vdn    dn_bias  0  {drain_level}
ldn    dn_bias  drain_n  1
xstage drain_p drain_n inp inn se 0 sense_input

.control
set wr_singlescale
set wr_vecnames

* sense enable 50%% until the balanced outputs leave vdd by a tenth
let half = 0.5*vdc
tran 2p 3n
meas tran t_enable when v(se)=$&half rise=1
let leave = 0.9*vdc
meas tran t_leave when v(xsa.out_p)=$&leave fall=1
let window = t_leave - t_enable
echo "noise_window_s = $&window"
meas tran drain_mean avg v(xsa.drain_p) from=$&t_enable to=$&t_leave
echo "noise_drain_v = $&drain_mean"

alterparam drain_level = $&drain_mean
alterparam se_start = $&vdc
reset
op
noise v(drain_p, drain_n) vin dec 40 %(start)g %(stop)g
setplot noise1
let density = inoise_spectrum
wrdata sa_noise.dat density
.endc
"""


def input_stage(path=None):
    path = spice.ROOT / "cells" / "sense_amp.spice" if path is None else path
    lines = [line for line in path.read_text().splitlines()
             if line.split() and line.split()[0] in INPUT_STAGE]
    if sorted(line.split()[0] for line in lines) != sorted(INPUT_STAGE):
        raise spice.SimulationError(f"{path}: the tail and input pair are not all there")
    return "\n".join(lines)


def noise_log(log_text, vdd):
    """Window and drain level that the noise deck echoes, each once."""
    values = {}
    for line in log_text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0] in ("noise_window_s", "noise_drain_v"):
            if fields[0] in values:
                raise spice.SimulationError(f"sa_noise: {fields[0]} printed twice")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError as error:
                raise spice.SimulationError(f"sa_noise: {fields[0]} is not a number") from error
    window = values.get("noise_window_s")
    drain = values.get("noise_drain_v")
    if window is None or not 0 < window < 1e-9:
        raise spice.SimulationError("sa_noise: no sensing window")
    if drain is None or not 0 < drain < vdd:
        raise spice.SimulationError("sa_noise: no drain level inside the supply")
    return window, drain


def read_noise(path):
    header, data = spice.read_swept(path, ["frequency", "density"],
                                    {"frequency": (NOISE_START, NOISE_STOP)})
    return data[:, header.index("frequency")], data[:, header.index("density")]


def noise_sigma_mv(corner, headroom):
    body = NOISE_DECK % {"headroom": headroom, "stage": input_stage(),
                         "start": NOISE_START, "stop": NOISE_STOP}
    log = spice.run(corner, "sa_noise", "model: sense amplifier input noise (.noise estimate)", body)
    window, drain = noise_log(log.read_text(errors="replace"), corner.vdd)
    frequency, density = read_noise(corner.directory / "sa_noise.dat")
    return {"window": window, "drain_level": drain,
            "sigma_mv": 1000 * failure.integrated_noise(frequency, density, window)}
