# ----------------------------------------------------------------------------
# mux.py    layout of the three MUX cores and clock buffers
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (box, cut, finger, gate_contact, jog, label, layout, m1_to_m2,  # noqa: E402
                  m1_to_m4, mid, pcell, place, via_array, write)

# ============================================================================
# Device sizes
# ============================================================================

DRIVER = {"w": "5u",    "l": "0.13u", "ng": "5"}    # mux_ckdrv XMN
KEEPER = {"w": "0.15u", "l": "1u",    "ng": "1"}    # mux_ckdrv XMP
PAIR   = {"w": "4u",    "l": "0.13u", "ng": "4"}    # XM1 to XM4
LOAD   = {"w": "0.5u",  "l": "5u"}                  # XRLP, XRLN
DEGEN  = {"w": "1u",    "l": "0.8u"}                # XRS, XRH, XRA, XRB
TAP    = {"w": "1u",    "l": "1u"}

# ---- clock buffer of each core, mux_clock ----
NAND_N   = {"w": "4u",    "l": "0.13u", "ng": "4"}   # XMPA XMPE XMNA XMNE
NAND_P   = {"w": "2.7u",  "l": "0.13u", "ng": "3"}   # XPPA XPPE XPNA XPNE
SECOND_N = {"w": "5u",    "l": "0.13u", "ng": "5"}   # XMA XMB
SECOND_P = {"w": "7u",    "l": "0.13u", "ng": "7"}   # XPA XPB

# ============================================================================
# Floor plan, um
# ============================================================================

PITCH     = 0.51            # finger pitch of the kit's MOS cells
STACKS    = (2.9, 8.8)      # centres of the two pair, resistor and driver stacks
CELL      = 13.7            # latch pitch, the last 2 um hold the jogs to the next cell
BODY      = 11.7
LOADS     = (0.19, 6.51)    # left ends of the two load bodies
SLOTS     = (11.95, 12.45, 12.95, 13.45)

# ---- rows of a latch, bottom to top ----
# vsrc runs between the two clock tracks, so the complementary clocks do not
# couple, and each core has its own vsrc rail.
CKB       = (-9.9, -9.7)
VSRC      = (-8.8, -7.6)
CKA       = (-6.0, -5.8)
DRIVER_Y  = -4.88
FEED_P    = (-4.2, -3.9)
FEED_N    = (-2.2, -1.9)
DEGEN_Y   = -1.92
IN_P      = (-1.04, -0.74)
IN_N      = (-0.49, -0.19)
OUT_N     = (2.16, 2.46)
OUT_P     = (3.35, 3.65)
LOAD_Y    = 3.95
VDD       = (5.3, 6.3)
VSS       = (6.6, 7.4)

# ---- keeper beside the driver, driver coordinates ----
KEEPER_X  = 3.8
KEEPER_Y  = -1.0
TIE_Y     = -2.4

# ---- clock buffer column, left of the cores ----
# Each core has its own buffer cell, placed with the core's transform, so cka
# and ckb are drawn alike for all three. The cell's rails and ckp and ckn
# spines end on the seams and join those of the next cell. A supply rail runs
# on each side of each spine, so ckp and ckn see equal loads and do not couple.
BUF_P     = -8.6            # left edge of each second-stage pmos
BUF_ROWS  = {"a": -1.6, "b": -7.2}
BUF_OUT   = {"a": -2.8, "b": -3.4}
NAND_GAP  = 1.3             # NAND pmos to second-stage nmos
SPINES    = {"a": -28.3, "b": -26.7}        # ckp and ckn
RAILS_VDD = ((-29.4, -28.8), (-26.2, -25.6))
RAIL_VSS  = (-27.8, -27.2)
EDGE      = RAILS_VDD[0][0]
EN_Y      = -4.07           # en_pre strap, between the two rows
MIRROR_Y  = -10.5           # the post core is the main core mirrored here
SEAM      = 7.0             # and the pre core is mirrored here
FRAMES    = {"main": 0.0, "post": 2 * MIRROR_Y, "pre": 2 * SEAM}

# ============================================================================
# MOS with joined drains and sources
# ============================================================================

