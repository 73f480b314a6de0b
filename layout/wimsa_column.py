#!/usr/bin/env python3
"""Wimsa critical column layout."""

import math
import os
import re
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "wimsa_column.gds"
PNG = ROOT / "doc" / "wimsa_column_layout.png"
NETLISTS = ROOT / "spice"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
ROWS = 16

# GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# SKY130 periphery rules (um)
DIFF_TAP_SPACE = 0.27          # difftap.3
NWELL_PDIFF_ENCLOSURE = 0.18   # difftap.8
NWELL_NTAP_ENCLOSURE = 0.18    # difftap.10
POLY_ENDCAP = 0.13             # poly.8
LICON_SIZE = 0.17              # licon.1
LICON_SPACE = 0.17             # licon.2
NPC_TO_DIFF_LICON = 0.09       # licon.4
DIFF_LICON_ENCLOSURE = 0.06    # licon.5c, taken on every side
TAP_LICON_ENCLOSURE = 0.12     # licon.7
POLY_LICON_ENCLOSURE = 0.05    # licon.8
POLY_LICON_END = 0.08          # licon.8a
NPC_LICON_ENCLOSURE = 0.1      # licon.15
LI_LICON_END = 0.08            # li.5, at both ends of a strip
MCON_SIZE = 0.17               # ct.1
MCON_MET1_END = 0.06           # m1.5
VIA_SIZE = 0.15                # via.1a
VIA_MET1_ENCLOSURE = 0.085     # via.5a, taken on every side
VIA_MET2_ENCLOSURE = 0.055     # m2.4
VIA2_SIZE = 0.2                # via2.1a
VIA2_MET2_ENCLOSURE = 0.085    # via2.5, taken on every side
VIA2_MET3_ENCLOSURE = 0.065    # m3.4
IMPLANT_ENCLOSURE = 0.125      # nsd.5a, psd.5a; of a tap, nsd.5b, psd.5b

# Drawing pitches
STUB_WIDTH = VIA_SIZE + 2 * VIA_MET2_ENCLOSURE          # met1 stubs, gate pads and met2 tracks
PAD_HEIGHT = VIA_SIZE + 2 * VIA_MET1_ENCLOSURE          # met1 at a via
POLY_PAD = (LICON_SIZE + 2 * POLY_LICON_ENCLOSURE, LICON_SIZE + 2 * POLY_LICON_END)
DIFF_END = LICON_SIZE / 2 + DIFF_LICON_ENCLOSURE        # contact centre to diffusion end
TAP_HALF = LICON_SIZE / 2 + TAP_LICON_ENCLOSURE         # half a tap strip under a rail
TAP_LICON_START = 0.3
P_TAP_INSET = max(IMPLANT_ENCLOSURE, DIFF_TAP_SPACE / 2)  # P tap to a cell edge: psd.5b, and difftap.3 with the abutting column
TAP_LICON_PITCH = 0.5
RAIL_LI_HALF = 0.17
RAIL_MET2_HALF = 0.2
ROW_BOTTOM = TAP_HALF + DIFF_TAP_SPACE                  # lowest diffusion edge above a rail
TRACK_END = 0.2                # met2 past the last via of a track
STRAP_WIDTH = 0.5
LINK_WIDTH = VIA2_SIZE + 2 * VIA2_MET3_ENCLOSURE + 0.01

# A contact's met1 stub runs past the neighbouring gate's met1 pad, so the two sit a met1
# spacing (m1.2, 0.14 um) apart: this sets the contact to gate pitch, wider than the
# front-end rules alone need.
CONTACT_TO_GATE = 0.40

# Diffusion to the nearest track and back, so that gate contacts keep 0.19 um from diffusion
# (licon.14) and NPC keeps 0.09 um from diffusion contacts (licon.4). Magic asks 0.235 um
# between a gate contact and P diffusion (licon.9 with psd.5a), hence the same gap on both sides.
FIRST_TRACK_GAP = 0.325
LAST_TRACK_GAP = 0.325

