# ----------------------------------------------------------------------------
# driver.py    layout of the three-tap CML output driver
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, cut, finger, gate_contact, label, layout, mid, pcell, place, via_array, write  # noqa: E402

# ============================================================================
# Device sizes
# ============================================================================

UNIT     = {"w": "1.95u",  "l": "0.5u",  "ng": "1"}   # tail and DAC finger
DIODE    = {"w": "1.94u",  "l": "0.5u",  "ng": "1"}   # 7.75 um / 4 on the 5 nm grid
MAIN     = {"w": "60u",    "l": "0.13u", "ng": "15"}  # XMMP XMMN
POST     = {"w": "32u",    "l": "0.13u", "ng": "8"}   # XMPP XMPN
PRE      = {"w": "16u",    "l": "0.13u", "ng": "4"}   # XMCP XMCN
TERM     = {"w": "20u",    "l": "3.58u"}              # XRP XRN
SWITCH   = {0: {"w": "3.41u",  "l": "0.13u", "ng": "1"},
            1: {"w": "6.82u",  "l": "0.13u", "ng": "2"},
            2: {"w": "13.64u", "l": "0.13u", "ng": "4"},
            3: {"w": "27.28u", "l": "0.13u", "ng": "8"}}
REPLICA  = {"w": "2u",     "l": "0.13u", "ng": "1"}   # XMSR XMSRC
HOLD     = {"w": "1u",     "l": "0.13u", "ng": "1"}   # XMGM3 XMGP3 XMGC3
PASS     = {"main": {"w": "27u", "l": "0.13u", "ng": "9"},
            "post": {"w": "14u", "l": "0.13u", "ng": "7"},
            "pre":  {"w": "7u",  "l": "0.13u", "ng": "7"}}
INV_P    = {"w": "8u",     "l": "0.13u", "ng": "4"}   # XMI1
INV_N    = {"w": "4u",     "l": "0.13u", "ng": "2"}   # XMI2
INVC_P   = {"w": "2u",     "l": "0.13u", "ng": "1"}   # XMIC1
INVC_N   = {"w": "1u",     "l": "0.13u", "ng": "1"}   # XMIC2
TAP      = {"w": "1u",     "l": "1u"}

# ============================================================================
# Floor plan, um
# ============================================================================
# x = 0 is the axis of the output stage. Rows of unit fingers are centred on
# it, the enable gates sit in the empty space left of the tail array and the
# pre DAC, and the two output halves are mirror images.

PITCH     = 1.40            # unit finger pitch, Activ 1.18 plus 0.22
GATE_Y    = 2.40            # unit gate contact above the Activ bottom
TOP_GAP   = 2.90            # unit Activ bottom to its first track above
LOW_GAP   = 0.45            # unit Activ bottom to its first track below
SPACE     = 0.30            # between tracks
EDGE      = 79.0            # left and right block edges
SPINE     = (40.6, 45.6)    # vss spines on both sides, |x|
BOTTOM    = (0.0, 3.0)      # vss strap
TIE       = 0.60            # substrate tie strip height

# ---- vertical order, bottom to top ----
PRE_SWITCH_Y   = 4.40       # switch Activ bottoms
PRE_TRACKS_Y   = 9.00       # lowest source track of the pre DAC
POST_VSS       = (20.0, 22.0)
POST_SWITCH_Y  = 23.40
POST_TRACKS_Y  = 28.00
TAIL_Y         = 44.00      # Activ bottom of tail row 0
TAIL_PITCH     = 7.85
PAIR_Y         = 81.40      # Activ bottom of the pairs
TERM_Y         = 89.70      # termination body bottom
VDD_STRAP      = (93.10, 97.10)

# ---- outn half, drawn once and mirrored for outp ----
PAIR_GAP   = 1.0            # between the two main devices
DEVICE_GAP = 1.2
BUS        = (-9.6, -1.6)   # outn route on Metal4 from the pairs to the pad end
TERM_X     = -31.0          # left end of the termination body

# ---- tracks under the pairs, bottom to top ----
PAIR_TRACKS = [("tc", 0.8), ("tp", 1.2), ("tm", 2.0), ("gate_pre", 0.3), ("gate_post", 0.3),
               ("gate_main", 0.3)]

# ---- risers from the tails to the pair sources ----
TM_SPINE = (-1.5, 1.5)      # Metal3
TP_RISER = (-5.2, -3.2)     # Metal4
TC_RISER = (3.2, 5.2)       # Metal4