class Mos:
    """A kit MOS cell with its drains joined on top and its sources below.

    The source bar sits below the gate strap rather than over it, so only the
    source strips cross the strap.
    """

    def __init__(self, cell, kind, size, x, y, pad):
        fingers = int(size["ng"])
        height = float(size["w"].rstrip("u")) / fingers
        place(cell, pcell(kind, size), x, y)
        strips = [x + 0.07 + PITCH * i for i in range(fingers + 1)]
        sources, drains = strips[0::2], strips[1::2]
        for s in sources:
            box(cell, "m1", s, y - 0.67, s + 0.16, y)
        for d in drains:
            box(cell, "m1", d, y + height, d + 0.16, y + height + 0.18)
        self.source = (sources[0], y - 0.95, sources[-1] + 0.16, y - 0.67)
        self.drain = (drains[0], y + height + 0.18, drains[-1] + 0.16, y + height + 0.46)
        box(cell, "m1", *self.source)
        box(cell, "m1", *self.drain)
        self.left, self.right = x, x + 0.3 + PITCH * fingers
        gate_left, gate_right = x + 0.34, x + 0.34 + PITCH * (fingers - 1) + 0.13
        self.pad = None
        if pad == "left":
            self.pad = (x - 0.38, y - 0.34)
            gate_left = self.pad[0] - 0.15
        elif pad == "right":
            self.pad = (self.right + 0.38, y - 0.34)
            gate_right = self.pad[0] + 0.15
        box(cell, "poly", gate_left, y - 0.49, gate_right, y - 0.16)
        if self.pad:
            gate_contact(cell, *self.pad)

    def drain_mid(self):
        return (self.drain[0] + self.drain[2]) / 2


# ============================================================================
# Clock driver
# ============================================================================

def make_ckdrv():
    cell = layout.create_cell("mux_ckdrv")
    driver = Mos(cell, "nmos", DRIVER, 0, 0, "left")

    # ---- keeper, turned upright beside the driver ----
    place(cell, pcell("pmos", KEEPER), KEEPER_X + 0.3, KEEPER_Y, rotation=1)
    box(cell, "poly", driver.right - 0.4, -0.49, KEEPER_X - 0.05, -0.16)
    box(cell, "m1", driver.drain[2], driver.drain[1], KEEPER_X + 0.28, driver.drain[3])
    box(cell, "m1", KEEPER_X + 0.02, KEEPER_Y + 1.51, KEEPER_X + 0.28, driver.drain[3])

    # ---- well tie under the keeper, fed from above by the stage's vdd strap ----
    tie_x = KEEPER_X - 0.35
    place(cell, pcell("ntap1", TAP), tie_x, TIE_Y)
    box(cell, "m1", KEEPER_X + 0.02, TIE_Y + 0.97, KEEPER_X + 0.28, KEEPER_Y + 0.23)
    box(cell, "nwell", tie_x - 0.24, TIE_Y - 0.24, tie_x + 1.24, KEEPER_Y + 2.05)
    m1_to_m2(cell, tie_x + 0.5, TIE_Y + 0.5)
    cut(cell, "via2", tie_x + 0.5, TIE_Y + 0.5)
    box(cell, "m3", tie_x + 0.31, TIE_Y + 0.31, tie_x + 0.69, TIE_Y + 0.69)

    # ---- clock input, down to the cka track ----
    px, py = driver.pad
    box(cell, "m1", px - 0.16, mid(CKA) - 0.16 - DRIVER_Y, px + 0.16, py + 0.16)

    # ---- sources down to the vsrc rail, clear of the clock input ----
    rail = (VSRC[0] - DRIVER_Y, VSRC[1] - DRIVER_Y)
    strap = driver.source[2] - 1.2
    box(cell, "m1", strap, rail[0], driver.source[2], driver.source[1])
    box(cell, "m2", strap, rail[0], driver.source[2], rail[1])
    via_array(cell, "via1", strap, rail[0], driver.source[2], rail[1])
    return cell


# ============================================================================
# Latch and selector
# ============================================================================