# Column grid: 25 contact and gate columns, the bitlines on the outer two
COLUMN_MARGIN = DIFF_END + DIFF_TAP_SPACE / 2
COLUMN_WIDTH = round(2 * COLUMN_MARGIN + 24 * CONTACT_TO_GATE, 2)
BL_X = COLUMN_MARGIN
BLB_X = COLUMN_WIDTH - COLUMN_MARGIN
RAIL_VIAS = (COLUMN_MARGIN + 4 * CONTACT_TO_GATE, COLUMN_WIDTH / 2, COLUMN_WIDTH - COLUMN_MARGIN - 4 * CONTACT_TO_GATE)
VSS_STRAP_X = 0.6
VDD_STRAP_X = COLUMN_WIDTH - 0.6
LABEL_X = 0.3


def um(value):
    return int(round(value * 1000))


def col(index):
    return COLUMN_MARGIN + index * CONTACT_TO_GATE


class Sheet:
    """Shapes of one cell, in um."""

    def __init__(self, layout, name=None, cell=None):
        self.layout = layout
        self.cell = cell or layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


@dataclass
class Gate:
    net: str
    w: float
    l: float
    device: str = ""            # schematic name, empty for a dummy


@dataclass
class Band:
    """A strip of cell: VSS rail at y = 0, NMOS row, met2 tracks, PMOS row, VDD rail on top."""

    n_height: float
    p_height: float
    tracks: list                # one net a track, from the NMOS side
    pitch: float = 0.4
    gaps: dict = None           # extra space below a track
    through: tuple = ()         # tracks across the whole width, so that columns abut
    passing: tuple = ()         # nets that cross on a met1 line of their own
    width: float = COLUMN_WIDTH

    def __post_init__(self):
        self.n_top = ROW_BOTTOM + self.n_height
        y = self.n_top + FIRST_TRACK_GAP - self.pitch
        self.track_y = {}
        for net in self.tracks:
            y += self.pitch + (self.gaps or {}).get(net, 0.0)
            self.track_y[net] = round(y, 3)
        self.p_bottom = y + LAST_TRACK_GAP
        self.height = round(self.p_bottom + self.p_height + DIFF_TAP_SPACE + TAP_HALF + 0.0049, 2)
        self.reach = {net: [] for net in self.track_y}


def read_devices(path):
    """Terminals and sizes of every transistor of a subcircuit file."""
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[fields[0]] = {"d": fields[1], "g": fields[2], "s": fields[3], "model": fields[5],
                              "w": float(sizes["w"]), "l": float(sizes["l"])}
    return devices


def fingers(devices, name, count):
    """One of count equal fingers of a schematic device."""
    device = devices[name]
    width = round(device["w"] / count, 3)
    if width < 0.42:
        sys.exit(f"{name}: {count} fingers of {width} um are under the 0.42 um minimum")
    return Gate(device["g"], width, device["l"], name)


def finger_count(devices, names, limit):
    """Fingers of no more than limit um that every named device can share, none under 0.42 um."""
    widths = [devices[name]["w"] for name in names]
    count = max(1, math.ceil(max(widths) / limit - 1e-6))
    while count > 1 and min(widths) / count < 0.42:
        count -= 1
    return count


def run(devices, name, count, end):
    """A device in count fingers, as strip items that end on the contact net end."""
    device = devices[name]
    other = device["s"] if end == device["d"] else device["d"]
    gate = fingers(devices, name, count)
    items = [end]
    for _ in range(count):
        items += [gate, other if items[-1] == end else end]
    return items[::-1] if items[-1] != end else items


def joined(*runs):
    """Runs that share their meeting contacts, as one strip."""
    items = list(runs[0])
    for more in runs[1:]:
        assert items[-1] == more[0], f"{items[-1]} does not meet {more[0]}"
        items += more[1:]
    return items


def check_strip(devices, items):
    """Stop when a drawn gate's terminals differ from its schematic device."""
    for index in range(1, len(items), 2):
        gate, left, right = items[index], items[index - 1], items[index + 1]
        if not gate.device:
            if not left == right == gate.net:
                sys.exit(f"dummy between {left} and {right} is not shorted")
            continue
        device = devices[gate.device]
        if device["g"] != gate.net or {left, right} != {device["d"], device["s"]}:
            sys.exit(f"{gate.device}: drawn {left}/{gate.net}/{right}, schematic {device['d']}/{device['g']}/{device['s']}")


