#!/usr/bin/env python3
"""Bandgap core layout"""

import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python"))

# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed
# names and deletes them after import, so two builds at once (the fault copies) delete each
# other's files. Each build gets a private temporary folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="patina_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

PRIMITIVES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

PORTS = ["VDDA", "VSSA", "PD_HV", "PDB_HV", "VREF", "IB_REF", "IB_CAS"]

# npn array, 11 x 13 cells: Q1 centre 3x3 of the 9x9, Q3 the row above it, a dummy ring and a dummy row below
NPN_PITCH_X = 6.3
NPN_PITCH_Y = 6.71
NPN_ROWS = [
    "DDDDDDDDDDD",
    "DDDDDDDDDDD",
    "D222222222D",
    "D222222222D",
    "D222222222D",
    "D222111222D",
    "D222111222D",
    "D222111222D",
    "D222222222D",
    "D222222222D",
    "D222222222D",
    "D333333333D",
    "DDDDDDDDDDD",
]
NPN_NETS = {"1": "VA", "2": "q2", "3": "q3"}

# R1 and R2 interdigitated: R1 spread through the row, dummies at both ends
RES_PITCH = 2.0
RES_COUNT = 51
R1_POSITIONS = [5, 13, 21, 29, 37, 45]

# MOS rows from the bottom: (instance, type, w, l, ng, drain, gate, source)
# Multi-finger strips alternate source, drain, source from the left.
MOS_ROWS = [
    [
        ("XMB0", "n", 2, 4, 1, "ib_amp", "ib_amp", "VSSA"),
        ("XMB1", "n", 2, 4, 1, "pbias", "ib_amp", "VSSA"),
        ("XM3", "n", 4, 10, 1, "diode", "diode", "VSSA"),
        ("XM4", "n", 4, 10, 1, "first", "diode", "VSSA"),
        ("XM5", "n", 8, 10, 2, "VBP", "first", "VSSA"),
        ("XMN1", "n", 2, 2, 1, "ramp", "ramp", "VSSA"),
        ("XMN2", "n", 2, 2, 1, "first", "ramp", "VSSA"),
        ("XMCL", "n", 10, 1, 1, "VDDA", "ib_amp", "first"),
        ("XAMP_MP1", "n", 0.5, 0.5, 1, "ib_amp", "PD_HV", "VSSA"),
        ("XAMP_MP3", "n", 0.5, 0.5, 1, "first", "PD_HV", "VSSA"),
        ("XAMP_MI2", "n", 0.5, 0.5, 1, "pdb", "PD_HV", "VSSA"),
    ],
    [
        ("XMD", "n", 2, 4, 1, "vbc", "vbc", "cut"),
        ("XMP3", "n", 2, 0.5, 1, "cut", "PDB_HV", "VSSA"),
        ("XMP4", "n", 0.5, 1, 1, "VREF", "PD_HV", "VSSA"),
        ("XSTART_MS2", "n", 20, 0.5, 2, "low", "VREF", "VSSA"),
        ("XSTART_MR", "n", 1, 2, 1, "kick", "VREF", "VSSA"),
        ("XSTART_ML3", "n", 0.5, 0.5, 1, "kick", "released", "VSSA"),
        ("XSTART_ML6", "n", 0.5, 0.5, 1, "released", "kick", "VSSA"),
        ("XSTART_MA", "n", 1, 0.5, 1, "released", "low", "VSSA"),
        ("XSTART_MP1", "n", 0.5, 0.5, 1, "kick", "PD_HV", "VSSA"),
        ("XSTART_MK", "n", 0.3, 10, 1, "VBP", "kick", "inject"),
        ("XSTART_MK2", "n", 0.3, 10, 1, "inject", "VDDA", "VSSA"),
    ],
    [
        ("XMS1", "p", 8, 5, 1, "s1", "VBP", "VDDA"),
        ("XMS2", "p", 8, 5, 1, "s2", "VBP", "VDDA"),
        ("XMS3", "p", 8, 5, 1, "s3", "VBP", "VDDA"),
        ("XMS4", "p", 8, 5, 1, "s4", "VBP", "VDDA"),
        ("XMS5", "p", 8, 5, 1, "s5", "VBP", "VDDA"),
        ("XMS6", "p", 8, 5, 1, "s6", "VBP", "VDDA"),
        ("XMS7", "p", 2, 5, 1, "s7", "VBP", "VDDA"),
        ("XMB2", "p", 8, 5, 1, "pbias", "pbias", "VDDA"),
        ("XMT", "p", 8, 5, 1, "tail", "pbias", "VDDA"),
        ("XM6", "p", 8, 5, 1, "VBP", "pbias", "VDDA"),
    ],
    [
        ("XMC1", "p", 8, 1, 1, "VA", "vbc", "s1"),
        ("XMC2", "p", 8, 1, 1, "VB", "vbc", "s2"),
        ("XMC3", "p", 8, 1, 1, "VREF", "vbc", "s3"),
        ("XMC4", "p", 8, 1, 1, "IB_REF", "vbc", "s4"),
        ("XMC5", "p", 8, 1, 1, "IB_CAS", "vbc", "s5"),
        ("XMC6", "p", 8, 1, 1, "ib_amp", "vbc", "s6"),
        ("XMC7", "p", 2, 1, 1, "vbc", "vbc", "s7"),
        ("XMP1", "p", 1, 0.5, 1, "VBP", "PDB_HV", "VDDA"),
        ("XMP2", "p", 1, 0.5, 1, "vbc", "PDB_HV", "VDDA"),
        ("XAMP_MI1", "p", 0.5, 0.5, 1, "pdb", "PD_HV", "VDDA"),
        ("XAMP_MP2", "p", 0.5, 0.5, 1, "pbias", "pdb", "VDDA"),
    ],
    # start-up sense chain and latch pull-ups
    [
        ("XSTART_MS1_1", "p", 0.3, 10, 1, "sense_1", "VSSA", "VDDA"),
        ("XSTART_MS1_2", "p", 0.3, 10, 1, "sense_2", "VSSA", "sense_1"),
        ("XSTART_MS1_3", "p", 0.3, 10, 1, "sense_3", "VSSA", "sense_2"),
        ("XSTART_MS1_4", "p", 0.3, 10, 1, "sense_4", "VSSA", "sense_3"),
        ("XSTART_MS1_5", "p", 0.3, 10, 1, "sense_5", "VSSA", "sense_4"),
    ],
    [
        ("XSTART_MS1_6", "p", 0.3, 10, 1, "low", "VSSA", "sense_5"),
        ("XSTART_ML1", "p", 0.3, 10, 1, "kick_1", "PD_HV", "VDDA"),
        ("XSTART_ML2", "p", 0.3, 10, 1, "kick", "released", "kick_1"),
        ("XSTART_ML4", "p", 0.3, 10, 1, "released_1", "PD_HV", "VDDA"),
        ("XSTART_ML5", "p", 0.3, 10, 1, "released", "kick", "released_1"),
    ],
    # input pair as a common centroid, A B B A
    [
        ("XM1A", "p", 40, 3, 4, "first", "VB", "tail"),
        ("XM2A", "p", 40, 3, 4, "diode", "VA", "tail"),
        ("XM2B", "p", 40, 3, 4, "diode", "VA", "tail"),
        ("XM1B", "p", 40, 3, 4, "first", "VB", "tail"),
    ],
]