def stack(cell, centre, ckdrv):
    """Pair with shared sources, degeneration resistor and clock driver."""
    left = centre - 2.19
    a = Mos(cell, "nmos", PAIR, left, 0, "left")
    b = Mos(cell, "nmos", PAIR, left + 2.04, 0, "right")
    place(cell, pcell("rppd", DEGEN), centre - finger(DEGEN) / 2, DEGEN_Y)
    box(cell, "m1", centre - 0.98, DEGEN_Y + 0.93, centre + 0.98, -0.67)
    drive_x = centre - 1.9
    place(cell, ckdrv, drive_x, DRIVER_Y)
    box(cell, "m1", centre - 0.98, DRIVER_Y + finger(DRIVER) + 0.18, centre + 0.98, DEGEN_Y - 0.13)
    tie = drive_x + KEEPER_X + 0.15
    box(cell, "m3", tie - 0.15, DRIVER_Y + TIE_Y + 0.31, tie + 0.15, VDD[0] + 0.3)
    return a, b, drive_x - 0.38


def make_stage(name, ckdrv, latch):
    """Latch or selector: each stack's left device drives qp, its right one qn."""
    cell = layout.create_cell(name)
    left_p, left_n, clock_left = stack(cell, STACKS[0], ckdrv)
    right_p, right_n, clock_right = stack(cell, STACKS[1], ckdrv)

    # ---- loads, vdd heads outside and output heads at the centre ----
    # The bodies lie on LOAD_Y, so a narrower load keeps its heads on the
    # output straps below.
    load_width = finger(LOAD)
    for body in LOADS:
        place(cell, pcell("rppd", LOAD), body, LOAD_Y + load_width, rotation=3)
    for layer in ("psd", "extb"):
        box(cell, layer, LOADS[0] + 5.56, LOAD_Y - 0.18, LOADS[1] - 0.56, LOAD_Y + load_width + 0.18)
    for head in (LOADS[0] - 0.43, LOADS[1] + 5.13):
        box(cell, "m1", head, LOAD_Y + 0.02, head + 0.3, VDD[1])
        cut(cell, "via1", head + 0.15, VDD[0] + 0.25)
        cut(cell, "via1", head + 0.15, VDD[1] - 0.25)
    for head, bus in ((LOADS[0] + 5.13, OUT_P), (LOADS[1] - 0.43, OUT_N)):
        box(cell, "m1", head, bus[0], head + 0.3, LOAD_Y + 0.5)
        cut(cell, "via1", head + 0.15, mid(bus))

    # ---- output buses ----
    box(cell, "m2", left_p.drain[0], OUT_P[0], BODY, OUT_P[1])
    box(cell, "m2", left_n.drain[0], OUT_N[0], BODY, OUT_N[1])
    for device in (left_n, right_n):
        box(cell, "m1", device.drain[0], device.drain[1], device.drain[2], max(device.drain[3], OUT_N[1]))
        for dx in (-0.24, 0.24):
            cut(cell, "via1", device.drain_mid() + dx, mid(OUT_N))
    for device in (left_p, right_p):
        x = device.drain_mid()
        box(cell, "m1", x - 0.4, device.drain[3], x + 0.4, OUT_P[1])
        for dx in (-0.24, 0.24):
            cut(cell, "via1", x + dx, mid(OUT_P))

    # ---- inputs from the left edge ----
    x, y = left_p.pad
    box(cell, "m2", 0, IN_N[0], x + 0.16, IN_N[1])
    cut(cell, "via1", x, y)
    x, y = left_n.pad
    box(cell, "m2", 0, IN_P[0], x + 0.16, IN_P[1])
    box(cell, "m2", x - 0.16, IN_P[0], x + 0.16, y + 0.16)
    cut(cell, "via1", x, y)

    # ---- second pair: cross-coupled in a latch, the a inputs in the selector ----
    if latch:
        x, y = right_p.pad
        box(cell, "m1", x - 0.16, y - 0.16, x + 0.16, LOAD_Y + 0.5)
        x, y = right_n.pad
        box(cell, "m1", x - 0.16, y - 0.16, x + 0.16, OUT_P[1])
        cut(cell, "via1", x, mid(OUT_P))
    else:
        for device, track in ((right_p, FEED_N), (right_n, FEED_P)):
            x, y = device.pad
            box(cell, "m2", 0, track[0], x + 0.16, track[1])
            box(cell, "m2", x - 0.16, track[0], x + 0.16, y + 0.16)
            cut(cell, "via1", x, y)

    # ---- rails and substrate tie ----
    for span in (VDD, VSRC):
        box(cell, "m2", -0.3, span[0], CELL, span[1])
        box(cell, "m3", -0.3, span[0], CELL, span[1])
        via_array(cell, "via2", 0, span[0], CELL, span[1])
    box(cell, "m2", -0.3, VSS[0], CELL, VSS[1])
    tie_x = mid(STACKS) - 0.5
    place(cell, pcell("ptap1", TAP), tie_x, VSS[0] - 0.1)
    cut(cell, "via1", tie_x + 0.25, mid(VSS))
    cut(cell, "via1", tie_x + 0.75, mid(VSS))
    return cell, (clock_left, clock_right)


