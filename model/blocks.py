# ----------------------------------------------------------------------------
# blocks.py    block simulations that give the model its parameters
# ----------------------------------------------------------------------------
import resource
import subprocess
from pathlib import Path

import numpy as np

from txmeas import eye, wave
from txmeas.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LANE_TOP = ROOT / "circuits" / "tx_lane.sp"
CHANNEL = ROOT / "channel" / "channel.sp"

# ============================================================================
# Bench settings
# ============================================================================

PERIOD          = 800e-12   # s, 1.25 GHz half-rate clock
CLOCK_SWING     = 0.8       # V, open-circuit per side, through 50 ohm
CLOCK_OHMS      = 50
EDGE            = 100e-12   # s, linear ramp, 60 ps from 20 to 80 %
CONTROL_OHMS    = 200       # source impedance of every CMOS control pin
CLOCK_DELAY     = 0.5e-9    # s, first clock edge
SETTINGS        = 64

# stepped clkbuf run
SETTLE_CYCLES   = 1
MEASURE_CYCLES  = 1
CHANGE_AT       = 0.25      # periods into a setting's window, when its code changes
START_CYCLES    = 15        # before the first setting, the clock path delay settles
TABLE_STEP      = 10e-12    # s, largest time step, 20 ps moves table entries by up to 1.4 ps

# check run with the real load, one setting
CHECK_SETTING   = 32
MID_SETTING     = 32
SETTING_AT      = 1e-9      # s, real-load run leaves mid-scale
CHECK_WORD      = 0x33      # 11001100 on the line, half the bits toggle as in PRBS
CHECK_RELEASE   = 1.22e-9   # s, serialiser reset release, between two ckp rising edges
CHECK_STOP      = 11.8e-9   # s
CHECK_FROM      = 8.6e-9    # s, one ck312 period once the word is on the line

# edge responses
MUX_SWING       = 0.65      # V per side, the MUX latch swing
RESPONSE_SPAN   = 23e-9     # s, each edge is followed this long
RESPONSE_START  = 1e-9      # s, first edge
RESPONSE_STEP   = 10e-12    # s, largest time step, eye within 0.25 mV of a 2.5 ps run

# swing code of the three driver mirror outputs
SWING_BITS      = 4
SWING_CODES     = range(16)
SWING_ENDS      = (0, 15)   # measured, the codes between are interpolated
SHARE_CODES     = (0, 5, 10, 15)  # main step in the DC sweep, lines between
RESET_SWING     = 11        # the logic's reset value, for decks where the swing does not matter

# ngspice skips a bad element line with a warning ending in "ignored" and
# still exits 0, so that warning fails the run as an error does.
LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "could not find", "unknown subckt", "no such", "not a valid", "ignored")


class BlockError(RuntimeError):
    """A block simulation failed or gave no usable figure."""


# ============================================================================
# Running ngspice
# ============================================================================

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(run_dir, name, text):
    """Write NAME.sp into run_dir, run it in batch and fail on any ngspice complaint."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=run_dir,
                               stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace").lower()
    if code != 0:
        raise BlockError(f"{name}: ngspice exited {code}, see {log_path}")
    for marker in LOG_FAILURES:
        if marker in log_text:
            raise BlockError(f"{name}: ngspice reported '{marker}', see {log_path}")
    return log_path


def read_wave(path, names):
    try:
        return wave.read_wrdata(path, names)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def deck_head(title, header, netlist, extra=()):
    # KLU in place of Sparse 1.3, whose factor time grows tenfold at slow_cold
    lines = [title, f".include {header}", f".include {netlist}", ".option klu"]
    lines += [f".include {path}" for path in extra]
    return lines


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def clock_sources(vdd, duty):
    edge = EDGE
    high = duty * PERIOD
    low = vdd - CLOCK_SWING
    return [
        "* ---- host clock, CML with 50 ohm loads to vdd and a 16 mA tail ----",
        f"Vckp  ckp_src 0 PULSE({low} {vdd} {CLOCK_DELAY} {edge} {edge} {high - edge} {PERIOD})",
        f"Vckn  ckn_src 0 PULSE({vdd} {low} {CLOCK_DELAY} {edge} {edge} {high - edge} {PERIOD})",
        f"Rckp  ckp_src ckin_p {CLOCK_OHMS}",
        f"Rckn  ckn_src ckin_n {CLOCK_OHMS}",
    ]


def control_pin(name, net, points):
    """A CMOS control pin through its source impedance, from (time, volts) points."""
    if len(points) == 1:
        source = f"{points[0][1]:.6g}"
    else:
        source = pwl(points)
    return [f"V{name} {net}_src 0 {source}", f"R{name} {net}_src {net} {CONTROL_OHMS}"]


def setting_bits(setting):
    """dcc0..dcc4 then dcc_half of one DCC setting."""
    return [(setting >> (k + 1)) & 1 for k in range(5)] + [setting & 1]


# ============================================================================
# Clock buffer table
# ============================================================================

def setting_window(index):
    """Start of setting index's window and of its measured cycles, s."""
    start = CLOCK_DELAY + (START_CYCLES + index * (SETTLE_CYCLES + MEASURE_CYCLES)) * PERIOD
    return start, start + SETTLE_CYCLES * PERIOD