# MIM capacitors: (instance, side in um, top plate, bottom plate)
CAPS = [
    ("XCC", 20.0, "first", "comp"),
    ("XCS", 20.0, "VDDA", "ramp"),
    ("XCL", 10.0, "low", "VDDA"),
]

# nulling resistor
NULLING_LENGTH = 40.0

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
BLOCK_GAP = 3.0


class Layout:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bandgap")
        self.lines = []
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, name, x, y, size=0.19):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))

    def shapes_of(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()), key=lambda b: (b.left, b.bottom))

    def vertical_stub(self, x, y_from, y_to):
        self.box("Metal1", x - STUB_WIDTH / 2, y_from, x + STUB_WIDTH / 2, y_to)

    def track(self, net, y, x1, x2):
        self.lines.append((net, y, min(x1, x2), max(x1, x2)))

    def drop(self, net, x, y_terminal, y_track):
        """Metal1 stub from a terminal to its track, with a Via1 on the track."""
        end = y_track - 0.15 if y_track < y_terminal else y_track + 0.15
        self.vertical_stub(x, y_terminal, end)
        self.cut("Via1", x, y_track)
        self.track(net, y_track, x, x)


def tracks_of(nets, first_y, step):
    return {net: first_y + step * index for index, net in enumerate(sorted(nets))}