# ============================================================================
# MUX core
# ============================================================================

def make_core(latch, select, clock_x):
    cell = layout.create_cell("mux_core")

    # ---- stages, each stack's driver on cka or ckb ----
    order = (latch, latch, latch, latch, latch, select)
    phases = ("ab", "ba", "ab", "ba", "ab", "ba")
    for k, stage in enumerate(order):
        place(cell, stage, k * CELL, 0)
        for x, phase in zip(clock_x, phases[k]):
            y = mid(CKA if phase == "a" else CKB)
            box(cell, "m1", k * CELL + x - 0.16, y - 0.16, k * CELL + x + 0.16, mid(CKA))
            m1_to_m4(cell, k * CELL + x, y)
    for track in (CKA, CKB):
        box(cell, "m4", -0.3, track[0], 5 * CELL + max(clock_x) + 0.2, track[1])

    # ---- core inputs ----
    box(cell, "m2", -1.0, IN_P[0], 0, IN_P[1])
    box(cell, "m2", -1.0, IN_N[0], 0, IN_N[1])

    # ---- latch to latch jogs ----
    for k in (0, 2, 3, 4):
        x0 = k * CELL
        xp, xn = x0 + SLOTS[0], x0 + SLOTS[3]
        box(cell, "m2", x0 + BODY, OUT_P[0], xp + 0.15, OUT_P[1])
        box(cell, "m2", x0 + BODY, OUT_N[0], xn + 0.15, OUT_N[1])
        box(cell, "m2", xp - 0.15, IN_P[0], x0 + CELL, IN_P[1])
        box(cell, "m2", xn - 0.15, IN_N[0], x0 + CELL, IN_N[1])
        jog(cell, xp, mid(OUT_P), mid(IN_P))
        jog(cell, xn, mid(OUT_N), mid(IN_N))

    # ---- second stream to latch 3, latch 2 on to the selector ----
    x0 = CELL
    x1, x2, x3, x4 = (x0 + s for s in SLOTS)
    box(cell, "m2", -1.0, FEED_P[0], x1 + 0.15, FEED_P[1])
    box(cell, "m2", -1.0, FEED_N[0], x2 + 0.15, FEED_N[1])
    box(cell, "m2", x1 - 0.15, IN_P[0], x0 + CELL, IN_P[1])
    box(cell, "m2", x2 - 0.15, IN_N[0], x0 + CELL, IN_N[1])
    jog(cell, x1, mid(IN_P), mid(FEED_P))
    jog(cell, x2, mid(IN_N), mid(FEED_N))
    box(cell, "m2", x0 + BODY, OUT_P[0], x3 + 0.15, OUT_P[1])
    box(cell, "m2", x0 + BODY, OUT_N[0], x4 + 0.15, OUT_N[1])
    box(cell, "m2", x3 - 0.15, FEED_P[0], 5 * CELL, FEED_P[1])
    box(cell, "m2", x4 - 0.15, FEED_N[0], 5 * CELL, FEED_N[1])
    jog(cell, x3, mid(OUT_P), mid(FEED_P))
    jog(cell, x4, mid(OUT_N), mid(FEED_N))

    # ---- core outputs ----
    box(cell, "m2", 5 * CELL + BODY, OUT_P[0], 5 * CELL + 13.0, OUT_P[1])
    box(cell, "m2", 5 * CELL + BODY, OUT_N[0], 5 * CELL + 13.0, OUT_N[1])
    return cell