def code_change(index):
    """Time at which setting index's code starts to change, s."""
    return setting_window(index)[0] + CHANGE_AT * PERIOD


def stepped_controls(vdd, settings):
    """PWL points of dcc0..dcc4 and dcc_half stepping through the settings in order."""
    points = [[] for _ in range(6)]
    for index, setting in enumerate(settings):
        change = code_change(index)
        for pin, bit in enumerate(setting_bits(setting)):
            level = vdd * bit
            if not points[pin]:
                points[pin].append((0.0, level))
            elif points[pin][-1][1] != level:
                points[pin].append((change, points[pin][-1][1]))
                points[pin].append((change + EDGE, level))
    return points


def replica_load(pin):
    """First clock stages of the serialiser and the MUX on one clock pin, with their loads.

    The stages are copies of the cells' own input inverters, so the pin sees
    their gate and Miller charge. The stages behind them are lumped.
    """
    return [
        f"* serialiser clock input on {pin}, spine and 13 flop clock inputs",
        f"XRS{pin}N rs_{pin} {pin} 0 0 sg13_lv_nmos w=4.0u l=0.13u ng=4",
        f"XRS{pin}P rs_{pin} {pin} vdd_load vdd_load sg13_lv_pmos w=8.0u l=0.13u ng=4",
        f"XRS{pin}C rs_{pin} 0 cparasitic c=50f",
        f"* MUX clock input on {pin}, the extracted pin wire and three gated first stages",
        f"XRM{pin}W {pin} 0 cparasitic c=23f",
        *[line for core in ("m", "p", "c") for line in mux_nand(pin, core)],
    ]


def mux_nand(pin, core):
    """One core's first clock stage, enabled, with its second stage lumped.

    The pre core's stage is enabled as well, because the table is built
    before the pre code is known. The real-load run has the drawn MUX with
    en_pre high.
    """
    out, mid = f"rm{core}_{pin}", f"rs{core}_{pin}"
    return [
        f"XRM{pin}{core}N {out} {pin} {mid} 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        f"XRM{pin}{core}E {mid} vdd_load 0 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        f"XRM{pin}{core}P {out} {pin} vdd_load vdd_load sg13_lv_pmos w=5.7u l=0.13u ng=3",
        f"XRM{pin}{core}Q {out} vdd_load vdd_load vdd_load sg13_lv_pmos w=5.7u l=0.13u ng=3",
        f"XRM{pin}{core}C {out} 0 cparasitic c=40f",
    ]


def detector_load(netlist):
    """The detector on both clock pins, stopped as after trim, or its tap wires without it."""
    if not has_subckt(netlist, "dutydet"):
        return ["XTDP ckp 0 cparasitic c=15f", "XTDN ckn 0 cparasitic c=15f"]
    return [
        "* detector stopped, as after trim",
        *control_pin("dclk", "det_clk", [(0.0, 0.0)]),
        *control_pin("dswp", "det_swap", [(0.0, 0.0)]),
        "Xdet ckp ckn det_clk det_swap det_out vdd_bias 0 dutydet",
        "XLDO det_out 0 cparasitic c=5f",
    ]


def swing_pins(swing):
    """The bias cell's swing0..swing3, each tied to vdd_bias or 0 for a fixed code."""
    check_swing(swing)
    return " ".join("vdd_bias" if (swing >> k) & 1 else "0" for k in range(SWING_BITS))