# ---- supply straps ----
# Extraction gives capacitance only, so the drop at the top swing code, with
# 10.6 mA through one termination and the tails, is estimated by hand. The
# sheet resistance is 88 mohm/sq on Metal2 to Metal4 (the kit's typical
# interconnect technology file). A current drawn evenly along a strap counts
# half its length.
#
#   path                                 metal    width  length  current  drop
#                                                 um     um      mA       mV
#   vdd pin to a termination's far end   M2+M3    4.0    11+20   10.6     2.5
#   termination head to the pair drains  M2+M3    2.3    12      6.4      0.8
#   tail row to the spines, per half     M2       1.4    42      1.3      1.8
#   spine, tail rows to the strap        M3       5.0    54      5.3      5.0
#   bottom strap, spine to the vss pin   M2+M3    3.0    44      5.3      3.4
#
# The tail sources thus sit up to 10 mV above the vss pin. The diodes share
# the vss of their own rows, so the mirror ratios keep, and only the tails'
# headroom pays. The main diode sits at the row centre, about 0.6 mV above
# the row's mean, which is 0.5 % more tail current at the top code.

# ---- control lines on Metal3, left of the arrays ----
LINES = {"vdd": (-78.6, -77.4), "en_drv": (-76.9, -76.5), "en_b": (-76.1, -75.7),
         "ib_post": (-75.3, -74.9), "nbp": (-74.5, -74.1),
         "en_pre": (-76.9, -76.5), "en_pc": (-76.1, -75.7),
         "ib_main": (-47.5, -47.1), "nbm": (-46.7, -46.3),
         "ib_pre": (-47.5, -47.1), "nbc": (-46.7, -46.3)}

# ============================================================================
# Drawing helpers
# ============================================================================


def strip(cell, x, y1, y2, width=0.16):
    box(cell, "m1", x - width / 2, y1, x + width / 2, y2)