# ============================================================================
# Clock buffers
# ============================================================================

def supply_ties(cell, device, y, kind):
    """Sources down to the row's vss or vdd strap, with the well or substrate tie."""
    if kind == "vss":
        box(cell, "m1", device.source[0], y - 1.6, device.source[2], device.source[3])
        place(cell, pcell("ptap1", TAP), device.left, y - 1.7)
        strap = (y - 1.25, y - 0.95)
    else:
        box(cell, "m1", device.source[0], y - 2.07, device.source[2], device.source[3])
        strap = (y - 1.85, y - 1.55)
    via_array(cell, "via1", device.source[0], strap[0] - 0.05, device.source[2], strap[1] + 0.05)


def clock_row(cell, y, spine, track, riser):
    """NAND first stage and inverter second stage of one clock phase."""
    nand_width = 0.3 + PITCH * int(NAND_N["ng"])
    pmos_width = 0.3 + PITCH * int(NAND_P["ng"])
    second_width = 0.3 + PITCH * int(SECOND_N["ng"])

    # ---- second stage ----
    n = Mos(cell, "nmos", SECOND_N, BUF_P - 1.0 - second_width, y, None)
    p = Mos(cell, "pmos", SECOND_P, BUF_P, y, None)
    box(cell, "poly", n.right - 0.4, y - 0.49, p.left + 0.4, y - 0.16)
    gate = (BUF_P - 0.5, y - 0.34)
    gate_contact(cell, *gate)
    box(cell, "m1", n.drain[0], n.drain[1], p.right + 0.3, n.drain[3])
    supply_ties(cell, n, y, "vss")
    supply_ties(cell, p, y, "vdd")

    # The tie stays inside the buried layer that the deck grows from the wide
    # well, because one at the well's corner leaves a notch under 1 um (NBL.a).
    place(cell, pcell("ntap1", TAP), p.left + 1.0, y - 2.1)

    # ---- NAND, enable device at the bottom of the stack ----
    p_enable_x = n.left - NAND_GAP - pmos_width
    p_clock_x = p_enable_x - 0.7 - pmos_width
    n_clock_x = p_clock_x - 1.0 - nand_width
    n_enable_x = n_clock_x - 0.45 - nand_width
    n_enable = Mos(cell, "nmos", NAND_N, n_enable_x, y, "left")
    n_clock = Mos(cell, "nmos", NAND_N, n_clock_x, y, None)
    p_clock = Mos(cell, "pmos", NAND_P, p_clock_x, y, None)
    p_enable = Mos(cell, "pmos", NAND_P, p_enable_x, y, "right")
    supply_ties(cell, n_enable, y, "vss")
    supply_ties(cell, p_clock, y, "vdd")
    supply_ties(cell, p_enable, y, "vdd")
    place(cell, pcell("ntap1", TAP), p_enable.right - 1.0, y - 2.1)
    box(cell, "nwell", p_clock.left - 0.5, y - 2.34, p_enable.right + 0.7, y + 2.5)

    # ---- stack node between the two nmos ----
    strap = n_enable.right + 0.15
    box(cell, "m1", n_enable.drain[0], n_enable.drain[1], n_clock.left + 0.23, n_enable.drain[3])
    box(cell, "m1", strap, n_clock.source[1], n_clock.left + 0.23, n_enable.drain[3])

    # ---- output, drains joined and on to the second stage ----
    box(cell, "m1", n_clock.drain[0], n_clock.drain[1], p_enable.drain[2], n_clock.drain[3])
    out_x = p_clock.right + 0.35
    out_y = mid((n_clock.drain[1], n_clock.drain[3]))
    m1_to_m2(cell, out_x, out_y)
    box(cell, "m2", out_x - 0.15, gate[1] - 0.15, out_x + 0.15, out_y)
    box(cell, "m2", out_x - 0.15, gate[1] - 0.15, gate[0] + 0.16, gate[1] + 0.15)
    cut(cell, "via1", *gate)

    # ---- clock input, from its spine to the gate between the stacks ----
    clock = (n_clock.right + 0.5, y - 0.34)
    box(cell, "poly", n_clock.right - 0.4, y - 0.49, p_clock.left + 0.4, y - 0.16)
    gate_contact(cell, *clock)
    box(cell, "m2", spine - 0.19, clock[1] - 0.15, clock[0] + 0.16, clock[1] + 0.15)
    cut(cell, "via1", *clock)
    box(cell, "m2", spine - 0.19, clock[1] - 0.19, spine + 0.19, clock[1] + 0.19)
    cut(cell, "via2", spine, clock[1])

    # ---- enable, a Metal1 loop over the NAND from one end gate to the other ----
    left, right = n_enable.pad[0], p_enable.pad[0]
    top = n_clock.drain[3] + 0.25
    box(cell, "m1", left - 0.16, y - 0.5, left + 0.16, top + 0.3)
    box(cell, "m1", left - 0.16, top, right + 0.16, top + 0.3)
    box(cell, "m1", right - 0.16, y - 0.5, right + 0.16, top + 0.3)
    enable = (left, y + 1.0)
    m1_to_m2(cell, *enable)
    cut(cell, "via2", *enable)
    box(cell, "m3", left - 0.19, enable[1] - 0.19, left + 0.19, enable[1] + 0.19)

    # ---- supply straps out to the rails ----
    for strap_y, rails, device in (((y - 1.25, y - 0.95), (RAIL_VSS,), n),
                                   ((y - 1.85, y - 1.55), RAILS_VDD, p)):
        box(cell, "m2", rails[0][0], strap_y[0], device.source[2], strap_y[1])
        for rail in rails:
            via_array(cell, "via2", rail[0], strap_y[0] - 0.05, rail[1], strap_y[1] + 0.05)

    # ---- second stage out to the core's clock track ----
    drive_y = mid((p.drain[1], p.drain[3]))
    m1_to_m2(cell, p.right + 0.1, drive_y)
    box(cell, "m2", p.right - 0.06, drive_y - 0.15, riser + 0.15, drive_y + 0.15)
    cut(cell, "via2", riser, drive_y)
    low, high = sorted((drive_y, mid(track)))
    box(cell, "m3", riser - 0.15, low - 0.15, riser + 0.15, high + 0.15)
    cut(cell, "via3", riser, mid(track))
    box(cell, "m4", riser - 0.15, track[0], 0, track[1])
    return enable