def draw_npn_array(lay, x0, y0):
    source = pya.Layout()
    source.read(PRIMITIVES)
    npn = lay.layout.create_cell("npn13G2")
    npn.copy_tree(source.cell("npn13G2"))

    columns = len(NPN_ROWS[0])
    left = x0 + 3.35
    bottom = y0 + 3.33
    for row, pattern in enumerate(NPN_ROWS):
        cy = bottom + row * NPN_PITCH_Y
        for column, kind in enumerate(pattern):
            cx = left + column * NPN_PITCH_X
            lay.place(npn, cx, cy)

            # collector to base strap
            lay.box("Metal1", cx + 0.6, cy - 1.25, cx + 0.9, cy + 1.26)
            if kind == "D":
                lay.cut("Via1", cx + 0.75, cy)
                continue
            net = NPN_NETS[kind]
            y_track = cy + (2.2 if net == "q2" else 3.0)
            lay.drop(net, cx + 0.75, cy + 1.2, y_track)

        # emitter bus, VSSA
        lay.box("Metal2", left - 3.35, cy - 0.4, left + (columns - 1) * NPN_PITCH_X + 3.35, cy + 0.4)
        lay.track("VSSA", cy, left - 3.35, left - 3.35)

    # substrate ties on the shared rings between columns
    top = bottom + (len(NPN_ROWS) - 1) * NPN_PITCH_Y
    for boundary in range(columns + 1):
        x = left - 3.15 + boundary * NPN_PITCH_X
        if boundary in (0, columns):
            x += 0.25 if boundary == 0 else -0.25
        lay.box("Metal1", x - 0.15, bottom - 3.0, x + 0.15, top + 3.4)
        for row in range(len(NPN_ROWS)):
            cy = bottom + row * NPN_PITCH_Y
            for offset in (-2.4, -1.6, -0.8, 0.8, 1.6, 2.4):
                lay.cut("Cont", x, cy + offset, 0.16)
            lay.cut("Via1", x, cy)
    return top + 3.78


def draw_resistors(lay, x0, y0):
    segment = lay.pcell("rppd", w="1u", l="6.6u", b=0)
    head_bottom, head_top = -0.28, 6.88
    x_of = [x0 + 1.0 + position * RES_PITCH for position in range(RES_COUNT)]
    for x in x_of:
        lay.place(segment, x, y0)
    centre = [x + 0.5 for x in x_of]
    lines = {"T2": y0 + 7.7, "T3": y0 + 8.5, "T4": y0 + 9.3, "B2": y0 - 1.1, "B3": y0 - 1.9, "B4": y0 - 2.7}

    def strap(p, q, y):
        if q == p + 1:
            lay.box("Metal1", x_of[p] + 0.02, y0 + y - 0.15, x_of[q] + 0.98, y0 + y + 0.15)
        else:
            for position in (p, q):
                lay.cut("Via1", centre[position], y0 + y)
            lay.box("Metal2", centre[p] - 0.2, y0 + y - 0.2, centre[q] + 0.2, y0 + y + 0.2)

    # R2 serpentine, joined at the bottom after odd segments
    r2 = [p for p in range(1, RES_COUNT - 1) if p not in R1_POSITIONS]
    for index in range(len(r2) - 1):
        strap(r2[index], r2[index + 1], head_bottom if index % 2 == 0 else head_top)
    lay.drop("VREF", centre[r2[0]], y0 + head_top, lines["T4"])
    lay.drop("q3", centre[r2[-1]], y0 + head_bottom, lines["B3"])

    # R1 serpentine on its own lines
    for index in range(len(R1_POSITIONS) - 1):
        p, q = R1_POSITIONS[index], R1_POSITIONS[index + 1]
        side, head = ("B2", head_bottom) if index % 2 == 0 else ("T2", head_top)
        net = f"r1_{index + 1}"
        lay.drop(net, centre[p], y0 + head, lines[side])
        lay.drop(net, centre[q], y0 + head, lines[side])
    lay.drop("VB", centre[R1_POSITIONS[0]], y0 + head_top, lines["T2"])
    lay.drop("q2", centre[R1_POSITIONS[-1]], y0 + head_top, lines["T3"])

    # end dummies, both heads to VSSA beside the segment
    for position, side in ((0, -1), (RES_COUNT - 1, 1)):
        x = centre[position] + side * 0.95
        lay.box("Metal1", x - 0.15, y0 + head_bottom - 0.15, x + 0.15, y0 + head_top + 0.15)
        for head in (head_bottom, head_top):
            lay.box("Metal1", min(x, centre[position]), y0 + head - 0.15, max(x, centre[position]), y0 + head + 0.15)
        lay.drop("VSSA", x, y0 + head_bottom, lines["B4"])
        tie = lay.pcell("ptap1", w="0.78u", l="0.78u")
        tie_x = x + side * 1.2 - 0.39
        lay.place(tie, tie_x, y0 + 3.0)
        lay.box("Metal1", min(x, tie_x + 0.39), y0 + 3.24, max(x, tie_x + 0.39), y0 + 3.54)
    return y0 + 9.8, y0 - 3.1


