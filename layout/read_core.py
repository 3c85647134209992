# ----------------------------------------------------------------------------
# read_core.py
# Layout of the precharge, read mux and sense amplifier
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),  "diff":   (65, 20),  "tap":    (65, 44),
    "poly":   (66, 20),  "licon":  (66, 44),  "npc":    (95, 20),
    "li":     (67, 20),  "mcon":   (67, 44),  "met1":   (68, 20),
    "via1":   (68, 44),  "met2":   (69, 20),  "via2":   (69, 44),
    "met3":   (70, 20),  "nsdm":   (93, 44),  "psdm":   (94, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "boundary": (235, 4),
}

REGION      = 0.30    # diffusion between gates, holds one licon
ENDCAP      = 0.13
CONTACT     = 0.17
CONTACT_GAP = 0.17
BAR_GAP     = 0.20    # diffusion edge to gate bar
BAR         = 0.17
HEAD_STEP   = 0.55    # second head level, for neighbours closer than 0.5
TRACK       = 0.28    # met2 track, as tall as the via pads on it
PITCH       = 0.50
RISER       = 0.36    # met3 width, as wide as a via2 pad
IMPLANT     = 0.125
WELL        = 0.18

HD_GDS = os.path.join(os.environ["PDK_ROOT"],
                      "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("read_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

class Track:
    def __init__(self, net, y, layer):
        self.net, self.y, self.layer = net, y, layer
        self.xs = []
        self.tight = False

    def reach(self, x):
        self.xs.append(x)

    def draw(self):
        end = 0.13 if self.tight else 0.2
        if self.xs:
            rect(self.layer, min(self.xs) - end, self.y - TRACK / 2,
                 max(self.xs) + end, self.y + TRACK / 2)


tracks = {}


def channel(name, y, side_nets, pitch=PITCH, layer="met2"):
    """Tracks from y upwards; side_nets is a list of (side, net)."""
    for number, (side, nets) in enumerate(side_nets):
        # further tracks of a net (shields) are named with a trailing 2 or 3, and
        # mirrored twins such as "dp|dn" share one y on either side of the axis
        for net in nets.split("|"):
            tracks[(name, side, net)] = Track(net.rstrip("23"), y + number * pitch, layer)
    return y + (len(side_nets) - 1) * pitch


def find_track(channel_side, net):
    """A side's own track, or one shared by both sides."""
    return tracks.get(channel_side + (net,)) or tracks[(channel_side[0], "both", net)]


def via1_on_track(x, y, tight=False):
    square("via1", x, y, 0.15)
    pad("met1", x, y, 0.26, 0.32)
    if tight:
        pad("met2", x, y, 0.26, 0.32)
    else:
        pad("met2", x, y, 0.32, 0.26)


def via2_on_track(x, y):
    square("via2", x, y, 0.20)
    pad("met2", x, y, 0.37, 0.28)
    pad("met3", x, y, 0.36, 0.36)


def stub(x, y, track):
    """met1 from an mcon at (x, y) to a met2 track."""
    rect("met1", x - 0.085, y, x + 0.085, track.y)
    via1_on_track(x, track.y, track.tight)
    track.reach(x)


def mcon(x, y):
    square("mcon", x, y, CONTACT)
    pad("met1", x, y, 0.23, 0.29)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def contacts(y0, width):
    count = max(1, int((width - 0.12 + CONTACT_GAP) / (CONTACT + CONTACT_GAP) + 1e-6))
    span = count * CONTACT + (count - 1) * CONTACT_GAP
    first = y0 + (width - span) / 2 + CONTACT / 2
    return [first + k * (CONTACT + CONTACT_GAP) for k in range(count)]


class Strip:
    """One diffusion with its gates; regions and gates are net names."""

    def __init__(self, x0, regions, gates, width, length):
        self.x0, self.regions, self.gates = x0, regions, gates
        self.width, self.length = width, length
        self.region_x = [x0 + REGION / 2 + k * (REGION + length)
                         for k in range(len(regions))]
        self.gate_x = [x0 + REGION + length / 2 + k * (REGION + length)
                       for k in range(len(gates))]
        self.x1 = x0 + len(regions) * REGION + len(gates) * length


def groups(strip):
    """Runs of neighbouring gates on one net."""
    runs = []
    for k, net in enumerate(strip.gates):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(k)
        else:
            runs.append((net, [k]))
    return runs


def draw_row(strips, kind, y_edge, gate_side, gate_channel, region_channel,
             taps=()):
    """Strips aligned on their gate-side edge at y_edge.

    gate_side is +1 when the gates leave upwards, -1 downwards; regions leave
    the other way.
    """
    heads = []
    bottoms, tops = [], []
    for strip in strips:
        if gate_side > 0:
            y1 = y_edge
            y0 = y_edge - strip.width
        else:
            y0 = y_edge
            y1 = y_edge + strip.width
        bottoms.append(y0)
        tops.append(y1)
        rect("diff", strip.x0, y0, strip.x1, y1)

        # regions
        rows = contacts(y0, strip.width)
        for x, net in zip(strip.region_x, strip.regions):
            for y in rows:
                square("licon", x, y, CONTACT)
            span_low = min(rows) - CONTACT / 2 - 0.08
            span_high = max(rows) + CONTACT / 2 + 0.08
            if span_high - span_low < 0.36:
                middle = (span_low + span_high) / 2
                span_low, span_high = middle - 0.18, middle + 0.18
            rect("li", x - CONTACT / 2, span_low, x + CONTACT / 2, span_high)
            y_mcon = min(rows) if gate_side > 0 else max(rows)
            mcon(x, y_mcon)
            stub(x, y_mcon, find_track(region_channel, net))

        # gates and bars
        edge = y1 if gate_side > 0 else y0
        far = y0 - ENDCAP if gate_side > 0 else y1 + ENDCAP
        bar_near = edge + gate_side * BAR_GAP
        bar_far = bar_near + gate_side * BAR
        for x in strip.gate_x:
            rect("poly", x - strip.length / 2, far, x + strip.length / 2, bar_far)
        for net, members in groups(strip):
            left = strip.gate_x[members[0]] - strip.length / 2
            right = strip.gate_x[members[-1]] + strip.length / 2
            rect("poly", left, bar_near, right, bar_far)
            jumper = None
            if members == [0] and strip.regions[0] == net:
                jumper = strip.region_x[0]
            if members == [len(strip.gates) - 1] and strip.regions[-1] == net:
                jumper = strip.region_x[-1]
            heads.append(((left + right) / 2, net, bar_far, jumper))

    # gate heads, on a second level where neighbours crowd
    heads.sort()
    level_y = [None, None]
    last_x, last_level = -1e9, 1
    base = (max(tops) if gate_side > 0 else min(bottoms))
    base += gate_side * (BAR_GAP + BAR + 0.165)
    head_rows = []
    for x, net, bar_far, jumper in heads:
        level = 1 if (x - last_x < 0.5 and last_level == 0) else 0
        last_x, last_level = x, level
        y = base + gate_side * level * HEAD_STEP
        rect("poly", x - 0.085, bar_far, x + 0.085, y)
        pad("poly", x, y, 0.27, 0.33)
        square("licon", x, y, CONTACT)
        pad("li", x, y, CONTACT, 0.35)
        head_rows.append(y)
        if jumper is not None:
            # end dummy: gate tied in li to its outer diffusion
            rect("li", min(x, jumper) - 0.085, y - 0.175, max(x, jumper) + 0.085, y + 0.175)
            rect("li", jumper - 0.085, y, jumper + 0.085, y_edge - gate_side * 0.3)
            continue
        mcon(x, y)
        stub(x, y, find_track(gate_channel, net))
    low = min(head_rows) - 0.185
    high = max(head_rows) + 0.185
    xs = [x for x, _, _, _ in heads]
    rect("npc", min(xs) - 0.185, low, max(xs) + 0.185, high)

    # implant and taps
    implant = "nsdm" if kind == "n" else "psdm"
    tap_implant = "psdm" if kind == "n" else "nsdm"
    x_low = min(s.x0 for s in strips) - IMPLANT
    x_high = max(s.x1 for s in strips) + IMPLANT
    rect(implant, x_low, min(bottoms) - IMPLANT, x_high, max(tops) + IMPLANT)
    reach = [x_low, x_high]
    for x0, net in taps:
        y0 = y_edge - 0.6 if gate_side > 0 else y_edge
        y1 = y0 + 0.6
        rect("tap", x0, y0, x0 + 0.41, y1)
        x = x0 + 0.205
        rows = contacts(y0, 0.6)
        for y in rows:
            square("licon", x, y, CONTACT)
        rect("li", x - CONTACT / 2, y0 + 0.04, x + CONTACT / 2, y1 - 0.04)
        y_mcon = min(rows) if gate_side > 0 else max(rows)
        mcon(x, y_mcon)
        stub(x, y_mcon, find_track(region_channel, net))
        if x0 < x_low:
            rect(tap_implant, x0 - IMPLANT, y0 - IMPLANT, x_low, y1 + IMPLANT)
        else:
            rect(tap_implant, x_high, y0 - IMPLANT, x0 + 0.41 + IMPLANT, y1 + IMPLANT)
        reach += [x0, x0 + 0.41]
        bottoms.append(y0)
        tops.append(y1)
    return min(reach), max(reach), min(bottoms), max(tops)


def centred(centre, widths, gap=0.6):
    total = sum(widths) + gap * (len(widths) - 1)
    x = centre - total / 2
    starts = []
    for width in widths:
        starts.append(x)
        x += width + gap
    return starts


def strip_width(regions, length):
    return regions * REGION + (regions - 1) * length


# ----------------------------------------------------------------------------
# Standard cells
# ----------------------------------------------------------------------------

library = db.Layout()
library.read(HD_GDS)


def hd_cell(name):
    """Copy of a kit cell without its labels."""
    source = library.cell("sky130_fd_sc_hd__" + name)
    target = layout.cell(source.name)
    if target is not None:
        return target
    target = layout.create_cell(source.name)
    for layer in library.layer_indexes():
        info = library.get_info(layer)
        shapes = [s for s in source.shapes(layer).each() if not s.is_text()]
        if not shapes:
            continue
        mine = layout.layer(info.layer, info.datatype)
        for shape in shapes:
            target.shapes(mine).insert(shape)
    return target


HD_WIDTH = {"tapvpwrvgnd_1": 0.46, "buf_2": 1.84, "inv_1": 1.38,
            "nand3_1": 1.84, "nand2_2": 2.30}
HD_PINS = {
    "buf_2":   {"A": (0.23, 1.19), "X": (1.145, 1.87)},
    "inv_1":   {"A": (0.445, 1.19), "Y": (0.905, 1.53)},
    "nand3_1": {"C": (0.235, 1.19), "Y": (0.68, 2.0), "B": (1.155, 1.19),
                "A": (1.615, 1.16)},
    "nand2_2": {"B": (0.695, 1.19), "A": (1.615, 1.19), "Y": (2.075, 1.53)},
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

CENTRE     = 7.82     # mirror axis of the set-reset latch and the sense amplifier
VDD_X      = -1.30
VSS_X      = 16.94    # mirror of VDD_X
SE_X       = -0.30
CSEL_X     = 3.45     # clear of the mux gate risers and their twins
GATE_GAP   = 1.15     # diffusion edge to the nearest track on the gate side
REGION_GAP = 0.50     # diffusion edge to the nearest track on the region side

# The sense amplifier sits below the logic row and the precharge and mux
# above it, so the latch outputs and q_b reach the set-reset latch in a few
# microns. Channels are listed from the bottom up.
#
# Every device of the sense amplifier has its mirror image about CENTRE, p
# side on the left and n side on the right. Twins such as "dp|dn" share one
# y. The two crossings of out_p and out_n lie one pitch apart between supply
# shields, so each output sees the other on one side and a supply on the
# other.
y = channel("c5", 0.4, [("above", "se")])
n3_edge = y + GATE_GAP
n3_top = n3_edge + 3.0
y = channel("c4", n3_top + REGION_GAP,
            [("below", "vss"), ("below", "tail"), ("above", "sa_p|sa_n")])
n2_edge = y + GATE_GAP
n2_top = n2_edge + 1.25
y = channel("c3", n2_top + REGION_GAP,
            [("below", "vss"), ("below", "tail"), ("below", "dp|dn"),
             ("above", "vss2"), ("above", "out_n"), ("above", "out_p"), ("above", "vss3")])
n1_edge = y + GATE_GAP
n1_top = n1_edge + 1.25
y = channel("c2", n1_top + REGION_GAP,
            [("below", "vss"), ("both", "dp|dn"), ("both", "out_n|out_p"),
             ("above", "vdd"), ("above", "dout"), ("above", "vss")])
p3_edge = y + REGION_GAP + 1.5
y = channel("c1p", p3_edge + GATE_GAP,
            [("below", "se"), ("below", "vdd"), ("below", "out_n"), ("below", "out_p"),
             ("below", "vdd2"), ("below", "q_b")])
ROW_Y = y + 0.8
ROW_TOP = ROW_Y + 2.72
y = channel("logic", ROW_Y + 3.25, [("below", "clk"), ("below", "se_b"),
                                    ("below", "csel"), ("below", "csel_b")], layer="met1")
tracks[("logic", "below", "se")] = Track("se", y, "met1")
y = channel("c1", y + PITCH, [("above", "pre_b"), ("above", "mux0_b"), ("above", "mux1_b")])
pm_edge = y + GATE_GAP
pm_top = pm_edge + 1.0
y = channel("t0", pm_top + REGION_GAP,
            [("below", "sa_p|sa_n"), ("below", "vdd"), ("below", "blb1"),
             ("below", "bl1"), ("below", "blb0"), ("below", "bl0")])
TOP_EDGE = y + 0.6

# The sense node twin ends 0.45 um from its partner over the equaliser, so
# its via pads stand upright and its ends are short.
tracks[("t0", "below", "sa_p")].tight = True
tracks[("t0", "below", "sa_n")].tight = True

# ----------------------------------------------------------------------------
# Logic row
# ----------------------------------------------------------------------------

# The set-reset latch sits in the middle, sr2 mirrored about CENTRE, so that
# both sense outputs land on pin B at the same distance from the axis.
row_cells = [("tap", "tapvpwrvgnd_1"), ("buf", "buf_2"), ("invse", "inv_1"),
             ("invcs", "inv_1"), ("tapm", "tapvpwrvgnd_1"), ("sr1", "nand2_2"),
             ("sr2", "nand2_2"), ("tapn", "tapvpwrvgnd_1"), ("dec0", "nand3_1"),
             ("dec1", "nand3_1"),
             ("tape", "tapvpwrvgnd_1")]
MIRRORED = {"sr2"}
cell_x = {}
x = 0.0
for instance, name in row_cells:
    cell_x[instance] = x
    if instance in MIRRORED:
        place = db.Trans(db.Trans.M90, db.Point(nm(x + HD_WIDTH[name]), nm(ROW_Y)))
    else:
        place = db.Trans(db.Point(nm(x), nm(ROW_Y)))
    top.insert(db.CellInstArray(hd_cell(name).cell_index(), place))
    x += HD_WIDTH[name]
ROW_END = x

connections = {
    "buf":   {"A": "clk", "X": "pre_b"},
    "invse": {"A": "se", "Y": "se_b"},
    "invcs": {"A": "csel", "Y": "csel_b"},
    "dec0":  {"A": "clk", "B": "se_b", "C": "csel_b", "Y": "mux0_b"},
    "dec1":  {"A": "clk", "B": "se_b", "C": "csel", "Y": "mux1_b"},
    "sr1":   {"A": "q_b", "B": "out_n", "Y": "q"},
    "sr2":   {"A": "q", "B": "out_p", "Y": "q_b"},
}
cell_name = dict(row_cells)


def pin(instance, name):
    px, py = HD_PINS[cell_name[instance]][name]
    if instance in MIRRORED:
        px = HD_WIDTH[cell_name[instance]] - px
    return cell_x[instance] + px, ROW_Y + py


def mirror(x):
    return 2 * CENTRE - x


# ----------------------------------------------------------------------------
# Precharge, equaliser and mux
# ----------------------------------------------------------------------------

column_width = strip_width(6, 0.15)
mux_width = strip_width(3, 0.15)
sense_width = strip_width(4, 0.15)
starts = centred(CENTRE, [0.41, column_width, mux_width, sense_width, mux_width,
                          column_width, 0.41])
pm = [
    Strip(starts[1], ["bl0", "vdd", "bl0", "blb0", "vdd", "blb0"], ["pre_b"] * 5, 0.42, 0.15),
    Strip(starts[2], ["bl0", "sa_p", "bl1"], ["mux0_b", "mux1_b"], 1.0, 0.15),
    Strip(starts[3], ["vdd", "sa_p", "sa_n", "vdd"], ["pre_b"] * 3, 0.42, 0.15),
    Strip(starts[4], ["blb1", "sa_n", "blb0"], ["mux1_b", "mux0_b"], 1.0, 0.15),
    Strip(starts[5], ["bl1", "vdd", "bl1", "blb1", "vdd", "blb1"], ["pre_b"] * 5, 0.42, 0.15),
]
pm_box = draw_row(pm, "p", pm_edge, -1, ("c1", "above"), ("t0", "below"),
                  taps=[(starts[0], "vdd"), (starts[6], "vdd")])
rect("nwell", pm_box[0] - WELL, pm_box[2] - WELL, pm_box[1] + WELL, pm_box[3] + WELL)

# ----------------------------------------------------------------------------
# Sense amplifier PMOS: reset, latch and output
# ----------------------------------------------------------------------------

# Each latch PMOS is two fingers of 1.25 um around its vdd region, beside the
# axis, with its reset pair outside it. No dummies, to keep the outputs light.
reset_width = strip_width(3, 0.15)
latch_width = strip_width(3, 0.15)
starts = centred(CENTRE, [reset_width, latch_width, latch_width, reset_width])
tap_left = starts[0] - 1.01
tap_right = starts[3] + reset_width + 0.6
p3 = [
    Strip(starts[0], ["dp", "vdd", "out_n"], ["se", "se"], 0.42, 0.15),
    Strip(starts[1], ["out_n", "vdd", "out_n"], ["out_p", "out_p"], 1.25, 0.15),
    Strip(starts[2], ["out_p", "vdd", "out_p"], ["out_n", "out_n"], 1.25, 0.15),
    Strip(starts[3], ["out_p", "vdd", "dn"], ["se", "se"], 0.42, 0.15),
]
p3_box = draw_row(p3, "p", p3_edge, +1, ("c1p", "below"), ("c2", "above"),
                  taps=[(tap_left, "vdd"), (tap_right, "vdd")])

# The output PMOS stands outside the mirrored taps, away from the latch.
output_x = tap_right + 0.41 + 0.6
output_p = [Strip(output_x, ["dout", "vdd", "dout"], ["q_b", "q_b"], 1.5, 0.15)]
output_box = draw_row(output_p, "p", p3_edge, +1, ("c1p", "below"), ("c2", "above"))
p3_box = (p3_box[0], output_box[1], min(p3_box[2], output_box[2]), max(p3_box[3], output_box[3]))
rect("nwell", p3_box[0] - WELL, p3_box[2] - WELL, p3_box[1] + WELL, p3_box[3] + WELL)

# The output NMOS sits just outside the well, beside the output PMOS, so that
# q_b and dout stay short.
output_n_x = p3_box[1] + WELL + 0.6
output_n = [Strip(output_n_x, ["dout", "vss"], ["q_b"], 1.0, 0.15)]
draw_row(output_n, "n", p3_edge, +1, ("c1p", "below"), ("c2", "above"),
         taps=[(output_n_x + strip_width(2, 0.15) + 0.6, "vss")])

# ----------------------------------------------------------------------------
# Sense amplifier NMOS latch
# ----------------------------------------------------------------------------

# xnl on the left and xnr on the right, four fingers of 1.25 um each around
# two shared drains, with a shorted dummy at both ends of each diffusion
latch_n_width = strip_width(7, 0.15)
starts = centred(CENTRE, [latch_n_width, latch_n_width])
n1 = [
    Strip(starts[0], ["dp", "dp", "out_n", "dp", "out_n", "dp", "dp"],
          ["dp", "out_p", "out_p", "out_p", "out_p", "dp"], 1.25, 0.15),
    Strip(starts[1], ["dn", "dn", "out_p", "dn", "out_p", "dn", "dn"],
          ["dn", "out_n", "out_n", "out_n", "out_n", "dn"], 1.25, 0.15),
]
draw_row(n1, "n", n1_edge, -1, ("c3", "above"), ("c2", "below"),
         taps=[(starts[0] - 1.01, "vss"), (starts[1] + latch_n_width + 0.6, "vss")])

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# xinp on the left and xinn on the right, four fingers of 1.25 um each on one
# diffusion around shared tail regions, shorted dummies on the tail at both
# ends
pair_width = strip_width(11, 0.40)
starts = centred(CENTRE, [pair_width])
n2 = [
    Strip(starts[0], ["tail", "tail", "dp", "tail", "dp", "tail", "dn", "tail", "dn",
                      "tail", "tail"],
          ["tail", "sa_p", "sa_p", "sa_p", "sa_p", "sa_n", "sa_n", "sa_n", "sa_n", "tail"],
          1.25, 0.40),
]
draw_row(n2, "n", n2_edge, -1, ("c4", "above"), ("c3", "below"),
         taps=[(starts[0] - 1.01, "vss"), (starts[0] + pair_width + 0.6, "vss")])

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

tail_width = strip_width(3, 0.15)
starts = centred(CENTRE, [tail_width])
n3 = [Strip(starts[0], ["vss", "tail", "vss"], ["se", "se"], 3.0, 0.15)]
draw_row(n3, "n", n3_edge, -1, ("c5", "above"), ("c4", "below"),
         taps=[(starts[0] - 1.01, "vss"), (starts[0] + tail_width + 0.6, "vss")])

# ----------------------------------------------------------------------------
# Logic row pins
# ----------------------------------------------------------------------------

def via_stack(x, y):
    """li pin to met2."""
    mcon(x, y)
    square("via1", x, y, 0.15)
    pad("met1", x, y, 0.26, 0.32)
    pad("met2", x, y, 0.28, 0.37)


def via2_stack(x, y):
    square("via2", x, y, 0.20)
    pad("met2", x, y, 0.28, 0.37)
    pad("met3", x, y, 0.36, 0.36)


landings = {}
for instance, pins in connections.items():
    for name, net in pins.items():
        px, py = pin(instance, name)
        via_stack(px, py)
        track = tracks.get(("logic", "below", net))
        if track is not None:
            rect("met2", px - 0.085, py, px + 0.085, track.y)
            square("via1", px, track.y, 0.15)
            pad("met1", px, track.y, 0.32, 0.26)
            pad("met2", px, track.y, 0.26, 0.32)
            track.reach(px)
        landings[(instance, name)] = (px, py)

# The set-reset latch is cross-coupled in met1 inside the row, q below and
# q_b above the pin pads. q_b leaves over tapn and its met1 runs as far to
# the left of the axis, so that both outputs pass it alike and neither
# output riser crosses its track.
q_from, q_to = pin("sr1", "Y"), pin("sr2", "A")
q_y = ROW_Y + 0.65
rect("met1", q_from[0] - 0.085, q_y - 0.085, q_from[0] + 0.085, q_from[1])
rect("met1", q_to[0] - 0.085, q_y - 0.085, q_to[0] + 0.085, q_to[1])
rect("met1", q_from[0] - 0.085, q_y - 0.085, q_to[0] + 0.085, q_y + 0.085)
q_b_from, q_b_to = pin("sr1", "A"), pin("sr2", "Y")
q_b_y = ROW_Y + 2.00
Q_B_DROP = cell_x["tapn"] + HD_WIDTH["tapvpwrvgnd_1"] / 2
rect("met1", q_b_from[0] - 0.085, q_b_from[1], q_b_from[0] + 0.085, q_b_y + 0.085)
rect("met1", q_b_to[0] - 0.085, q_b_to[1], q_b_to[0] + 0.085, q_b_y + 0.085)
rect("met1", mirror(Q_B_DROP) - 0.085, q_b_y - 0.085, Q_B_DROP + 0.085, q_b_y + 0.085)
q_b_track = tracks[("c1p", "below", "q_b")]
square("via1", Q_B_DROP, q_b_y, 0.15)
pad("met1", Q_B_DROP, q_b_y, 0.32, 0.26)
pad("met2", Q_B_DROP, q_b_y, 0.26, 0.32)
rect("met2", Q_B_DROP - 0.13, q_b_track.y, Q_B_DROP + 0.13, q_b_y)
q_b_track.reach(Q_B_DROP)

# ----------------------------------------------------------------------------
# Risers (met3)
# ----------------------------------------------------------------------------

def riser(x, y_top, y_bottom):
    rect("met3", x - RISER / 2, y_bottom, x + RISER / 2, y_top)


def riser_to_tracks(net, x, names, y_top=None, y_bottom=None):
    ys = []
    for name in names:
        for key, track in tracks.items():
            if key[0] == name and track.net == net:
                if track.layer == "met2":
                    via2_on_track(x, track.y)
                else:
                    via2_stack(x, track.y)
                    square("via1", x, track.y, 0.15)
                    pad("met1", x, track.y, 0.32, 0.26)
                track.reach(x)
                ys.append(track.y)
    if y_top is not None:
        ys.append(y_top)
    if y_bottom is not None:
        ys.append(y_bottom)
    riser(x, max(ys), min(ys))
    return max(ys), min(ys)


def landing(instance, name):
    px, py = landings[(instance, name)]
    via2_stack(px, py)
    return px, py


def rail_tap(x, y):
    square("via1", x, y, 0.15)
    pad("met2", x, y, 0.32, 0.32)
    via2_stack(x, y)


labels = []

# supplies
vdd_top, _ = riser_to_tracks("vdd", VDD_X, ["t0", "c2", "c1p"])
rect("met1", VDD_X - 0.2, ROW_TOP - 0.24, 0.2, ROW_TOP + 0.24)
rail_tap(VDD_X, ROW_TOP)
labels.append(("vdd", VDD_X, vdd_top - 0.5))

_, vss_bottom = riser_to_tracks("vss", VSS_X, ["c2", "c3", "c4"], y_top=ROW_Y)
rect("met1", ROW_END - 0.2, ROW_Y - 0.24, VSS_X + 0.2, ROW_Y + 0.24)
rail_tap(VSS_X, ROW_Y)
labels.append(("vss", VSS_X, vss_bottom + 0.5))

# inputs from the top edge
for net, x, names in [("clk", pin("buf", "A")[0], ["logic"]),
                      ("csel", CSEL_X, ["logic"]),
                      ("se", SE_X, ["logic", "c1p", "c5"])]:
    riser_to_tracks(net, x, names, y_top=TOP_EDGE)
    labels.append((net, x, TOP_EDGE - 0.3))

# Magic couples parallel wires up to 8 um apart, so every long riser beside
# the sense nodes has a mirrored twin on the other side of the axis.
for net, x, names in [("clk", pin("buf", "A")[0], ["logic"]),
                      ("csel", CSEL_X, ["logic"]),
                      ("se", SE_X, ["c1p", "c5"])]:
    riser_to_tracks(net, mirror(x), names, y_top=TOP_EDGE)

# bitlines, one pitch
for number, net in enumerate(["bl0", "blb0", "bl1", "blb1"]):
    x = CENTRE + (number - 1.5) * 1.4
    riser_to_tracks(net, x, ["t0"], y_top=TOP_EDGE)
    labels.append((net, x, TOP_EDGE - 0.3))

# logic outputs to their gates
for net, instance, name, names in [
        ("pre_b", "buf", "X", ["c1"]),
        ("mux0_b", "dec0", "Y", ["c1"]),
        ("mux1_b", "dec1", "Y", ["c1"]),
        ("out_n", "sr1", "B", ["c1p", "c2", "c3"]),
        ("out_p", "sr2", "B", ["c1p", "c2", "c3"])]:
    px, py = landing(instance, name)
    if net.startswith("out"):
        # both risers end at the lower crossing, so that they are as long
        riser_to_tracks(net, px, names, y_top=py, y_bottom=tracks[("c3", "above", "out_n")].y)
    else:
        riser_to_tracks(net, px, names, y_bottom=py)
        riser_to_tracks(net, mirror(px), names, y_bottom=py)

# sense nodes, latch sources and tail, mirrored about the centre
SENSE_OFFSET = 2.30
riser_to_tracks("sa_p", CENTRE - SENSE_OFFSET, ["t0", "c4"])
riser_to_tracks("sa_n", CENTRE + SENSE_OFFSET, ["t0", "c4"])
DRAIN_OFFSET = 3.925
riser_to_tracks("dp", CENTRE - DRAIN_OFFSET, ["c2", "c3"])
riser_to_tracks("dn", CENTRE + DRAIN_OFFSET, ["c2", "c3"])
riser_to_tracks("tail", CENTRE, ["c3", "c4"])
DOUT_X = 14.30
dout_top, _ = riser_to_tracks("dout", DOUT_X, ["c2"], y_top=tracks[("c2", "above", "dout")].y + 0.8)
labels.append(("dout", DOUT_X, dout_top))

# Mirror the extent of every twin onto its partner and of every other track
# of the sense amplifier and mux channels onto itself, so that each riser
# crossing one output or sense node crosses the other too.
TWINS = [("sa_p", "sa_n"), ("dp", "dn"), ("out_p", "out_n")]
SYMMETRIC = ["c5", "c4", "c3", "c2", "c1p", "c1", "t0"]
partner = {}
for left, right in TWINS:
    partner[left], partner[right] = right, left
for (name, side, net), track in list(tracks.items()):
    if name not in SYMMETRIC or not track.xs or track.net in ("dout", "q_b"):
        continue
    if track.net in partner:
        twin = tracks.get((name, side, partner[track.net]))
        if twin is None or not twin.xs:
            continue
        source = twin.xs
    else:
        source = list(track.xs)
    track.reach(mirror(min(source)))
    track.reach(mirror(max(source)))

for track in tracks.values():
    track.draw()

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

for net, x, y in labels:
    pad("met3_pin", x, y, RISER, 0.34)
    top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))

box = top.bbox()
top.shapes(index["boundary"]).insert(box)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/read_core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"read_core: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um")