def make_clock(track_end):
    cell = layout.create_cell("mux_clock")
    tracks = {"a": CKA, "b": CKB}
    enables = {}
    for phase, y in BUF_ROWS.items():
        enables[phase] = clock_row(cell, y, SPINES[phase], tracks[phase], BUF_OUT[phase])
    top = max(BUF_ROWS.values()) + 2.5
    bottom = min(BUF_ROWS.values()) - 2.34
    box(cell, "nwell", BUF_P - 0.5, bottom, BUF_P + 4.5, top)

    # ---- enable joined between the two rows ----
    x = enables["a"][0]
    box(cell, "m3", x - 0.15, enables["b"][1], x + 0.15, enables["a"][1])

    # ---- rails and clock spines, running from seam to seam ----
    box(cell, "m3", RAIL_VSS[0], MIRROR_Y, RAIL_VSS[1], VSS[1])
    for rail in RAILS_VDD:
        box(cell, "m3", rail[0], MIRROR_Y, rail[1], VDD[1])
    for x in SPINES.values():
        box(cell, "m3", x - 0.15, MIRROR_Y, x + 0.15, SEAM)
    for span, rails in ((VDD, RAILS_VDD), (VSS, (RAIL_VSS,))):
        box(cell, "m2", rails[0][0], span[0], 0, span[1])
        for rail in rails:
            via_array(cell, "via2", rail[0], span[0], rail[1], span[1])

    # ---- shield beyond the ckb track ----
    # The main and post ckb tracks face each other across the mirror line and
    # the pre track faces the block edge. A vss line at the same distance from
    # each keeps the three ckb loads equal and the two facing tracks apart.
    box(cell, "m4", RAIL_VSS[0], MIRROR_Y - 0.1, track_end, MIRROR_Y + 0.1)
    box(cell, "m4", RAIL_VSS[0], MIRROR_Y - 0.1, RAIL_VSS[1], MIRROR_Y + 0.45)
    cut(cell, "via3", mid(RAIL_VSS), MIRROR_Y + 0.25)
    return cell, enables["a"]