def draw_nulling_resistor(lay, x0, y0):
    resistor = lay.pcell("rppd", w="0.5u", l=f"{NULLING_LENGTH}u", b=0)
    # Turn the resistor on its side so that the 40 um body lies along the row.
    lay.place(resistor, x0 + NULLING_LENGTH + 1.0, y0, rotation=1)
    left_head = x0 + 1.0 - 0.28
    right_head = x0 + NULLING_LENGTH + 1.0 + 0.28
    lay.drop("comp", left_head, y0 + 0.25, y0 - 1.2)
    lay.drop("VBP", right_head, y0 + 0.25, y0 - 2.0)
    return y0 + 1.0


def draw_mos_row(lay, devices, x0, y0):
    kind = devices[0][1]
    cells = []
    for name, _, w, l, ng, drain, gate, source in devices:
        model = "nmosHV" if kind == "n" else "pmosHV"
        cells.append((lay.pcell(model, w=f"{w}u", l=f"{l}u", ng=ng), w / ng, drain, gate, source))
    height = max(finger_w for _, finger_w, *_ in cells)

    sd_nets = {net for *_, drain, _, source in cells for net in (drain, source)} | {"VSSA" if kind == "n" else "VDDA"}
    gate_nets = {gate for *_, gate, _ in cells}
    sd_tracks = tracks_of(sd_nets, y0 - 1.2, -TRACK_PITCH)
    gate_tracks = tracks_of(gate_nets, y0 + height + 1.4, TRACK_PITCH)
    rail = "VSSA" if kind == "n" else "VDDA"

    def tap(x):
        if kind == "n":
            tie = lay.pcell("ptap1", w="0.78u", l="0.78u")
            lay.place(tie, x, y0)
            lay.drop(rail, x + 0.39, y0 + 0.39, sd_tracks[rail])
            return x + 0.78
        tie = lay.pcell("ntap1", w="1u", l="1u")
        lay.place(tie, x, y0)
        lay.drop(rail, x + 0.5, y0 + 0.5, sd_tracks[rail])
        return x + 1.0

    gap = 1.0 if kind == "n" else 1.6
    x = tap(x0) + gap
    since_tap = 0.0
    for index, (cell, finger_w, drain, gate, source) in enumerate(cells):
        lay.place(cell, x, y0)
        strips = lay.shapes_of(cell, "Metal1")
        fingers = [b for b in lay.shapes_of(cell, "GatPoly") if b.height() > finger_w]

        # source and drain strips
        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            lay.drop(net, x + strip.center().x, y0 + 0.1, sd_tracks[net])

        # gate contacts over a poly bar
        top = y0 + finger_w
        for finger in fingers:
            lay.box("GatPoly", x + finger.left, top, x + finger.right, top + 0.62)
            lay.cut("Cont", x + finger.center().x, top + 0.44, 0.16)
        lay.box("GatPoly", x + fingers[0].left, top + 0.26, x + fingers[-1].right, top + 0.62)
        lay.box("Metal1", x + fingers[0].center().x - 0.2, top + 0.29, x + fingers[-1].center().x + 0.2, top + 0.59)
        middle = x + (fingers[0].center().x + fingers[-1].center().x) / 2
        lay.drop(gate, middle, top + 0.44, gate_tracks[gate])

        width = cell.dbbox().width() - (1.24 if kind == "p" else 0.54)
        x += width + gap
        since_tap += width + gap
        if since_tap > 9.0 and index < len(cells) - 1:
            x = tap(x) + gap
            since_tap = 0.0
    right = tap(x)

    # well and thick oxide over the whole row
    lay.box("ThickGateOx", x0 - 0.7, y0 - 0.7, right + 0.7, y0 + height + 1.0)
    if kind == "p":
        lay.box("NWell", x0 - 0.7, y0 - 0.7, right + 0.7, y0 + max(height, 1.0) + 0.75)
    return (max(gate_tracks.values()) + 0.8, min(sd_tracks.values()) - 0.8)