def strip(sheet, band, kind, x, items, devices):
    """Gates on one diffusion, left to right; items alternate contact nets and gates.

    NMOS hangs from band.n_top and PMOS stands on band.p_bottom. Every contact and gate
    reaches its net's track in the channel between them, a rail, or a passing line.
    """
    check_strip(devices, items)
    nmos = kind == "n"
    edge = band.n_top if nmos else band.p_bottom
    toward = 1 if nmos else -1
    rail_net, rail_y = ("VSS", 0.0) if nmos else ("VDD", band.height)

    def span(width):
        return (edge - width, edge) if nmos else (edge, edge + width)

    # place columns
    xs, gates = [], []
    for index, item in enumerate(items):
        if index % 2:
            step = max(CONTACT_TO_GATE, item.l / 2 + DIFF_END)
            gates.append(item)
            xs.append(x + step)
            x += 2 * step
        else:
            xs.append(x)

    # draw diffusion, one rectangle a gate
    for index, gate in enumerate(gates):
        left = xs[2 * index] - (DIFF_END if index == 0 else 0)
        right = xs[2 * index + 2] + (DIFF_END if index == len(gates) - 1 else 0)
        low, high = span(gate.w)
        sheet.box(DIFF, left, low, right, high)
        sheet.box(NSDM if nmos else PSDM, left - IMPLANT_ENCLOSURE, low - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, high + IMPLANT_ENCLOSURE)

    # contact each diffusion, channel side first
    for index in range(0, len(items), 2):
        net, cx = items[index], xs[index]
        width = min(gates[i].w for i in (index // 2 - 1, index // 2) if 0 <= i < len(gates))
        centres, centre = [], edge - toward * DIFF_END
        while abs(centre - edge) + DIFF_END <= width + 1e-6:
            centres.append(centre)
            centre -= toward * (LICON_SIZE + LICON_SPACE)
        for cy in centres:
            sheet.square(LICON, cx, cy, LICON_SIZE)
        near = centres[0] + toward * (LICON_SIZE / 2 + LI_LICON_END)
        far = centres[-1] - toward * (LICON_SIZE / 2 + LI_LICON_END)
        if net == rail_net:
            sheet.box(LI, cx - LICON_SIZE / 2, near, cx + LICON_SIZE / 2, rail_y)
            continue
        sheet.box(LI, cx - LICON_SIZE / 2, near, cx + LICON_SIZE / 2, far)
        if net in band.passing:
            sheet.square(MCON, cx, centres[0], MCON_SIZE)
        elif net in band.track_y:
            track = band.track_y[net]
            sheet.square(MCON, cx, centres[0], MCON_SIZE)
            sheet.box(MET1, cx - STUB_WIDTH / 2, centres[0] - toward * (MCON_SIZE / 2 + MCON_MET1_END),
                      cx + STUB_WIDTH / 2, track + toward * PAD_HEIGHT / 2)
            sheet.square(VIA, cx, track, VIA_SIZE)
            band.reach[net].append(cx)

    # run each gate to a contact on its track
    for index, gate in enumerate(gates):
        gx, track = xs[2 * index + 1], band.track_y[gate.net]
        low, high = span(gate.w)
        end = low - POLY_ENDCAP if nmos else high + POLY_ENDCAP
        pad = max(POLY_PAD[0], gate.l)
        sheet.box(POLY, gx - gate.l / 2, end, gx + gate.l / 2, track)
        sheet.box(POLY, gx - pad / 2, track - POLY_PAD[1] / 2, gx + pad / 2, track + POLY_PAD[1] / 2)
        sheet.square(LICON, gx, track, LICON_SIZE)
        sheet.box(LI, gx - LICON_SIZE / 2, track - POLY_PAD[1] / 2, gx + LICON_SIZE / 2, track + POLY_PAD[1] / 2)
        sheet.square(MCON, gx, track, MCON_SIZE)
        sheet.box(MET1, gx - STUB_WIDTH / 2, track - PAD_HEIGHT / 2, gx + STUB_WIDTH / 2, track + PAD_HEIGHT / 2)
        sheet.square(VIA, gx, track, VIA_SIZE)
        band.reach[gate.net].append(gx)


def finish(sheet, band, links=None):
    """Tracks, rails, taps, implants, well and NPC of a band."""
    links = links or {}

    # draw each track from its first to its last via
    for net, y in band.track_y.items():
        points = band.reach[net] + links.get(net, [])
        if net in band.through:
            left, right = 0, band.width
        elif points:
            left, right = min(points) - TRACK_END, max(points) + TRACK_END
        else:
            continue
        sheet.box(MET2, left, y - STUB_WIDTH / 2, right, y + STUB_WIDTH / 2)

    # tap both rails; the P tap stops short of the cell edges inside its implant, and the N tap
    # inside its well
    for y, implant, inset in ((0.0, PSDM, P_TAP_INSET), (band.height, NSDM, NWELL_NTAP_ENCLOSURE)):
        sheet.box(TAP, inset, y - TAP_HALF, band.width - inset, y + TAP_HALF)
        sheet.box(implant, 0, y - TAP_HALF - IMPLANT_ENCLOSURE, band.width, y + TAP_HALF + IMPLANT_ENCLOSURE)
        sheet.box(LI, 0, y - RAIL_LI_HALF, band.width, y + RAIL_LI_HALF)
        sheet.box(MET2, 0, y - RAIL_MET2_HALF, band.width, y + RAIL_MET2_HALF)
        x = TAP_LICON_START
        while x < band.width - TAP_LICON_START:
            sheet.square(LICON, x, y, LICON_SIZE)
            x += TAP_LICON_PITCH
        for x in RAIL_VIAS:
            sheet.square(MCON, x, y, MCON_SIZE)
            sheet.square(MET1, x, y, PAD_HEIGHT)
            sheet.square(VIA, x, y, VIA_SIZE)

    # cover whole rows with implant, so that strips leave no narrow gaps
    if band.n_height:
        sheet.box(NSDM, 0, ROW_BOTTOM - IMPLANT_ENCLOSURE, band.width, band.n_top + IMPLANT_ENCLOSURE)
    if band.p_height:
        sheet.box(PSDM, 0, band.p_bottom - IMPLANT_ENCLOSURE, band.width, band.p_bottom + band.p_height + IMPLANT_ENCLOSURE)

    # run the well on into the mirrored neighbour
    well_top = band.height + TAP_HALF + NWELL_NTAP_ENCLOSURE
    well_bottom = band.p_bottom - NWELL_PDIFF_ENCLOSURE if band.p_height else band.height - TAP_HALF - NWELL_NTAP_ENCLOSURE
    sheet.box(NWELL, 0, well_bottom, band.width, well_top)

    # cover every gate contact with one NPC sheet
    low = min(band.track_y.values()) - LICON_SIZE / 2 - NPC_LICON_ENCLOSURE - 0.01
    high = max(band.track_y.values()) + LICON_SIZE / 2 + NPC_LICON_ENCLOSURE + 0.01
    assert low >= band.n_top - DIFF_LICON_ENCLOSURE + NPC_TO_DIFF_LICON
    assert high <= band.p_bottom + DIFF_LICON_ENCLOSURE - NPC_TO_DIFF_LICON
    sheet.box(NPC, 0, low, band.width, high)


def bitline_turn(sheet, band, net, x):
    """Bring a bitline's met1 line in over the VSS rail and onto its track."""
    y = band.track_y[net]
    sheet.box(MET1, x - STUB_WIDTH / 2, -RAIL_MET2_HALF, x + STUB_WIDTH / 2, y + PAD_HEIGHT / 2)
    sheet.square(VIA, x, y, VIA_SIZE)
    band.reach[net].append(x)


def placed_y(trans, y):
    return trans.disp.y / 1000 + (-y if trans.is_mirror() else y)


def bitcell(layout):
    """9T cell, its left half the mirror of its right half so that BL and BLB see the same load."""
    devices = read_devices(NETLISTS / "wimsa_bitcell.spice")
    sheet = Sheet(layout, "wimsa_bitcell")

    # XM7 and XM8 in two fingers and XM9 in four, so that every NMOS fits a row about 0.8 um high
    access1, access2 = fingers(devices, "XM1", 1), fingers(devices, "XM2", 1)
    down1, down2 = fingers(devices, "XM4", 1), fingers(devices, "XM6", 1)
    read1, read2 = fingers(devices, "XM7", 2), fingers(devices, "XM8", 2)
    foot = fingers(devices, "XM9", 4)
    up1, up2 = fingers(devices, "XM3", 1), fingers(devices, "XM5", 1)
    band = Band(n_height=max(g.w for g in (access1, access2, down1, down2, read1, read2, foot)),
                p_height=max(up1.w, up2.w), tracks=["WL", "RWL", "X", "Q", "QB"], gaps={"Q": 0.2},
                through=("WL", "RWL"), passing=("BL", "BLB"))

    # NMOS row: access, storage pull-down, read foot and read pull-downs
    left = ["BL", access1, "Q", down1, "VSS", foot, "X", read1, "Q", read1, "X", foot, "VSS"]
    right = [foot, "X", read2, "QB", read2, "X", foot, "VSS", down2, "QB", access2, "BLB"]
    strip(sheet, band, "n", col(0), left + right, devices)

    # long pull-ups on one VDD contact over the centre
    strip(sheet, band, "p", col(10), ["Q", up1, "VDD", up2, "QB"], devices)
    finish(sheet, band)

    # bitlines straight through on met1
    for x in (BL_X, BLB_X):
        sheet.box(MET1, x - STUB_WIDTH / 2, -RAIL_MET2_HALF, x + STUB_WIDTH / 2, band.height + RAIL_MET2_HALF)
    return sheet.cell, band


def precharge(layout):
    """Pull-ups and equalizer, reached by BL and BLB over tracks of equal length."""
    devices = read_devices(NETLISTS / "wimsa_precharge.spice")
    sheet = Sheet(layout, "wimsa_precharge")
    pull1, pull2, equalizer = (fingers(devices, name, 1) for name in ("XM1", "XM2", "XM3"))
    band = Band(n_height=0.0, p_height=max(pull1.w, pull2.w, equalizer.w),
                tracks=["BL", "BLB", "PCH_B"], through=("PCH_B",))

    # BL track from column 0 to 13, BLB track from 11 to 24
    strip(sheet, band, "p", col(7), ["BL", pull1, "VDD", pull2, "BLB"], devices)
    strip(sheet, band, "p", col(13), ["BL", equalizer, "BLB"], devices)
    bitline_turn(sheet, band, "BL", BL_X)
    bitline_turn(sheet, band, "BLB", BLB_X)
    finish(sheet, band)
    return sheet.cell, band


# Latch-node tracks kept apart from each other and from TAIL and ISO, because every femtofarad
# on SL and SLB, and twice every one between them, slows the latch nodes behind the isolation
LATCH_GAPS = {"SL": 0.5, "SLB": 0.5, "ISO": 0.5}

# Met3 links between the sense amplifier's bands. SL and SLB lie 2 um apart and 1.3 um from
# their other neighbours, TAIL and QIB, which move only with SAE.
LINKS = {"TAIL": 1.7, "SL": 3.0, "SLB": 5.0, "QIB": 6.3, "NSL": 7.0, "NSLB": 7.7, "QI": 8.4}


def sense_amp(layout):
    """Latch sense amplifier in three bands: input pair, enable and latch pull-ups, output latch."""
    devices = read_devices(NETLISTS / "wimsa_sense_amp.spice")
    sheet = Sheet(layout, "wimsa_sense_amp")

    # input pair: XMN1 (a) and XMN2 (b) in four fingers each, a b b a about the centre, with a
    # dummy shorted to TAIL at either end so that every finger sees poly on both sides
    a, b = fingers(devices, "XMN1", 4), fingers(devices, "XMN2", 4)
    dummy = Gate("TAIL", a.w, a.l)
    pair = ["TAIL", dummy, "TAIL", a, "SL", a, "TAIL", b, "SLB", b, "TAIL", b, "SLB", b, "TAIL", a, "SL", a, "TAIL", dummy, "TAIL"]
    iso1, iso2 = fingers(devices, "XMISO1", 2), fingers(devices, "XMISO2", 2)
    band_a = Band(n_height=a.w, p_height=max(iso1.w, iso2.w), tracks=["TAIL", "SL", "SLB", "ISO", "BL", "BLB"],
                  pitch=0.5, gaps=LATCH_GAPS, through=("ISO",))
    input_pair = Sheet(layout, "wimsa_sense_amp_input")
    strip(input_pair, band_a, "n", col(2), pair, devices)

    # isolation in two fingers about one latch-node contact, mirrored, so that BL and BLB
    # tracks are equal and each latch node carries a single drain
    strip(input_pair, band_a, "p", col(2), ["BL", iso1, "SL", iso1, "BL"], devices)
    strip(input_pair, band_a, "p", col(18), ["BLB", iso2, "SLB", iso2, "BLB"], devices)
    bitline_turn(input_pair, band_a, "BL", BL_X)
    bitline_turn(input_pair, band_a, "BLB", BLB_X)

    # tail in fingers of 1 um, and the set stacks unfingered on one shared VSS contact
    tail = run(devices, "XMTAIL", finger_count(devices, ["XMTAIL"], 1.0), "VSS")
    set1, enable1 = fingers(devices, "XMSD1", 1), fingers(devices, "XMSE1", 1)
    set2, enable2 = fingers(devices, "XMSD2", 1), fingers(devices, "XMSE2", 1)

    # latch pull-ups: XMP1 (a) and XMP2 (b) in two fingers each, a b b a on one island about
    # a shared SLB contact, with no dummies, so that SL and SLB stay short
    pa, pb = fingers(devices, "XMP1", 2), fingers(devices, "XMP2", 2)
    band_b = Band(n_height=max(g.w for g in (tail[1], set1, enable1, set2, enable2)), p_height=max(pa.w, pb.w),
                  tracks=["TAIL", "SAE", "NSL", "NSLB", "QI", "QIB", "SL", "SLB"], pitch=0.5, gaps={"SL": 0.5, "SLB": 0.5},
                  through=("SAE",))
    enable = Sheet(layout, "wimsa_sense_amp_enable")
    strip(enable, band_b, "n", col(1), tail, devices)
    strip(enable, band_b, "n", col(12), ["QI", set1, "SET1", enable1, "VSS", enable2, "SET2", set2, "QIB"], devices)
    strip(enable, band_b, "p", col(4), ["SL", pa, "VDD", pb, "SLB", pb, "VDD", pa, "SL"], devices)

    # output latch: node inverters, keeper and Q driver, each NMOS under its PMOS on the same
    # columns and gates, so a pair shares its finger count (fingers of 2 um at most)
    output_pairs = (("XMIN1", "XMIP1", "XMIN2", "XMIP2"), ("XMKN1", "XMKP1", "XMKN2", "XMKP2"), ("XMQN", "XMQP"))
    output_strips, start = [], 2
    for names in output_pairs:
        count = finger_count(devices, names, 2.0)
        for kind, chosen, rail in (("n", names[0::2], "VSS"), ("p", names[1::2], "VDD")):
            first = run(devices, chosen[0], count, rail)
            items = joined(first, run(devices, chosen[1], count, rail)[::-1]) if len(chosen) > 1 else first[::-1]
            output_strips.append((kind, col(start), items))
        start += len(items) + 2
    gates = [item for kind, x, items in output_strips for item in items[1::2]]
    band_c = Band(n_height=max(g.w for g in gates if devices[g.device]["model"].endswith("nfet_01v8")),
                  p_height=max(g.w for g in gates if devices[g.device]["model"].endswith("pfet_01v8")),
                  tracks=["NSL", "NSLB", "SL", "SLB", "QI", "QIB", "Q"], pitch=0.5, gaps={"SLB": 0.5})
    output = Sheet(layout, "wimsa_sense_amp_output")
    for kind, x, items in output_strips:
        strip(output, band_c, kind, x, items, devices)

    # stack the bands on shared rails: input pair mirrored under the array, enable, output mirrored
    enable_bottom = -(band_a.height + band_b.height)
    placements = ((input_pair, band_a, db.Trans(db.Trans.M0, 0, 0)),
                  (enable, band_b, db.Trans(0, um(enable_bottom))),
                  (output, band_c, db.Trans(db.Trans.M0, 0, um(enable_bottom))))
    for part, band, trans in placements:
        finish(part, band, {net: [x] for net, x in LINKS.items() if net in band.track_y})
        sheet.place(part.cell, trans)

    # link the bands on met3, with a via2 on every track of the net
    for net, x in LINKS.items():
        ys = [placed_y(trans, band.track_y[net]) for part, band, trans in placements if net in band.track_y]
        for y in ys:
            sheet.square(MET2, x, y, VIA2_SIZE + 2 * VIA2_MET2_ENCLOSURE)
            sheet.square(VIA2, x, y, VIA2_SIZE)
        sheet.box(MET3, x - LINK_WIDTH / 2, min(ys) - LINK_WIDTH / 2, x + LINK_WIDTH / 2, max(ys) + LINK_WIDTH / 2)

    ports = {"ISO": (band_a, placements[0][2], LABEL_X), "SAE": (band_b, placements[1][2], LABEL_X),
             "Q": (band_c, placements[2][2], band_c.reach["Q"][0])}
    ports = {net: (x, placed_y(trans, band.track_y[net])) for net, (band, trans, x) in ports.items()}
    rail_ys = [0.0, -band_a.height, enable_bottom, enable_bottom - band_c.height]
    return sheet.cell, ports, rail_ys


def column(layout):
    """Sixteen cells in mirrored pairs, the precharge on top and the sense amplifier at the foot."""
    sheet = Sheet(layout, "wimsa_column")
    bit, band = bitcell(layout)
    pre, pre_band = precharge(layout)
    amp, amp_ports, amp_rails = sense_amp(layout)
    pitch = band.height

    # stack rows, odd rows mirrored so that pairs share a rail
    for row in range(ROWS):
        trans = db.Trans(db.Trans.M0, 0, um((row + 1) * pitch)) if row % 2 else db.Trans(0, um(row * pitch))
        sheet.place(bit, trans)
        for net in ("WL", "RWL"):
            sheet.label(MET2, f"{net}{row}", LABEL_X, placed_y(trans, band.track_y[net]))
    top = ROWS * pitch
    sheet.place(pre, db.Trans(0, um(top)))
    sheet.place(amp, db.Trans(0, 0))

    # strap the supplies over every rail
    array_rails = [row * pitch for row in range(ROWS + 1)]
    vss_rails = array_rails[0::2] + [amp_rails[0], amp_rails[2]]
    vdd_rails = array_rails[1::2] + [top + pre_band.height, amp_rails[1], amp_rails[3]]
    for x, ys, net in ((VSS_STRAP_X, vss_rails, "VSS"), (VDD_STRAP_X, vdd_rails, "VDD")):
        for y in ys:
            sheet.square(VIA2, x, y, VIA2_SIZE)
        sheet.box(MET3, x - STRAP_WIDTH / 2, amp_rails[3] - RAIL_MET2_HALF, x + STRAP_WIDTH / 2, top + pre_band.height + RAIL_MET2_HALF)
        sheet.label(MET3, net, x, top / 2)

    # label the other ports
    sheet.label(MET1, "BL", BL_X, top / 2)
    sheet.label(MET1, "BLB", BLB_X, top / 2)
    sheet.label(MET2, "PCH_B", LABEL_X, top + pre_band.track_y["PCH_B"])
    for net, (x, y) in amp_ports.items():
        sheet.label(MET2, net, x, y)
    return sheet.cell


def implant_misses(cell):
    """Places where an implant encloses a diffusion or tap by less than IMPLANT_ENCLOSURE.

    The kit's KLayout deck that the sign-off runs holds none of nsd.5a, nsd.5b, psd.5a and
    psd.5b, so the column is measured here: each diffusion or tap grown by the enclosure must
    stay inside its implant, except where it butts on tap or diffusion.
    """
    layout = cell.layout()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    diff, tap = region(DIFF), region(TAP)
    grow = um(IMPLANT_ENCLOSURE)
    misses = []
    for implant, prefix in ((NSDM, "nsd"), (PSDM, "psd")):
        cover = region(implant)
        for inner, butting, rule in ((diff, tap, "5a"), (tap, diff, "5b")):
            outside = (inner.interacting(cover).sized(grow) - cover) - butting.sized(grow)
            for polygon in outside.each():
                box = polygon.bbox()
                misses.append(f"{prefix}.{rule} at ({box.left / 1000:g}, {box.bottom / 1000:g})")
    return misses


def picture(path):
    """Render the GDS with the kit's layer colours into a small PNG."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), 240, 1600, 0, 0, 0, db.DBox(), False)

    # name the generator in a text chunk ahead of IEND
    data = path.read_bytes()
    text = b"Comment\0Generated by layout/wimsa_column.py --png from build/gds/wimsa_column.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = data.rindex(b"IEND") - 4
    path.write_bytes(data[:end] + chunk + data[end:])


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing wimsa_column: bitcell, precharge, sense amplifier")
    top = column(layout)
    misses = implant_misses(top)
    if misses:
        sys.exit(f"wimsa_column: {len(misses)} implant enclosures under {IMPLANT_ENCLOSURE} um: " + ", ".join(misses))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")
    if "--png" in sys.argv:
        picture(PNG)
        print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