# ============================================================================
# Top cell
# ============================================================================

def frame_y(name, y):
    """A y of the main core's frame, in the frame of the core given."""
    return y if name == "main" else FRAMES[name] - y


def frame_box(cell, name, layer, x1, y1, x2, y2):
    box(cell, layer, x1, frame_y(name, y1), x2, frame_y(name, y2))


def make_mux():
    ckdrv = make_ckdrv()
    latch, clock_x = make_stage("mux_latch", ckdrv, True)
    select, _ = make_stage("mux_select", ckdrv, False)
    core = make_core(latch, select, clock_x)
    clock, enable = make_clock(5 * CELL + max(clock_x) + 0.2)
    top = layout.create_cell("mux")
    for name in FRAMES:
        mirrored = name != "main"
        place(top, core, 0, FRAMES[name], mirror=mirrored)
        place(top, clock, 0, FRAMES[name], mirror=mirrored)

    # ---- enables: main and post tied to vdd, pre to its port ----
    x, y = enable
    for name in ("main", "post"):
        frame_box(top, name, "m3", x - 0.15, y, x + 0.15, mid(VDD) + 0.25)
        cut(top, "via2", x, frame_y(name, mid(VDD)))
    enable_y = frame_y("pre", EN_Y)
    box(top, "m2", EDGE - 0.4, enable_y - 0.15, x + 0.19, enable_y + 0.15)
    box(top, "m2", x - 0.19, enable_y - 0.19, x + 0.19, enable_y + 0.19)
    cut(top, "via2", x, enable_y)

    # ---- vsrc rails of the three cores joined at both ends ----
    # The right-hand join runs on Metal4, because on Metal3 it would cross the
    # vdd and vddc rails at the end of the selectors.
    spans = [(frame_y(name, VSRC[0]), frame_y(name, VSRC[1])) for name in FRAMES]
    low, high = min(min(s) for s in spans), max(max(s) for s in spans)
    box(top, "m3", -1.2, low, -0.6, high)
    box(top, "m4", 6 * CELL - 0.6, low, 6 * CELL, high)
    for y1, y2 in spans:
        box(top, "m3", -1.2, min(y1, y2), 0, max(y1, y2))
        via_array(top, "via3", 6 * CELL - 0.6, min(y1, y2), 6 * CELL, max(y1, y2))

    # ---- ports ----
    end = 5 * CELL + 12.8
    streams = {"main": ("mf", "mfb", "ms", "msb"), "post": ("pf", "pfb", "ps", "psb"),
               "pre": ("cf", "cfb", "cs", "csb")}
    pins = {}
    for name, (fp, fn, sp, sn) in streams.items():
        pins[fp] = (-0.8, frame_y(name, mid(IN_P)))
        pins[fn] = (-0.8, frame_y(name, mid(IN_N)))
        pins[sp] = (-0.8, frame_y(name, mid(FEED_P)))
        pins[sn] = (-0.8, frame_y(name, mid(FEED_N)))
        pins[f"{name}_p"] = (end, frame_y(name, mid(OUT_P)))
        pins[f"{name}_n"] = (end, frame_y(name, mid(OUT_N)))
    pins["ckp"] = (SPINES["a"], BUF_ROWS["a"] - 0.34)
    pins["ckn"] = (SPINES["b"], BUF_ROWS["b"] - 0.34)
    pins["en_pre"] = (EDGE - 0.2, enable_y)
    pins["vdd"] = (1.0, mid(VDD))
    pins["vddc"] = (1.0, frame_y("pre", mid(VDD)))
    pins["vss"] = (1.0, mid(VSS))
    pins["vsrc"] = (1.0, mid(VSRC))
    for name, (x, y) in pins.items():
        label(top, "m2", name, x, y)

    # ---- latch outputs probed by the bench ----
    for name in FRAMES:
        for k in range(5):
            for side, span in (("p", OUT_P), ("n", OUT_N)):
                label(top, "m2", f"x{name}.l{k + 1}{side}", k * CELL + 9.0, frame_y(name, mid(span)))
    return top


def main():
    write(make_mux(), "mux")


main()