def draw_caps(lay, x0, y0):
    """MIM capacitors side by side, each joined at its own heights so that their tracks never meet."""
    x = x0
    for index, (_, size, top_net, bottom_net) in enumerate(CAPS):
        cap = lay.pcell("cmim", w=f"{size}u", l=f"{size}u")
        lay.place(cap, x, y0)

        # bottom plate, Metal5, through a stack below the MIM edge
        y_bottom = y0 - 2.0 - 1.2 * index
        lay.place(lay.pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), x + 1.0, y_bottom)
        lay.top.shapes(lay.layout.layer(67, 0)).insert(pya.DBox(x + 0.5, y_bottom - 0.4, x + 1.5, y0 - 0.3))
        lay.track(bottom_net, y_bottom, x + 1.0, x + 1.0)

        # top plate, TopMetal1, through a stack left of the cap
        y_top = y0 + 3.0 + 2.5 * index
        lay.place(lay.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), x - 3.0, y_top)
        lay.top.shapes(lay.layout.layer(126, 0)).insert(pya.DBox(x - 4.0, y_top - 1.0, x + 1.0, y_top + 1.0))
        lay.track(top_net, y_top, x - 3.0, x - 3.0)
        x += size + 8.0


def draw_trunks(lay):
    """Join every net's Metal2 tracks through one Metal3 trunk at the left."""
    heights = {}
    for net, y, *_ in lay.lines:
        heights.setdefault(net, set()).add(round(y, 3))
    trunked = sorted(net for net in heights if len(heights[net]) > 1 or net in PORTS)
    x_of = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(trunked)}

    # Move the blocks right of the trunks.
    shift = len(trunked) * TRUNK_PITCH + BLOCK_GAP
    lay.top.transform(pya.DTrans(pya.DVector(shift, 0)))
    lay.lines = [(net, y, x1 + shift, x2 + shift) for net, y, x1, x2 in lay.lines]
    print(f"layout: {len(trunked)} trunks", flush=True)

    # merge the pieces of each track
    merged = {}
    for net, y, x1, x2 in lay.lines:
        key = (net, round(y, 3))
        low, high = merged.get(key, (x1, x2))
        merged[key] = (min(low, x1), max(high, x2))
    spans = {}
    for (net, y), (x1, x2) in merged.items():
        if net in x_of:
            x1 = min(x1, x_of[net])
            lay.cut("Via2", x_of[net], y)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        lay.box("Metal2", x1 - 0.2, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)
    for net, (low, high) in spans.items():
        x = x_of[net]
        lay.box("Metal3", x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, max(high, low + 0.6) + 0.3)
        if net in PORTS:
            lay.box("Metal3.pin", x - TRUNK_WIDTH / 2 + 0.05, low - 0.25, x + TRUNK_WIDTH / 2 - 0.05, low + 0.5)
            lay.top.shapes(lay.layer("Metal3.text")).insert(pya.DText(net, pya.DTrans(pya.DVector(x, low))))


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bandgap.gds"
    lay = Layout()

    print("layout: npn array", flush=True)
    y = draw_npn_array(lay, 0.0, 0.0)

    print("layout: R1 and R2", flush=True)
    top, _ = draw_resistors(lay, 0.0, y + 5.0)

    print("layout: nulling resistor", flush=True)
    y = draw_nulling_resistor(lay, 0.0, top + 4.0)

    print("layout: MOS rows", flush=True)
    for devices in MOS_ROWS:
        sd_count = len({n for d in devices for n in (d[5], d[7])}) + 1
        base = y + 2.0 + sd_count * TRACK_PITCH
        y, _ = draw_mos_row(lay, devices, 0.0, base)

    print("layout: MIM capacitors", flush=True)
    draw_caps(lay, 10.0, y + 3.0 + 1.2 * len(CAPS))

    print("layout: trunks", flush=True)
    draw_trunks(lay)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    lay.layout.write(output)
    print(f"layout: wrote {output}, {lay.top.dbbox().width():.1f} x {lay.top.dbbox().height():.1f} um", flush=True)


if __name__ == "__main__":
    main()