def check_swing(swing):
    if isinstance(swing, bool) or not isinstance(swing, (int, np.integer)) \
            or swing not in SWING_CODES:
        raise BlockError(f"swing code {swing!r} outside 0..15")


def bias_lines(vdd, domains, en_pre="0", swing=RESET_SWING, supplies=None):
    """Supplies, reference and bias cell. supplies maps a domain to its source value."""
    supplies = supplies or {}
    unknown = sorted(set(supplies) - set(domains))
    if unknown:
        raise BlockError(f"no supply domain {', '.join(unknown)}")
    return [
        "* ---- supplies and bias ----",
        *[f"V{domain:<5} vdd_{domain} 0 {supplies.get(domain, vdd)}" for domain in domains],
        "Iref  vdd_bias iref 100u",
        f"Xbias iref {en_pre} {swing_pins(swing)} ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m "
        "ib_drv_p ib_drv_c vsrc vdd_bias 0 bias",
        "* bias outputs of the other blocks end in their load diodes",
        "XLPM  ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "XLPP  ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "XLDM  ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "XLDP  ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "XLPC  ib_pre_c ib_pre_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "XLDC  ib_drv_c ib_drv_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
    ]


def clkbuf_table_deck(header, netlist, vdd, duty, settings=range(SETTINGS), name="clkbuf_table"):
    settings = list(settings)
    stop = code_change(len(settings))
    controls = stepped_controls(vdd, settings)
    pins = ("dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc_half")
    lines = deck_head("clkbuf stepped over DCC settings, next stages as first-stage replicas",
                      header, netlist)
    lines += ["", *bias_lines(vdd, ("bias", "clk", "load")), "",
              *clock_sources(vdd, duty), "", "* ---- controls ----",
              *control_pin("en", "en_clk", [(0.0, vdd)])]
    for pin, points in zip(pins, controls):
        lines += control_pin(pin, pin, points)
    lines += [
        "",
        "* ---- clock buffer and its load ----",
        "Xclk ckin_p ckin_n ib_clk en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd_clk 0 clkbuf",
        *replica_load("ckp"),
        *replica_load("ckn"),
        *detector_load(netlist),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 2p {stop:.6g} 0 {TABLE_STEP:.6g}",
        f"wrdata {name}.txt v(ckp) v(ckn) i(Vclk)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def high_times(t, v, threshold, t_from, t_to, cycles):
    """High times of v between t_from and t_to, each rising edge paired with the next fall."""
    span = (t >= t_from) & (t <= t_to)
    crossings = eye.crossing_times(t[span], v[span], threshold)
    ts, vs = t[span], v[span]
    rising = [c for c in crossings if np.interp(c + 20e-12, ts, vs) > threshold]
    falling = [c for c in crossings if np.interp(c + 20e-12, ts, vs) <= threshold]
    highs = []
    for rise in rising:
        after = [fall for fall in falling if fall > rise]
        if after:
            highs.append(after[0] - rise)
    if len(highs) < cycles:
        raise BlockError(f"{len(highs)} high times between {t_from:.4g} and {t_to:.4g} s, "
                         f"expected {cycles}")
    return np.array(highs[:cycles])


def setting_pulses(t, ckp, ckn, threshold, measure_from, measure_to):
    """ckp high and ckn high time of one setting, s, from one input half-period.

    The first ckp high pulse and ckn low pulse after measure_from both come
    from the first two input edges of the measured cycle. The ckn high pulse
    would end on the third, which is too close to the next code change, so
    the ckn high time is taken as the period less the low time. Both pulses
    must end by measure_to, the next code change. At the slow corner the
    last of them ends about 0.13 ns before it.
    """
    ckp_high = high_times(t, ckp, threshold, measure_from, measure_to, 1)[0]
    ckn_low = high_times(t, -ckn, -threshold, measure_from, measure_to, 1)[0]
    return float(ckp_high), float(PERIOD - ckn_low)


def clkbuf_table(header, netlist, run_dir, vdd, duty, settings=range(SETTINGS),
                 name="clkbuf_table"):
    """ckp and ckn high times at each setting, ps, and the clock buffer current, A."""
    settings = list(settings)
    run_deck(run_dir, name, clkbuf_table_deck(header, netlist, vdd, duty, settings, name))
    data = read_wave(Path(run_dir) / f"{name}.txt", ["ckp", "ckn", "i_clk"])
    t = data["t"]
    ckp_high, ckn_high = [], []
    for index in range(len(settings)):
        _, measure_from = setting_window(index)
        high_p, high_n = setting_pulses(t, data["ckp"], data["ckn"], vdd / 2, measure_from,
                                        code_change(index + 1))
        ckp_high.append(high_p * 1e12)
        ckn_high.append(high_n * 1e12)
    window = (t >= setting_window(0)[1]) & (t <= setting_window(len(settings))[0])
    i_clk = mean_current(t[window], data["i_clk"][window])
    return {"settings": settings, "ckp_high_ps": ckp_high, "ckn_high_ps": ckn_high,
            "high_ps": [differential_high(p, n) for p, n in zip(ckp_high, ckn_high)],
            "i_clk": i_clk}


def differential_high(ckp_high_ps, ckn_high_ps):
    """High time of ckp less ckn, ps, the part the detector and the MUX see.

    Duty error common to ckp and ckn (both high too long) cancels here, as it
    does in the detector's comparison and at the driver output.
    """
    return (ckp_high_ps + PERIOD * 1e12 - ckn_high_ps) / 2


def mean_current(t, i):
    if t.size < 2 or not t[-1] > t[0]:
        raise BlockError("no samples in the current window")
    return float(abs(np.trapezoid(i, t)) / (t[-1] - t[0]))


# ============================================================================
# Clock path with the real load, one setting
# ============================================================================

REAL_DOMAINS = ("bias", "clk", "ser", "mux", "muxc")


def real_load_deck(header, netlist, vdd, duty, setting, swing=RESET_SWING):
    # en_pre is high so that vdd_muxc reads the pre core and the bias holds
    # the gated mirrors; the steps take both out again at pre code 0.
    lines = deck_head("clkbuf with serialiser, MUX and detector as its load, one DCC setting",
                      header, netlist)
    lines += ["", *bias_lines(vdd, REAL_DOMAINS, "en_pre", swing), "",
              *clock_sources(vdd, duty), "",
              "* ---- controls and a fixed word ----",
              *control_pin("en", "en_clk", [(0.0, vdd)]),
              *control_pin("enp", "en_pre", [(0.0, vdd)]),
              *control_pin("rst", "rst", [(0.0, vdd), (CHECK_RELEASE, vdd),
                                          (CHECK_RELEASE + EDGE, 0.0)])]
    # The operating point is found at mid-scale and the setting applied at
    # 1 ns, because at slow_cold the operating point at some settings failed
    # every stepping method.
    pins = ("dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc_half")
    for pin, start, bit in zip(pins, setting_bits(MID_SETTING), setting_bits(setting)):
        lines += control_pin(pin, pin, [(0.0, vdd * start), (SETTING_AT, vdd * start),
                                        (SETTING_AT + EDGE, vdd * bit)])
    for k in range(8):
        lines += control_pin(f"w{k}", f"w{k}", [(0.0, vdd * ((CHECK_WORD >> k) & 1))])
    lines += [
        "",
        "* ---- clock buffer and its next stages ----",
        "Xclk ckin_p ckin_n ib_clk en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd_clk 0 clkbuf",
        "Xser ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb",
        "+    vdd_ser 0 serialiser",
        "Xmux ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb",
        "+    main_p main_n post_p post_n pre_p pre_n vdd_mux vdd_muxc 0 mux",
        *detector_load(netlist),
        "XL312 ck312 0 cparasitic c=20f",
        "* pre-driver input pairs, 3.5 fF gates and wire",
        "XLMP main_p 0 cparasitic c=6.5f",
        "XLMN main_n 0 cparasitic c=6.5f",
        "XLQP post_p 0 cparasitic c=6.5f",
        "XLQN post_n 0 cparasitic c=6.5f",
        "XLCP pre_p 0 cparasitic c=6.5f",
        "XLCN pre_n 0 cparasitic c=6.5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 2p {CHECK_STOP:.6g} 0 {TABLE_STEP:.6g}",
        "wrdata real_load.txt v(ckp) v(ckn) v(main_p) v(main_n) "
        + " ".join(f"i(V{domain})" for domain in REAL_DOMAINS),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def has_subckt(netlist, name):
    text = Path(netlist).read_text(errors="replace").lower()
    return f".subckt {name} " in text


def real_load(header, netlist, run_dir, vdd, duty, setting=CHECK_SETTING, swing=RESET_SWING):
    """High times and supply currents of the clock path with its real next stages."""
    run_deck(run_dir, "real_load", real_load_deck(header, netlist, vdd, duty, setting, swing))
    data = read_wave(Path(run_dir) / "real_load.txt",
                     ["ckp", "ckn", "main_p", "main_n", *(f"i_{domain}" for domain in REAL_DOMAINS)])
    t = data["t"]
    cycles = int(round((CHECK_STOP - CHECK_FROM) / PERIOD)) - 1
    highs = {node: float(high_times(t, data[node], vdd / 2, CHECK_FROM, CHECK_STOP,
                                    cycles).mean()) * 1e12 for node in ("ckp", "ckn")}

    # the MUX must be sending the word, or its current is not the running one
    window = t >= CHECK_FROM
    main = data["main_p"][window] - data["main_n"][window]
    toggles = eye.crossing_times(t[window], main).size
    expected = (CHECK_STOP - CHECK_FROM) / (2 * PERIOD)
    if toggles < 0.8 * expected:
        raise BlockError(f"main MUX output crossed zero {toggles} times after "
                         f"{CHECK_FROM * 1e9:.1f} ns, expected about {expected:.0f}")

    currents = {domain: mean_current(t[window], data[f"i_{domain}"][window])
                for domain in REAL_DOMAINS}
    return {"setting": setting, "swing": swing, "ckp_high_ps": highs["ckp"],
            "ckn_high_ps": highs["ckn"], "high_ps": differential_high(highs["ckp"], highs["ckn"]),
            "currents": currents, "detector": has_subckt(netlist, "dutydet")}


# ============================================================================
# Edge responses at the far end
# ============================================================================

def mux_source(name, net_p, net_n, vdd, step):
    """A MUX-like CML pair stepping up at the time parameter step.

    Each side is vdd or vdd - swing open-circuit behind a copy of the MUX
    load's rppd, so the pre-driver sees the MUX output's level, swing and
    resistance. A step parameter beyond the stop time leaves the pair low.
    """
    low, high = vdd - MUX_SWING, vdd
    half = EDGE / 2
    return [
        f"V{name}p {net_p}_src 0 PWL(0 {low} {{{step}-{half}}} {low} {{{step}+{half}}} {high})",
        f"V{name}n {net_n}_src 0 PWL(0 {high} {{{step}-{half}}} {high} {{{step}+{half}}} {low})",
        f"XR{name}p {net_p}_src {net_p} 0 rppd w=1u l=5u",
        f"XR{name}n {net_n}_src {net_n} 0 rppd w=1u l=5u",
    ]


def mux_level(name, net_p, net_n, vdd, state):
    """The same pair held low or high by the voltage of node state (0 or 1), for DC sweeps."""
    low = vdd - MUX_SWING
    return [
        f"B{name}p {net_p}_src 0 V={low}+v({state})*{MUX_SWING}",
        f"B{name}n {net_n}_src 0 V={vdd}-v({state})*{MUX_SWING}",
        f"XR{name}p {net_p}_src {net_p} 0 rppd w=1u l=5u",
        f"XR{name}n {net_n}_src {net_n} 0 rppd w=1u l=5u",
    ]


# name, stepped input, post code, pre code, en_pre
RESPONSE_RUNS = (("main",  "main", 0, 0, 0),
                 ("post0", "post", 0, 0, 0),
                 ("post1", "post", 1, 0, 0),
                 ("pre0",  "pre",  0, 0, 1),
                 ("pre1",  "pre",  0, 1, 1))

# A tap's edge slows as its code rises, which scaling the LSB's step misses.
# Its step at the MSB alone and at full scale is followed for SHAPE_SPAN only,
# because past that it differs from the LSB's step in size alone (0.15 % at
# slow), and the DC sweep gives the size.
SHAPE_RUNS = (("post8",  "post", 8,  0, 0),
              ("post15", "post", 15, 0, 0),
              ("pre4",   "pre",  0,  4, 1),
              ("pre7",   "pre",  0,  7, 1))
SHAPE_SPAN = 4e-9           # s, after the edge
INPUTS = {"main": ("m", "in_mp", "in_mn"), "post": ("q", "in_qp", "in_qn"),
          "pre": ("c", "in_cp", "in_cn")}
POST_BITS = 4
PRE_BITS  = 3
RESPONSE_COLUMNS = ("farp", "farn", "i_bias", "i_pre", "i_drv", "i_rx")
DOMAINS = ("bias", "pre", "drv", "rx")


def code_params(post, pre, en_pre, swing=RESET_SWING):
    """alterparam values of the DAC bits, en_pre and the swing bits."""
    check_swing(swing)
    values = {f"post_b{k}": (post >> k) & 1 for k in range(POST_BITS)}
    values.update({f"pre_b{k}": (pre >> k) & 1 for k in range(PRE_BITS)})
    values["en_pre_on"] = en_pre
    values.update({f"swing_b{k}": (swing >> k) & 1 for k in range(SWING_BITS)})
    return values


def code_controls(vdd):
    """DAC bits, en_pre and swing bits, each set by a parameter."""
    lines = [f"Ven_pre en_pre_src 0 {{en_pre_on*{vdd}}}"]
    for tap, count in (("post", POST_BITS), ("pre", PRE_BITS), ("swing", SWING_BITS)):
        lines += [f"V{tap}{k} {tap}{k}_src 0 {{{tap}_b{k}*{vdd}}}" for k in range(count)]
    return lines


def transmitter_lines(vdd, sources, controls):
    """Bias, controls, pre-drivers, driver, pads, channel and bench receiver."""
    lines = [
        "* ---- supplies and bias ----",
        *[f"V{domain:<5} vdd_{domain} 0 {vdd}" for domain in ("bias", "pre", "drv")],
        f"Vrx   vddrx 0 {vdd}",
        "Iref  vdd_bias iref 100u",
        "Xbias iref en_pre swing0 swing1 swing2 swing3 ib_clk ib_pre_m ib_pre_p ib_pre_c",
        "+     ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias 0 bias",
        "XLCK  ib_clk ib_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
        "",
        "* ---- MUX-like sources ----",
        *sources,
        "",
        "* ---- controls, DAC bits, en_pre and swing ----",
        *control_pin("en", "en_drv", [(0.0, vdd)]),
        *controls,
        f"Ren_pre en_pre_src en_pre {CONTROL_OHMS}",
    ]
    for tap, count in (("post", POST_BITS), ("pre", PRE_BITS), ("swing", SWING_BITS)):
        lines += [f"R{tap}{k} {tap}{k}_src {tap}{k} {CONTROL_OHMS}" for k in range(count)]
    lines += [
        "",
        "* ---- transmitter, channel and bench receiver ----",
        "Xprem in_mp in_mn ib_pre_m en_drv dmain_p dmain_n vdd_pre 0 predriver",
        "Xprep in_qp in_qn ib_pre_p en_drv dpost_p dpost_n vdd_pre 0 predriver",
        "Xprec in_cp in_cn ib_pre_c en_pre dpre_p dpre_n vdd_pre 0 predriver",
        "Xdrv  dmain_p dmain_n dpost_p dpost_n dpre_p dpre_n ib_drv_m ib_drv_p ib_drv_c",
        "+     en_drv en_pre post0 post1 post2 post3 pre0 pre1 pre2 outp outn vdd_drv 0 driver",
        "Xpad  outp outn vdd_drv 0 pad",
        "Xchan outp outn farp farn channel",
        "Rrxp  farp vddrx 50",
        "Rrxn  farn vddrx 50",
        "Crxp  farp 0 200f",
        "Crxn  farn 0 200f",
    ]
    return lines


def alter_lines(values):
    return [f"alterparam {name}={value}" for name, value in values.items()]


def check_channel(channel):
    if not Path(channel).is_file():
        raise BlockError(f"no channel file {channel}")
    return Path(channel)


def response_plan(swings=SWING_ENDS, full=False):
    """Every edge run as (name, stepped input, post, pre, en_pre, swing, stop time).

    The main step is followed for RESPONSE_SPAN at each swing code, and
    every other run for SHAPE_SPAN only, unless full, because past that a
    step differs from the main step of its swing code in size alone and
    the DC sweep gives the size.
    """
    swings = list(swings)
    for swing in swings:
        check_swing(swing)
    if not swings or len(set(swings)) != len(swings):
        raise BlockError(f"swing codes {swings} are empty or repeated")
    plan = []
    for swing in swings:
        for run in RESPONSE_RUNS:
            span = RESPONSE_SPAN if full or run[0] == "main" else SHAPE_SPAN
            plan.append((*run, swing, RESPONSE_START + span))
        plan += [(*run, swing, RESPONSE_START + SHAPE_SPAN) for run in SHAPE_RUNS]
    return plan


def response_file(name, swing):
    return f"response_{name}_s{swing}.txt"


def response_deck(header, netlist, vdd, swings=SWING_ENDS, full=False, channel=CHANNEL):
    stop = RESPONSE_START + RESPONSE_SPAN
    never = 10 * stop
    lines = deck_head("pre-drivers, driver, pads, channel and bench receiver, edge responses",
                      header, netlist, [LANE_TOP, check_channel(channel)])
    first = {f"step_{tap}": never for tap in INPUTS} | code_params(0, 0, 0)
    lines += [
        ".param " + " ".join(f"{name}={value}" for name, value in first.items()),
        "",
        *transmitter_lines(vdd, [line for tap, (name, net_p, net_n) in INPUTS.items()
                                 for line in mux_source(name, net_p, net_n, vdd, f"step_{tap}")],
                           code_controls(vdd)),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for name, stepped, post, pre, en_pre, swing, end in response_plan(swings, full):
        steps = {f"step_{tap}": RESPONSE_START if tap == stepped else never for tap in INPUTS}
        lines += [
            *alter_lines(steps | code_params(post, pre, en_pre, swing)),
            "reset",
            f"tran 2p {end:.6g} 0 {RESPONSE_STEP:.6g}",
            f"wrdata {response_file(name, swing)} v(farp) v(farn) i(Vbias) i(Vpre) i(Vdrv) i(Vrx)",
            "rusage all",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_responses(header, netlist, run_dir, vdd, swings=SWING_ENDS, full=False,
                   channel=CHANNEL):
    """Far-end step responses (t, differential V) and supply currents (A) by swing code.

    Returns the edge time, whether every run was followed as long as the
    main step, and each run's record under runs[swing][name].
    """
    plan = response_plan(swings, full)
    run_deck(run_dir, "response", response_deck(header, netlist, vdd, swings, full, channel))
    runs = {swing: {} for swing in swings}
    for name, _, _, _, _, swing, _ in plan:
        data = read_wave(Path(run_dir) / response_file(name, swing), list(RESPONSE_COLUMNS))
        t = data["t"]
        runs[swing][name] = {
            "t": t,
            "v": data["farp"] - data["farn"],
            "currents": {domain: mean_current(t, data[f"i_{domain}"]) for domain in DOMAINS},
        }
    return {"edge": RESPONSE_START, "full": bool(full), "runs": runs}


# ============================================================================
# DAC steps at every code
# ============================================================================

# tap, codes, en_pre
GAIN_TAPS    = (("post", 16, 0), ("pre", 8, 1))
GAIN_COLUMNS = ("farp", "farn", "i_bias", "i_pre", "i_drv", "i_rx")


def gain_file(tap, swing):
    return f"dac_gain_{tap}_s{swing}.txt"


def gain_deck(header, netlist, vdd, swings=SWING_ENDS, channel=CHANNEL):
    # The codes and input states are swept by dc, because each separate
    # operating point needed gmin stepping (2.6 s a point at typical), while a
    # sweep point starts from the one before.
    for swing in swings:
        check_swing(swing)
    lines = deck_head("pre-drivers, driver, pads, channel and bench receiver, DAC steps",
                      header, netlist, [LANE_TOP, check_channel(channel)])
    controls = ["Ven_pre en_pre_src 0 0"]
    for tap, count in (("post", POST_BITS), ("pre", PRE_BITS), ("swing", SWING_BITS)):
        controls += [f"Vcode_{tap} code_{tap} 0 0"]
        # bit k of the code, with half a code of margin against rounding
        controls += [f"B{tap}{k} {tap}{k}_src 0 V={vdd}*(floor((v(code_{tap})+0.5)/{2 ** k})"
                     f"-2*floor((v(code_{tap})+0.5)/{2 ** (k + 1)}))" for k in range(count)]
    controls += [f"Vstate_{tap} state_{tap} 0 0" for tap, _, _ in GAIN_TAPS]
    sources = ["Vstate_main state_main 0 0"]
    for tap, (name, net_p, net_n) in INPUTS.items():
        sources += mux_level(name, net_p, net_n, vdd, f"state_{tap}")
    lines += [
        "",
        *transmitter_lines(vdd, sources, controls),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    columns = "v(farp) v(farn) i(Vbias) i(Vpre) i(Vdrv) i(Vrx)"
    for swing in swings:
        lines.append(f"alter Vcode_swing dc={swing}")
        for tap, codes, en_pre in GAIN_TAPS:
            lines += [
                f"alter Ven_pre dc={en_pre * vdd:.6g}",
                f"dc Vcode_{tap} 0 {codes - 1} 1 Vstate_{tap} 0 1 1",
                f"wrdata {gain_file(tap, swing)} {columns}",
                "destroy all",
            ]
    # The main input's state is the inner sweep here, because each step of the
    # swing code costs hundreds of iterations. For the same reason only every
    # fifth code is swept: all 16 took 22 of the deck's 30 CPU s at slow_cold,
    # and lines between codes 0, 5, 10 and 15 stay within 0.11 % of them.
    share_step = SHARE_CODES[1] - SHARE_CODES[0]
    lines += [
        "alter Ven_pre dc=0",
        f"dc Vstate_main 0 1 1 Vcode_swing {SHARE_CODES[0]} {SHARE_CODES[-1]} {share_step}",
        f"wrdata {gain_file('main', 'all')} {columns}",
        "destroy all",
        "rusage all", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_rows(path, rows_expected, codes):
    """Rows of one wrdata file of a DC sweep, checked for its size and its sweep values."""
    path = Path(path)
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if rows.shape != (rows_expected, len(GAIN_COLUMNS) + 1) or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path} holds {rows.shape} values, expected "
                         f"{rows_expected} rows of {len(GAIN_COLUMNS) + 1}")
    if np.abs(rows[:, 0] - codes).max() > 1e-6:
        raise BlockError(f"{path} does not hold the swept values {list(codes)} in order")
    return rows


def dac_gains(header, netlist, run_dir, vdd, swings=SWING_ENDS, channel=CHANNEL):
    """Each DAC's far-end step at every code over its step at code 1, at each swing
    code given, and the main tap's far-end step at every swing code.

    The step at a code is the far-end differential with the tap's input high
    less that with it low, the main input low. The currents are the mean of
    both states at each code, A. The main tap's steps, both DACs at code 0,
    give each swing code's share of the way from the bottom code to the top,
    by which the responses between two measured codes are interpolated.
    """
    run_deck(run_dir, "dac_gain", gain_deck(header, netlist, vdd, swings, channel))
    ends = {}
    for swing in swings:
        found = {}
        for tap, codes, _ in GAIN_TAPS:
            path = Path(run_dir) / gain_file(tap, swing)
            rows = sweep_rows(path, 2 * codes, np.tile(np.arange(codes), 2))
            low = dict(zip(GAIN_COLUMNS, rows[:codes, 1:].T))
            high = dict(zip(GAIN_COLUMNS, rows[codes:, 1:].T))
            steps = (high["farp"] - high["farn"]) - (low["farp"] - low["farn"])
            lsb = steps[1] - steps[0]
            if not abs(lsb) > 1e-6:
                raise BlockError(f"{tap} DAC step at code 1 is {lsb * 1e3:.4g} mV over code 0 "
                                 f"at swing code {swing}")
            currents = [{domain: float(abs(high[f"i_{domain}"][code]
                                           + low[f"i_{domain}"][code]) / 2)
                         for domain in DOMAINS} for code in range(codes)]
            found[tap] = {"step_v": steps, "gain": (steps - steps[0]) / lsb,
                          "currents": currents}
        ends[swing] = found

    count = len(SHARE_CODES)
    rows = sweep_rows(Path(run_dir) / gain_file("main", "all"), 2 * count, np.tile([0, 1], count))
    low = dict(zip(GAIN_COLUMNS, rows[0::2, 1:].T))
    high = dict(zip(GAIN_COLUMNS, rows[1::2, 1:].T))
    main = (high["farp"] - high["farn"]) - (low["farp"] - low["farn"])
    if not np.all(main > 1e-3):
        raise BlockError(f"main tap steps {np.round(main * 1e3, 3).tolist()} mV at swing "
                         f"codes {list(SHARE_CODES)}, not all positive")
    return {"ends": ends, "main_step_v": np.interp(SWING_CODES, SHARE_CODES, main)}