def via_pad(cell, x, y):
    box(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    cut(cell, "via1", x, y)


def via_stack(cell, x1, y1, x2, y2, low, high):
    """Plates and cut arrays from Metal<low> to Metal<high> over one box."""
    for level in range(low, high + 1):
        box(cell, f"m{level}", x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, f"via{level}", x1, y1, x2, y2)


def tracks(base, order, upward):
    """Track spans from a base line, each (net, width), SPACE apart."""
    spans = {}
    y = base
    for net, width in order:
        if upward:
            spans[net] = (y, y + width)
            y += width + SPACE
        else:
            spans[net] = (y - width, y)
            y -= width + SPACE
    return spans


def tie_strip(cell, x1, x2, y):
    """Substrate tie from x1 to x2 with its Metal1 widened for vias."""
    place(cell, pcell("ptap1", {"w": f"{round(x2 - x1, 2)}u", "l": f"{TIE}u"}), x1, y)
    box(cell, "m1", x1 + 0.16, y + 0.15, x2 - 0.16, y + 0.45)


def tie_to_spines(cell, end, y):
    """A tie strip ending at |x| = end joined to both vss spines."""
    span = (y + 0.1, y + 0.5)
    for side in (-1, 1):
        inner = min(end, SPINE[0]) - 2.0
        x1, x2 = sorted((side * inner, side * SPINE[1]))
        box(cell, "m2", x1, span[0], x2, span[1])
        v1, v2 = sorted((side * inner, side * min(end - 0.2, SPINE[1])))
        via_array(cell, "via1", v1, span[0], v2, span[1])
        s1, s2 = sorted((side * SPINE[0], side * SPINE[1]))
        via_array(cell, "via2", s1, span[0], s2, span[1])


class Device:
    """A kit MOS cell with its gate strap below and a pad at one end.

    Strips 0, 2, 4 ... are the bottom terminal and 1, 3, 5 ... the top one.
    """

    def __init__(self, cell, kind, size, x, y, pad="left"):
        fingers = int(size["ng"])
        length = float(size["l"].rstrip("u"))
        pitch = length + 0.38
        self.height = finger(size)
        self.x, self.y = x, y
        place(cell, pcell(kind, size), x, y)
        centres = [x + 0.15 + pitch * i for i in range(fingers + 1)]
        self.bottom, self.top = centres[0::2], centres[1::2]
        self.left, self.right = x, x + 0.3 + pitch * fingers
        gate_left, gate_right = x + 0.34, x + 0.34 + pitch * (fingers - 1) + length
        if pad == "left":
            self.pad = (x - 0.38, y - 0.34)
            gate_left = self.pad[0] - 0.15
        else:
            self.pad = (self.right + 0.38, y - 0.34)
            gate_right = self.pad[0] + 0.15
        box(cell, "poly", gate_left, y - 0.49, gate_right, y - 0.16)
        gate_contact(cell, *self.pad)

    def top_bar(self, cell):
        """Drain strips joined over the device, returning the bar's y span."""
        y = self.y + self.height
        for x in self.top:
            strip(cell, x, y, y + 0.2)
        box(cell, "m1", self.top[0] - 0.08, y + 0.2, self.top[-1] + 0.08, y + 0.5)
        return (y + 0.2, y + 0.5)

    def bottom_bar(self, cell):
        for x in self.bottom:
            strip(cell, x, self.y - 0.67, self.y)
        box(cell, "m1", self.bottom[0] - 0.08, self.y - 0.97, self.bottom[-1] + 0.08, self.y - 0.67)
        return (self.y - 0.97, self.y - 0.67)


# ============================================================================
# Rows of unit fingers
# ============================================================================
# Every unit is a single finger in its own Activ, so all of them see the same
# edges, and a row of them can interleave branches freely. Sources go down
# and drains and gates go up, each on a Metal1 strip to its own Metal2
# track. A dummy has gate, drain and source on vss.

def unit_row(cell, x0, y0, units, kinds, below, above):
    """Units from x0, each a key of kinds: (size, source, drain, gate)."""
    for i, key in enumerate(units):
        x = x0 + i * PITCH
        size, source, drain, gate = kinds[key]
        place(cell, pcell("nmos", size), x, y0)
        sx, dx, gx = x + 0.15, x + 1.03, x + 0.59
        gy = y0 + GATE_Y
        box(cell, "poly", x + 0.34, y0 + 1.9, x + 0.84, gy + 0.15)
        box(cell, "cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        box(cell, "m1", gx - 0.16, gy - 0.16, gx + 0.16, gy + 0.16)

        # source down to its track
        y = mid(below[source])
        strip(cell, sx, y, y0 + 0.3)
        via_pad(cell, sx, y)

        if drain == gate:
            box(cell, "m1", gx - 0.16, gy - 0.16, dx + 0.08, gy + 0.16)
            if drain in below:
                y = mid(below[drain])
                strip(cell, dx, y, gy + 0.16)
            else:
                y = mid(above[drain])
                strip(cell, dx, y0 + 1.6, y)
            via_pad(cell, dx, y)
            continue

        y = mid(above[drain])
        strip(cell, dx, y0 + 1.6, y)
        via_pad(cell, dx, y)
        y = mid(above[gate])
        strip(cell, gx, gy, y, 0.2)
        via_pad(cell, gx, y)


def lane(x_unit):
    """Centre of the free Metal1 lane between two units' source strips."""
    return x_unit + 0.85


def lane_vias(cell, x, span):
    box(cell, "m1", x - 0.25, span[0], x + 0.25, span[1])
    via_array(cell, "via1", x - 0.25, span[0], x + 0.25, span[1])


def interleave(counts, centre=None):
    """A row of len sum(counts) whose groups share their centroid.

    Groups take mirrored pairs of places, spread evenly over the half row,
    and the group named by centre takes the middle place of an odd row.
    """
    total = sum(counts.values())
    half = total // 2
    wanted = []
    for key, count in counts.items():
        pairs = count // 2
        for k in range(pairs):
            wanted.append(((k + 0.5) / pairs, key))
        if count % 2 and key != centre:
            raise ValueError(f"group {key} is odd but not the centre group")
    wanted.sort()
    left = [key for _, key in wanted]
    if len(left) != half:
        raise ValueError("groups do not fill the row")
    row = left + ([centre] if total % 2 else []) + left[::-1]
    return row


# ============================================================================
# Tail array and DACs
# ============================================================================

def tail_array(cell):
    """Four rows of 56 tail fingers, the four diode fingers at the centre."""
    kinds = {"t": (UNIT, "vss", "tm", "nbm"), "d": (DIODE, "vss", "ib_main", "ib_main"),
             "x": (UNIT, "vss", "vss", "vss")}
    rows = []
    for k in range(4):
        centre = ["d", "d"] if k in (1, 2) else ["x", "x"]
        units = ["x"] + ["t"] * 28 + centre + ["t"] * 28 + ["x"]
        y0 = TAIL_Y + k * TAIL_PITCH
        x0 = -len(units) * PITCH / 2 + 0.11
        below = tracks(y0 - LOW_GAP, [("vss", 1.4)], False)
        order = [("tm", 1.4), ("nbm", 0.3)] + ([("ib_main", 0.3)] if k in (1, 2) else [])
        above = tracks(y0 + TOP_GAP, order, True)
        unit_row(cell, x0, y0, units, kinds, below, above)
        right = x0 + len(units) * PITCH - 0.22

        # ---- tracks, vss out to the spines ----
        box(cell, "m2", -SPINE[1], below["vss"][0], SPINE[1], below["vss"][1])
        tie_strip(cell, x0, right, mid(below["vss"]) - TIE / 2)
        for side in (-1, 1):
            via_array(cell, "via2", side * SPINE[0], below["vss"][0], side * SPINE[1], below["vss"][1])
        box(cell, "m2", x0, above["tm"][0], right, above["tm"][1])
        box(cell, "m2", LINES["nbm"][0], above["nbm"][0], right, above["nbm"][1])
        via_array(cell, "via2", TM_SPINE[0], above["tm"][0], TM_SPINE[1], above["tm"][1])
        cut(cell, "via2", mid(LINES["nbm"]), mid(above["nbm"]))
        if "ib_main" in above:
            box(cell, "m2", LINES["ib_main"][0], above["ib_main"][0], 2.0, above["ib_main"][1])
            cut(cell, "via2", mid(LINES["ib_main"]), mid(above["ib_main"]))
        rows.append(above)
    return rows


def dac(cell, name, bits, switch_y, tracks_y, vss_track):
    """One DAC: a row of unit fingers, its source tracks and the switches below.

    The source tracks widen with their branch, so every branch's fingers see
    the same drop along their track and the binary weights hold.
    """
    tail, gate, diode, replica = {"post": ("tp", "nbp", "ib_post", "sr"),
                                  "pre": ("tc", "nbc", "ib_pre", "src")}[name]
    source = {"post": "s", "pre": "sc"}[name]
    kinds = {"d": (DIODE, replica, diode, diode), "x": (UNIT, "vss", "vss", "vss")}
    counts = {"d": 4}
    for b in range(bits):
        kinds[f"b{b}"] = (UNIT, f"{source}{b}", tail, gate)
        counts[f"b{b}"] = 7 << b
    units = ["x"] + interleave(counts, centre="b0") + ["x"]
    x0 = -len(units) * PITCH / 2 + 0.11
    right = x0 + len(units) * PITCH - 0.22

    # ---- source tracks, lowest first ----
    order = [("vss", 0.3), (replica, 0.3)] + [(f"{source}{b}", 0.3 * (1 << b)) for b in range(bits)]
    below = tracks(tracks_y, order, True)
    y0 = max(hi for _, hi in below.values()) + LOW_GAP
    above = tracks(y0 + TOP_GAP, [(tail, 1.4 if name == "post" else 1.0), (gate, 0.3), (diode, 0.3)], True)
    unit_row(cell, x0, y0, units, kinds, below, above)
    for net, (lo, hi) in below.items():
        if net == "vss":
            box(cell, "m2", -SPINE[1], lo, SPINE[1], hi)
            box(cell, "m2", x0, lo, right, hi)
            for side in (-1, 1):
                via_array(cell, "via2", side * SPINE[0], lo, side * SPINE[1], hi)
        else:
            box(cell, "m2", x0, lo, right, hi)
    box(cell, "m2", x0, above[tail][0], right, above[tail][1])
    box(cell, "m2", min(x0, LINES[gate][0]), above[gate][0], right, above[gate][1])
    box(cell, "m2", min(x0, LINES[diode][0]), above[diode][0], right, above[diode][1])
    cut(cell, "via2", mid(LINES[gate]), mid(above[gate]))
    cut(cell, "via2", mid(LINES[diode]), mid(above[diode]))

    # ---- substrate tie over the top track ----
    tie_y = above[diode][1] + 0.45
    tie_strip(cell, x0, right, tie_y)
    tie_to_spines(cell, right, tie_y)

    # ---- switches, replica first, tops aligned under the tracks ----
    # Each switch starts on the unit grid, so its drain bar meets the free
    # lanes of the units above it.
    grid = lambda i: x0 + i * PITCH  # noqa: E731
    start = len(units) // 2 - 6
    slots = [(replica, REPLICA, start)]
    place_at = start + 2
    for b in range(bits):
        slots.append((f"{source}{b}", SWITCH[b], place_at))
        place_at += 2 + int(SWITCH[b]["ng"]) // 2
    switch_top = switch_y + 3.41
    pins = {}
    for net, size, i in slots:
        device = Device(cell, "nmos", size, grid(i) + 0.19, switch_top - finger(size))
        bar = device.top_bar(cell)
        lanes = [lane(grid(j)) for j in range(i - 1, i + 6)
                 if device.top[0] - 0.2 <= lane(grid(j)) <= device.top[-1] + 0.2]
        if not lanes:
            raise RuntimeError(f"switch of {net} meets no lane")
        box(cell, "m1", min(lanes + device.top) - 0.15, bar[0], max(lanes + device.top) + 0.15, bar[1])
        for x in lanes:
            strip(cell, x, bar[0], mid(below[net]), 0.5)
            lane_vias(cell, x, below[net])
        # The tie's own cuts run along the middle of the vss track, so the
        # sources land nearer its top.
        for x in device.bottom:
            strip(cell, x, vss_track[1] - 0.3, device.y)
            via_pad(cell, x, vss_track[1] - 0.3)
        pins[net] = device.pad
        x, y = device.pad
        cut(cell, "via1", x, y)
        box(cell, "m2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    return above, pins, (x0, right)


# ============================================================================
# Output half
# ============================================================================

def output_half():
    """Pairs, drain plate, route and termination of the outn side."""
    cell = layout.create_cell("driver_half")
    below = tracks(PAIR_Y - 1.1, PAIR_TRACKS[::-1], False)

    # ---- devices, main pair at the axis ----
    x = -PAIR_GAP / 2
    devices = {}
    for name, size in (("main", MAIN), ("post", POST), ("pre", PRE)):
        width = 0.3 + 0.51 * int(size["ng"])
        x -= width
        devices[name] = Device(cell, "nmos", size, x, PAIR_Y, pad="left")
        x -= 0.76 + DEVICE_GAP

    # ---- sources down to their tracks, drains up to the plate ----
    drains = (PAIR_Y + 4.15, PAIR_Y + 5.35)
    for name, device in devices.items():
        track = below[{"main": "tm", "post": "tp", "pre": "tc"}[name]]
        for sx in device.bottom:
            strip(cell, sx, track[0] + 0.2, PAIR_Y + 0.3)
            for y in (track[0] + 0.35, track[1] - 0.35) if track[1] - track[0] > 0.9 else (mid(track),):
                via_pad(cell, sx, y)
        for dx in device.top:
            strip(cell, dx, PAIR_Y + 3.7, drains[1] - 0.1)
            for y in (drains[0] + 0.3, drains[1] - 0.3):
                via_pad(cell, dx, y)
        px, py = device.pad
        gate = below[f"gate_{name}"]
        strip(cell, px, mid(gate), py, 0.32)
        via_pad(cell, px, mid(gate))
    drains_left = devices["pre"].left - 0.2
    via_stack(cell, drains_left, drains[0], -PAIR_GAP / 2, drains[1], 2, 4)

    # ---- route to the pad end ----
    box(cell, "m4", BUS[0], drains[0], BUS[1], VDD_STRAP[1])

    # ---- termination, vdd head on top, outn head joined to the route ----
    place(cell, pcell("rppd", TERM), TERM_X, TERM_Y)
    head = (TERM_Y - 0.48, TERM_Y - 0.08)
    box(cell, "m1", TERM_X + 0.1, head[0], TERM_X + 19.9, head[1])
    via_array(cell, "via1", TERM_X + 0.1, head[0], TERM_X + 19.9, head[1])
    # The termination's current runs down this plate into the pair drains,
    # and only the pad's charge runs on the route.
    low = (drains[1] - 0.2, head[1])
    for layer in ("m2", "m3"):
        box(cell, layer, TERM_X + 0.1, head[0] - 1.9, BUS[1], head[1])
        box(cell, layer, drains_left, low[0], BUS[1], low[1])
    via_array(cell, "via2", TERM_X + 0.1, head[0] - 1.9, TERM_X + 19.9, head[1])
    via_array(cell, "via3", BUS[0], low[0], BUS[1], low[1])
    top_head = (TERM_Y + 3.66, TERM_Y + 4.06)
    box(cell, "m1", TERM_X + 0.1, top_head[0], TERM_X + 19.9, top_head[1])
    via_array(cell, "via1", TERM_X + 0.1, top_head[0], TERM_X + 19.9, top_head[1])
    return cell, below, devices


# ============================================================================
# Enable gates
# ============================================================================

def cluster(cell, y, parts, above, below, nwell):
    """A line of devices at y with tracks above and below.

    parts: (kind, size, x, top net, bottom net, gate net). Each terminal goes
    on a Metal1 strip to its track, where the caller's Metal3 lines join it.
    """
    for kind, size, x, top, bottom, gate in parts:
        device = Device(cell, kind, size, x, y)
        bar = device.top_bar(cell)
        tx = mid((device.top[0], device.top[-1]))
        strip(cell, tx, bar[0], mid(above[top]), 0.3)
        via_pad(cell, tx, mid(above[top]))
        bar = device.bottom_bar(cell)
        bx = mid((device.bottom[0], device.bottom[-1])) if len(device.bottom) > 1 else device.bottom[0]
        strip(cell, bx, mid(below[bottom]), bar[1], 0.3)
        via_pad(cell, bx, mid(below[bottom]))
        px, py = device.pad
        strip(cell, px, mid(below[gate]), py, 0.32)
        via_pad(cell, px, mid(below[gate]))
    if nwell:
        x1, x2, tap_x = nwell
        box(cell, "nwell", x1, below["vdd"][0] - 0.9, x2, y + max(finger(p[1]) for p in parts) + 0.6)
        place(cell, pcell("ntap1", TAP), tap_x, mid(below["vdd"]) - 0.5)
        via_pad(cell, tap_x + 0.5, mid(below["vdd"]))


def join(cell, net, spans):
    """A Metal3 control line through the given track spans, with a cut on each."""
    x1, x2 = LINES[net]
    low = min(lo for lo, _ in spans)
    high = max(max(hi for _, hi in spans), low + 1.0)
    box(cell, "m3", x1, low, x2, high)
    for lo, hi in spans:
        cut(cell, "via2", mid((x1, x2)), mid((lo, hi)))


# ============================================================================
# Top cell
# ============================================================================

def make_driver():
    top = layout.create_cell("driver")
    half, pair_tracks, devices = output_half()
    place(top, half, 0, 0)
    place(top, half, 0, 0, rotation=2, mirror=True)

    # ---- arrays ----
    tail_rows = tail_array(top)
    post_above, post_pins, post_span = dac(top, "post", 4, POST_SWITCH_Y, POST_TRACKS_Y, POST_VSS)
    pre_above, pre_pins, pre_span = dac(top, "pre", 3, PRE_SWITCH_Y, PRE_TRACKS_Y, BOTTOM)

    # ---- vss: spines, bottom strap, tie under the post switches ----
    top_tail = tail_rows[-1]["tm"][1]
    for side in (-1, 1):
        box(top, "m3", side * SPINE[0], BOTTOM[0], side * SPINE[1], top_tail)
    box(top, "m2", -SPINE[1], BOTTOM[0], SPINE[1], BOTTOM[1])
    box(top, "m3", -SPINE[1], BOTTOM[0], SPINE[1], BOTTOM[1])
    via_array(top, "via2", -SPINE[1], BOTTOM[0], SPINE[1], BOTTOM[1])
    box(top, "m2", -SPINE[1], POST_VSS[0], SPINE[1], POST_VSS[1])
    for side in (-1, 1):
        via_array(top, "via2", side * SPINE[0], POST_VSS[0], side * SPINE[1], POST_VSS[1])
    tie_strip(top, pre_span[0], pre_span[1], mid(POST_VSS) - TIE / 2)
    via_array(top, "via1", pre_span[0] + 0.2, mid(POST_VSS) - 0.15, pre_span[1] - 0.2, mid(POST_VSS) + 0.15)
    tie_strip(top, -20.0, 20.0, mid(BOTTOM) - TIE / 2)
    via_array(top, "via1", -19.8, mid(BOTTOM) - 0.15, 19.8, mid(BOTTOM) + 0.15)

    # ---- pair source tracks across the axis ----
    for net in ("tm", "tp", "tc"):
        lo, hi = pair_tracks[net]
        reach = {"tm": devices["main"], "tp": devices["post"], "tc": devices["pre"]}[net].left - 0.2
        box(top, "m2", reach, lo, -reach, hi)
    lo, hi = pair_tracks["tm"]
    box(top, "m3", TM_SPINE[0], tail_rows[0]["tm"][0], TM_SPINE[1], hi)
    via_array(top, "via2", TM_SPINE[0], lo, TM_SPINE[1], hi)
    for riser, net, start in ((TP_RISER, "tp", post_above["tp"]), (TC_RISER, "tc", pre_above["tc"])):
        lo, hi = pair_tracks[net]
        box(top, "m4", riser[0], start[0], riser[1], hi)
        for span in (start, (lo, hi)):
            box(top, "m3", riser[0], span[0], riser[1], span[1])
            via_array(top, "via2", riser[0], span[0], riser[1], span[1])
            via_array(top, "via3", riser[0], span[0], riser[1], span[1])

    # ---- pair gates out to the block edges ----
    for name in ("main", "post", "pre"):
        lo, hi = pair_tracks[f"gate_{name}"]
        px = devices[name].pad[0]
        box(top, "m2", -EDGE, lo, px + 0.2, hi)
        box(top, "m2", -px - 0.2, lo, EDGE, hi)

    # ---- vdd strap over the termination heads ----
    box(top, "m2", -EDGE, VDD_STRAP[0], EDGE, VDD_STRAP[1])
    box(top, "m3", -EDGE, VDD_STRAP[0], EDGE, VDD_STRAP[1])
    for side in (-1, 1):
        x1, x2 = sorted((side * (TERM_X + 0.1), side * (TERM_X + 19.9)))
        via_array(top, "via2", x1, VDD_STRAP[0] + 0.1, x2, VDD_STRAP[0] + 1.0)

    # ---- enable gates ----
    edge_pins = enable(top, tail_rows, post_above, pre_above, post_pins, pre_pins)
    return top, pair_tracks, post_pins, pre_pins, edge_pins


def enable(top, tail_rows, post_above, pre_above, post_pins, pre_pins):
    # ---- main tap and the inverter, in the tail band ----
    y = 62.5
    above = tracks(y + 3.6, [("ib_main", 0.3), ("nbm", 0.3), ("en_b", 0.3)], True)
    below = tracks(y - 1.5, [("nbm", 0.3), ("vss", 0.6), ("vdd", 0.6), ("en_drv", 0.3), ("en_b", 0.3)], False)
    x = -72.0
    cluster(top, y, [
        ("nmos", INV_N,         x,        "en_b",    "vss", "en_drv"),
        ("nmos", HOLD,          x + 2.6,  "nbm",     "vss", "en_b"),
        ("nmos", PASS["main"],  x + 4.8,  "ib_main", "nbm", "en_drv"),
        ("pmos", PASS["main"],  x + 12.0, "ib_main", "nbm", "en_b"),
        ("pmos", INV_P,         x + 18.4, "en_b",    "vdd", "en_drv"),
    ], above, below, (x + 10.6, x + 23.2, x + 21.4))
    cluster_tracks(top, above, below, -EDGE, -48.5)
    main_spans = (above, below)

    # ---- post tap, below it ----
    y = 48.0
    above = tracks(y + 3.6, [("ib_post", 0.3), ("nbp", 0.3)], True)
    below = tracks(y - 1.5, [("nbp", 0.3), ("vss", 0.6), ("vdd", 0.6), ("en_drv", 0.3), ("en_b", 0.3)], False)
    cluster(top, y, [
        ("nmos", HOLD,          x + 2.6,  "nbp",     "vss", "en_b"),
        ("nmos", PASS["post"],  x + 4.8,  "ib_post", "nbp", "en_drv"),
        ("pmos", PASS["post"],  x + 12.0, "ib_post", "nbp", "en_b"),
    ], above, below, (x + 10.6, x + 18.4, x + 16.6))
    cluster_tracks(top, above, below, -EDGE, -48.5)
    post_spans = (above, below)

    # ---- pre tap and its inverter, left of the pre DAC ----
    y = 12.5
    above = tracks(y + 3.6, [("ib_pre", 0.3), ("nbc", 0.3), ("en_pc", 0.3)], True)
    below = tracks(y - 1.5, [("nbc", 0.3), ("vss", 0.6), ("vdd", 0.6), ("en_pre", 0.3), ("en_pc", 0.3)], False)
    cluster(top, y, [
        ("nmos", INVC_N,        x,        "en_pc",   "vss", "en_pre"),
        ("nmos", HOLD,          x + 2.6,  "nbc",     "vss", "en_pc"),
        ("nmos", PASS["pre"],   x + 4.8,  "ib_pre",  "nbc", "en_pre"),
        ("pmos", PASS["pre"],   x + 12.0, "ib_pre",  "nbc", "en_pc"),
        ("pmos", INVC_P,        x + 18.4, "en_pc",   "vdd", "en_pre"),
    ], above, below, (x + 10.6, x + 21.2, x + 19.6))
    cluster_tracks(top, above, below, -EDGE, -48.5)
    pre_spans = (above, below)

    # ---- control lines ----
    main_above, main_below = main_spans
    post_above_c, post_below_c = post_spans
    pre_above_c, pre_below_c = pre_spans
    join(top, "en_drv", [main_below["en_drv"], post_below_c["en_drv"]])
    join(top, "en_b", [main_above["en_b"], main_below["en_b"], post_below_c["en_b"]])
    join(top, "ib_main", [main_above["ib_main"]] + [row["ib_main"] for row in tail_rows if "ib_main" in row])
    join(top, "nbm", [main_above["nbm"], main_below["nbm"]] + [row["nbm"] for row in tail_rows])
    join(top, "ib_post", [post_above_c["ib_post"], post_above["ib_post"]])
    join(top, "nbp", [post_above_c["nbp"], post_below_c["nbp"], post_above["nbp"]])
    join(top, "en_pc", [pre_above_c["en_pc"], pre_below_c["en_pc"]])
    join(top, "en_pre", [pre_below_c["en_pre"]])
    join(top, "ib_pre", [pre_above_c["ib_pre"], pre_above["ib_pre"]])
    join(top, "nbc", [pre_above_c["nbc"], pre_below_c["nbc"], pre_above["nbc"]])

    # ---- vdd line from the strap down to every cluster and both replicas ----
    replica_y = {"post": post_pins["sr"][1], "pre": pre_pins["src"][1]}
    x1, x2 = LINES["vdd"]
    box(top, "m3", x1, replica_y["pre"] - 0.3, x2, VDD_STRAP[1])
    for _, below in (main_spans, post_spans, pre_spans):
        via_array(top, "via2", x1, below["vdd"][0], x2, below["vdd"][1])
    for net, (px, py) in (("post", post_pins["sr"]), ("pre", pre_pins["src"])):
        box(top, "m2", x1, py - 0.15, px + 0.19, py + 0.15)
        via_array(top, "via2", x1, py - 0.15, x2, py + 0.15)

    # ---- cluster vss out to the spine ----
    pins = {"ib_main": main_spans[0]["ib_main"], "ib_post": post_spans[0]["ib_post"],
            "ib_pre": pre_spans[0]["ib_pre"], "en_drv": main_spans[1]["en_drv"],
            "en_pre": pre_spans[1]["en_pre"]}
    for _, below in (main_spans, post_spans, pre_spans):
        lo, hi = below["vss"]
        box(top, "m2", -48.5, lo, -SPINE[1] + 2.0, hi)
        via_array(top, "via2", -SPINE[1], lo, -SPINE[1] + 2.0, hi)
        place(top, pcell("ptap1", TAP), -74.2, mid((lo, hi)) - 0.5)
        via_pad(top, -73.7, mid((lo, hi)))
    return {net: ("m2", -EDGE + 0.3, mid(span)) for net, span in pins.items()}


def cluster_tracks(cell, above, below, x1, x2):
    """Tracks from x1 to x2, or on to the line of an array net."""
    for spans in (above, below):
        for net, (lo, hi) in spans.items():
            end = LINES[net][1] + 0.1 if net in ("ib_main", "nbm", "ib_pre", "nbc") else x2
            box(cell, "m2", x1, lo, end, hi)


# ============================================================================
# Ports
# ============================================================================

PORTS = ("main_p", "main_n", "post_p", "post_n", "pre_p", "pre_n", "ib_main", "ib_post", "ib_pre",
         "en_drv", "en_pre", "post0", "post1", "post2", "post3", "pre0", "pre1", "pre2", "outp", "outn",
         "vdd", "vss")

def ports(top, pair_tracks, post_pins, pre_pins, edge_pins):
    """Labels in the subcircuit's port order. The code inputs sit on their switch gates."""
    pins = dict(edge_pins)
    for name, (left, right) in (("main", ("main_p", "main_n")), ("post", ("post_n", "post_p")),
                                ("pre", ("pre_n", "pre_p"))):
        y = mid(pair_tracks[f"gate_{name}"])
        pins[left] = ("m2", -EDGE + 0.3, y)
        pins[right] = ("m2", EDGE - 0.3, y)
    for b in range(4):
        pins[f"post{b}"] = ("m2", *post_pins[f"s{b}"])
    for b in range(3):
        pins[f"pre{b}"] = ("m2", *pre_pins[f"sc{b}"])
    pins["outn"] = ("m4", mid(BUS), VDD_STRAP[1] - 0.3)
    pins["outp"] = ("m4", -mid(BUS), VDD_STRAP[1] - 0.3)
    pins["vdd"] = ("m3", 0.0, mid(VDD_STRAP))
    pins["vss"] = ("m3", 0.0, mid(BOTTOM))
    if set(pins) != set(PORTS):
        raise RuntimeError(f"ports drawn differ from the subcircuit: {sorted(set(pins) ^ set(PORTS))}")
    for name in PORTS:
        layer, x, y = pins[name]
        label(top, layer, name, x, y)


def main():
    top, pair_tracks, post_pins, pre_pins, edge_pins = make_driver()
    ports(top, pair_tracks, post_pins, pre_pins, edge_pins)
    write(top, "driver")


main()
