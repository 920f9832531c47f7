# ----------------------------------------------------------------------------
# jitter.py    random jitter of the clock path, stage by stage
# ----------------------------------------------------------------------------
import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, outnoise
from txmeas import eye, wave
from txmeas.errors import MeasureError

# ============================================================================
# Settings
# ============================================================================

NOISE_START     = 1e6       # s^-1, about one over a 1,000-edge record
NOISE_STOP      = 1e12      # s^-1, past ten times the fastest stage's bandwidth
BAND_FACTOR     = 10        # integration stops at this many stage bandwidths
NOISE_PER_DEC   = 10
TRAN_STOP       = 4.5e-9    # s
TRAN_FROM       = 2.9e-9    # s, two clock periods measured, DCC settled
TRAN_STEP       = 4e-12     # s, largest time step of the slope run
SWEEP_STEP      = 4e-3      # V, DC sweep of a held input
SOURCE_OHMS     = blocks.CLOCK_OHMS
BENCH_CLOCK_RJ  = 0.0       # s rms, the bench's PULSE source has no jitter of its own

MARK = "jit_"
VALUE = re.compile(r"^(jit_[a-z0-9_]+)\s*=\s*(\S+)\s*$")


class JitterError(MeasureError):
    """A stage run failed, or its output cannot be read."""


# ============================================================================
# Stages
# ============================================================================
# Each stage names its output (two nodes for a differential output), its held
# input and the neighbour nodes held at their own crossing level with it.
# Node names of the MUX follow its flattened hierarchy, as in the extracted
# netlist.

@dataclass(frozen=True)
class Stage:
    name: str
    output: tuple
    held: str = ""              # "" for the bench clock source, "diff" for (bo_p, bo_n)
    partners: tuple = ()
    mux: str = "mux_pins"       # the MUX whole, or its clock input stages alone


STAGES = (
    Stage("input",     ("bo_p", "bo_n")),
    Stage("converter", ("ca",), "diff"),
    Stage("gate",      ("xa",), "ca", ("xb",)),
    Stage("inverter2", ("ya",), "xa"),
    Stage("inverter3", ("za",), "ya", ("zb",)),
    Stage("inverter4", ("ckp",), "za"),
    Stage("mux_nand",  ("xckm_ckp_b",), "ckp", ("ckn",), "mux_probe"),
    Stage("mux_inverter", ("cka_m",), "xckm_ckp_b", ("xckm_ckn_b",), "mux_probe"),
    Stage("driver",    ("xmain_xl1_ks",), "cka_m", ("ckb_m",), "mux_probe"),
)

CLKBUF_NODES = ("bo_p", "bo_n", "ca", "cb", "xa", "xb", "ya", "za", "zb")
MUX_NODES = ("xckm_ckp_b", "xckm_ckn_b", "cka_m", "ckb_m", "xmain_xl1_ks")
PROBES = CLKBUF_NODES + ("ckp", "ckn") + MUX_NODES

# Away from its own crossing the clock input is driven this far apart, so
# the buffer ahead of a held node rests at a rail and its operating point
# comes quickly.
REST_DIFFERENCE = 0.4       # V, open-circuit, across the pair


# ============================================================================
# Netlist
# ============================================================================

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise JitterError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist text."""
    found, current = {}, None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise JitterError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            found[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise JitterError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line.lower())
    if current is not None:
        raise JitterError(f"subcircuit {current} has no .ends")
    return found


def split_device(line):
    """(name, nodes, model, parameters) of one device line."""
    tokens = line.split()
    name, rest = tokens[0], tokens[1:]
    kind = name[0]
    if kind == "x":
        plain = [token for token in rest if "=" not in token]
        if len(plain) < 2:
            raise JitterError(f"instance line without nodes: {line}")
        count = len(plain) - 1
        return name, plain[:count], plain[count], rest[len(plain):]
    counts = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "v": 2, "i": 2}
    if kind not in counts or len(rest) < counts[kind]:
        raise JitterError(f"device line not understood: {line}")
    count = counts[kind]
    return name, rest[:count], "", rest[count:]


def flatten(cells, name, prefix="", mapping=None, out=None):
    """Leaf device lines of subcircuit name, internal nodes named as Magic
    names them (instance path joined by underscores)."""
    if name not in cells:
        raise JitterError(f"no subcircuit {name} in the netlist")
    ports, body = cells[name]
    mapping = mapping if mapping is not None else {port: port for port in ports}
    out = out if out is not None else []

    def node(local):
        if local == "0":
            return "0"
        return mapping.get(local, prefix + local)

    for line in body:
        if line.startswith("."):
            raise JitterError(f"control line inside {name}: {line}")
        device, nodes, model, params = split_device(line)
        actual = [node(n) for n in nodes]
        if device[0] == "x" and model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(actual):
                raise JitterError(f"{device} in {name} gives {len(actual)} nodes to "
                                  f"{model}, which has {len(child_ports)}")
            flatten(cells, model, prefix + device + "_", dict(zip(child_ports, actual)), out)
            continue
        flat_name = device[0] + prefix + device[1:] if prefix else device
        out.append(" ".join([flat_name, *actual, *([model] if model else []), *params]))
    return out


def exposed(cells, name, new_name, nodes):
    """Flat subcircuit new_name with the internal nodes brought out as ports."""
    ports = cells[name][0] if name in cells else []
    body = flatten(cells, name)
    present = {n for line in body for n in split_device(line)[1]}
    missing = [n for n in nodes if n not in present]
    if missing:
        raise JitterError(f"{name} has no node {', '.join(missing)}")
    return "\n".join([f".subckt {new_name} {' '.join(ports + list(nodes))}", *body,
                      f".ends {new_name}"]) + "\n"


def clock_pins(cells, name, new_name):
    """Subcircuit new_name with only the gates of name that ckp or ckn drives.

    A gate is every device with the pin on its gate, and every device that
    shares a channel node with one of those other than a supply. The stage
    runs and the slope run keep these alone, because the serialiser's 700
    devices and the whole MUX would cost tens of CPU seconds in every run.
    """
    ports = cells[name][0]
    body = flatten(cells, name)
    devices = [(line, split_device(line)) for line in body]
    rails = {"vdd", "vddc", "vss", "0"}

    def channel(parts):
        nodes = parts[1]
        return set(nodes[:1] + nodes[2:3]) if len(nodes) >= 3 else set(nodes)

    gated = [line for line, parts in devices
             if len(parts[1]) > 1 and parts[1][1] in ("ckp", "ckn") and parts[2]]
    if not gated:
        raise JitterError(f"{name} has no device gated by ckp or ckn")
    inner = set()
    for line, parts in devices:
        if line in gated:
            inner |= channel(parts) - rails - {"ckp", "ckn"}
    kept = [line for line, parts in devices
            if line in gated or (("nmos" in parts[2] or "pmos" in parts[2])
                                 and channel(parts) & inner)]
    return "\n".join([f".subckt {new_name} {' '.join(ports)}", *kept,
                      f".ends {new_name}"]) + "\n"


def stage_devices(flat_lines, gate, output):
    """Names of the MOS devices of a flat body with their gate on `gate` and
    a channel terminal on `output`: the devices of the stage that drives it."""
    found = []
    for line in flat_lines:
        device, nodes, model, _ = split_device(line)
        if "nmos" in model or "pmos" in model:
            drain, grid, source = nodes[0], nodes[1], nodes[2]
            if grid == gate and output in (drain, source):
                found.append(device)
    return found


# ============================================================================
# Decks
# ============================================================================

def injected(text, stage, ts, sigma, seed_index):
    """A flat subcircuit text with a random source in series with the gates
    of the stage's own devices."""
    gate = "bo_n" if stage.held == "diff" else stage.held
    lines = text.splitlines()
    body = [line for line in lines[1:-1]]
    devices = set(stage_devices(body, gate, stage.output[0]))
    if not devices:
        raise JitterError(f"no device of the {stage.name} stage has its gate on {gate}")
    noisy = f"{gate}_nz"
    out = [lines[0]]
    for line in body:
        tokens = line.split()
        if tokens[0] in devices:
            tokens[2] = noisy
            line = " ".join(tokens)
        out.append(line)
    out.append(f"vnz_{stage.name} {noisy} {gate} DC 0 TRRANDOM(2 {ts:.6g} 0 {sigma:.6g} 0)")
    out.append(lines[-1])
    return "\n".join(out) + "\n"


def write_cells(run_dir, netlist, inject=None, name="probe_cells.spice"):
    """The clock buffer and the MUX flattened, with the probed nodes as ports.

    inject maps a stage name to the (hold time, sigma) of the random source
    put in series with its input.
    """
    cells = subckts(Path(netlist).read_text(errors="replace"))
    clkbuf = exposed(cells, "clkbuf", "clkbuf_probe", CLKBUF_NODES)
    mux = exposed(cells, "mux", "mux_probe", MUX_NODES)
    for index, stage in enumerate(STAGES):
        if not inject or stage.name not in inject or stage.held == "":
            continue
        ts, sigma = inject[stage.name]
        if stage.output[0] in CLKBUF_NODES or stage.output[0] == "ckp":
            clkbuf = injected(clkbuf, stage, ts, sigma, index)
        else:
            mux = injected(mux, stage, ts, sigma, index)
    text = clkbuf + mux
    text += clock_pins(cells, "serialiser", "serialiser_load")
    text += clock_pins(cells, "mux", "mux_pins")
    path = Path(run_dir) / name
    path.write_text(text)
    return path


STREAMS = ("mf", "ms", "pf", "ps", "cf", "cs")


def chain_lines(netlist, vdd, setting, en_pre, dcc_points=None, serialiser="serialiser",
                mux="mux_probe", held=None, supplies=None):
    """Bias, controls, clock buffer and its real next stages, serialiser in reset.

    held maps a stream to the bit it is held at when the serialiser is its
    clock input stage alone (0 for every stream when not given), and
    supplies a domain to its source value.
    """
    pins = ("dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc_half")
    held = held or {}
    unknown = sorted(set(held) - set(STREAMS))
    if unknown:
        raise JitterError(f"no stream {', '.join(unknown)}")
    lines = [*blocks.bias_lines(vdd, blocks.REAL_DOMAINS, "en_pre", supplies=supplies), "",
             "* ---- controls, serialiser held in reset ----",
             *blocks.control_pin("en", "en_clk", [(0.0, vdd)]),
             *blocks.control_pin("enp", "en_pre", [(0.0, vdd * en_pre)]),
             *blocks.control_pin("rst", "rst", [(0.0, vdd)])]
    bits = blocks.setting_bits(setting)
    for index, pin in enumerate(pins):
        points = dcc_points[index] if dcc_points else [(0.0, vdd * bits[index])]
        lines += blocks.control_pin(pin, pin, points)
    for k in range(8):
        lines += blocks.control_pin(f"w{k}", f"w{k}", [(0.0, 0.0)])
    if serialiser != "serialiser":
        # the clock input stage alone drives no stream, so the streams are held
        lines += blocks.control_pin("c312", "ck312", [(0.0, 0.0)])
        for stream in STREAMS:
            bit = held.get(stream, 0)
            lines += blocks.control_pin(stream, stream, [(0.0, vdd * bit)])
            lines += blocks.control_pin(stream + "b", stream + "b", [(0.0, vdd * (1 - bit))])
    if mux != "mux_probe":
        # the MUX's clock input stages alone drive no output
        for k, net in enumerate(("main_p", "main_n", "post_p", "post_n", "pre_p", "pre_n")):
            lines += blocks.control_pin(f"out{k}", net, [(0.0, vdd)])
    lines += [
        "",
        "* ---- clock buffer and its next stages ----",
        "Xclk ckin_p ckin_n ib_clk en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd_clk 0",
        "+    " + " ".join(CLKBUF_NODES) + " clkbuf_probe",
        "Xser ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb",
        f"+    vdd_ser 0 {serialiser}",
        "Xmux ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb",
        "+    main_p main_n post_p post_n pre_p pre_n vdd_mux vdd_muxc 0",
        "+    " + (" ".join(MUX_NODES) if mux == "mux_probe" else "") + f" {mux}",
        *blocks.detector_load(netlist),
        "XL312 ck312 0 cparasitic c=20f",
        *[f"XL{k} {net} 0 cparasitic c=8f" for k, net in
          enumerate(("main_p", "main_n", "post_p", "post_n", "pre_p", "pre_n"))],
    ]
    return lines


def head(title, header, netlist, cells, solver="sparse"):
    # Sparse 1.3 for every .noise run, because KLU breaks .noise
    return [title, f".include {header}", f".include {netlist}", f".include {cells}",
            f".option {solver}", ""]


def slope_deck(header, netlist, cells, vdd, setting, en_pre, duty, stop=TRAN_STOP,
               probes=PROBES, name="slope", step=TRAN_STEP, input_noise=None):
    """The real clock through the real chain at the setting, probed nodes saved.

    input_noise, a (hold time, sigma) pair, puts a random source in series
    with the bench clock's positive side.
    """
    pins = blocks.setting_bits(blocks.MID_SETTING), blocks.setting_bits(setting)
    # The operating point is taken at mid-scale and the setting applied at
    # 1 ns, as in the model's real-load run, which found no operating point
    # at some settings at slow_cold.
    points = [[(0.0, vdd * start), (blocks.SETTING_AT, vdd * start),
               (blocks.SETTING_AT + blocks.EDGE, vdd * bit)] for start, bit in zip(*pins)]
    clock = blocks.clock_sources(vdd, duty)
    if input_noise:
        ts, sigma = input_noise
        clock = [line.replace("Vckp  ckp_src 0", "Vckp  ckp_pulse 0") for line in clock]
        clock.append(f"Vnz_input ckp_src ckp_pulse DC 0 TRRANDOM(2 {ts:.6g} 0 {sigma:.6g} 0)")
    lines = head("clock path with its real load, slopes at the crossings", header, netlist, cells,
                 "klu")
    lines += [*clock, "",
              *chain_lines(netlist, vdd, setting, en_pre, points, "serialiser_load"), "",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {stop:.6g} 0 {step:.6g}",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in probes),
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_deck(stage, header, netlist, cells, vdd, setting, en_pre, levels):
    """.op and .noise of one stage with its input held at its own crossing.

    levels holds each probed node's crossing level from the slope run, and
    "bo_cm", the common level of bo_p and bo_n at their crossing.
    """
    common = vdd - blocks.CLOCK_SWING / 2
    source = "AC 1" if stage.held == "" else ""
    apart = 0.0 if stage.held == "" else REST_DIFFERENCE / 2
    lines = head(f"clock path, {stage.name} stage held at its crossing", header, netlist, cells)
    lines += ["* ---- bench clock at rest ----",
              f"Vckp ckp_src 0 DC {common + apart:.6g} {source}",
              f"Vckn ckn_src 0 DC {common - apart:.6g}",
              f"Rckp ckp_src ckin_p {SOURCE_OHMS}",
              f"Rckn ckn_src ckin_n {SOURCE_OHMS}", "",
              *chain_lines(netlist, vdd, setting, en_pre, serialiser="serialiser_load",
                          mux=stage.mux), "",
              "* ---- held nodes ----"]
    for node in stage.partners:
        lines.append(f"Vpart_{node} {node} 0 DC {levels[node]:.6g}")
    # The chain sits at the crossing of every stage at once, where the
    # operating point takes thousands of gmin steps without a start.
    present = PROBES if stage.mux == "mux_probe" else CLKBUF_NODES + ("ckp", "ckn")
    lines.append(".nodeset " + " ".join(f"v({node})={levels[node]:.6g}" for node in present
                                        if node not in (stage.held, *stage.partners)))

    output = stage.output[0] if len(stage.output) == 1 else f"{stage.output[0]},{stage.output[1]}"
    control = [".control", "set num_threads=1"]
    if stage.held == "":
        noise_source = "vckp"
        hold = "v(ckin_p)"
        control += ["op", f"let {MARK}hold = {hold}", f"let {MARK}output = v({output})",
                    f"print {MARK}hold {MARK}output"]
    else:
        if stage.held == "diff":
            lines += [f"Vcm bo_cm 0 DC {levels['bo_cm']:.6g}",
                      "Vhold hold 0 DC 0 AC 1",
                      "Ebp bo_p bo_cm hold 0 0.5",
                      "Ebn bo_n bo_cm hold 0 -0.5"]
            low, high = -0.4, 0.4
        else:
            lines.append(f"Vhold {stage.held} 0 DC {vdd / 2:.6g} AC 1")
            low, high = 0.0, vdd
        noise_source = "vhold"
        hold = "v(hold)" if stage.held == "diff" else f"v({stage.held})"
        target = levels[stage.output[0]]
        # One sweep and the noise analysis's own operating point: every
        # further .op or sweep costs another gmin stepping of the whole MUX.
        control += [
            f"dc vhold {low:.6g} {high:.6g} {SWEEP_STEP:.6g}",
            f"meas dc {MARK}hold find {hold} when v({output})={target:.6g}",
            f"alter vhold dc = $&{MARK}hold",
        ]
    control += [
        f"noise v({output}) {noise_source} dec {NOISE_PER_DEC} {NOISE_START:.6g} {NOISE_STOP:.6g}",
        "setplot previous",
        f"wrdata noise_{stage.name}.txt onoise_spectrum inoise_spectrum",
        "rusage all", ".endc", ".end",
    ]
    return "\n".join(lines + [""] + control) + "\n"


# ============================================================================
# Reading ngspice output
# ============================================================================

def printed_values(log_text, names):
    """{name: value} of 'jit_name = number' lines in an ngspice log, each once."""
    found = {}
    for line in log_text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise JitterError(f"{name} printed as {text!r}") from None
        if not math.isfinite(value):
            raise JitterError(f"{name} printed as {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_noise(path):
    """(frequency, output density V/rtHz, input-referred density) of a noise wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise JitterError(f"{path} line {number} is not numbers: {line!r}") from None
        if len(values) == 4 and values[0] == values[2]:
            values = values[:2] + values[3:]
        if len(values) != 3 or (rows and len(rows[0]) != 3):
            raise JitterError(f"{path} line {number} is not f, onoise, inoise: {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise JitterError(f"{path} holds {len(rows)} frequencies, needs at least 10")
    table = np.array(rows)
    f, onoise, inoise = table[:, 0], table[:, 1], table[:, 2]
    if not np.all(np.isfinite(table)) or np.any(np.diff(f) <= 0) or np.any(onoise <= 0) \
            or np.any(inoise <= 0):
        raise JitterError(f"{path}: frequencies not increasing or densities not positive")
    return f, onoise, inoise


# ============================================================================
# Measures
# ============================================================================

def bandwidth(f, gain):
    """Frequency where the gain falls 3 dB below its value at the first frequency."""
    f, gain = np.asarray(f, float), np.asarray(gain, float)
    limit = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < limit)
    if below.size == 0 or below[0] == 0:
        raise JitterError("the stage's gain does not fall 3 dB inside the noise sweep")
    k = below[0]
    # log-log interpolation between the two bracketing points
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(gain[k - 1]), math.log(gain[k])
    return math.exp(x0 + (math.log(limit) - y0) * (x1 - x0) / (y1 - y0))


def integrated_noise(f, density, stop):
    """rms of a one-sided density (V/rtHz) from the first frequency to stop, V."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if not f[0] < stop <= f[-1]:
        raise JitterError(f"integration stop {stop:.4g} Hz outside the sweep "
                          f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    power = density ** 2
    inside = f < stop
    grid = np.append(f[inside], stop)
    # power between sweep points is interpolated on log frequency
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(power)))
    return math.sqrt(float(np.trapezoid(values, grid)))


def edge_slopes(t, v, level, t_from):
    """Mean |dv/dt| of the rising and of the falling crossings of level after t_from."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    span = t >= t_from
    ts, vs = t[span], v[span]
    crossings = eye.crossing_times(ts, vs, level)
    rising, falling = [], []
    for crossing in crossings:
        k = int(np.searchsorted(ts, crossing))
        if k == 0 or k >= ts.size or ts[k] == ts[k - 1]:
            continue
        slope = (vs[k] - vs[k - 1]) / (ts[k] - ts[k - 1])
        (rising if slope > 0 else falling).append(slope)
    if not rising or not falling:
        raise JitterError(f"{len(rising)} rising and {len(falling)} falling crossings of "
                          f"{level:.4g} V after {t_from * 1e9:.3g} ns")
    return float(np.mean(rising)), float(-np.mean(falling))


def crossing_level(v):
    """Mid-point of a waveform's swing."""
    return float((np.max(v) + np.min(v)) / 2)


def stage_jitter(vn, slope_rise, slope_fall):
    """Jitter of a stage, s rms: its noise over the slower of its two edges."""
    if vn < 0 or not math.isfinite(vn):
        raise JitterError(f"noise {vn!r} V is no rms value")
    slowest = min(slope_rise, slope_fall)
    if not slowest > 0:
        raise JitterError(f"edge slopes {slope_rise!r} and {slope_fall!r} V/s")
    return vn / slowest


def quadrature(values):
    values = [float(value) for value in values]
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise JitterError(f"cannot add {values!r} in quadrature")
    return math.sqrt(sum(value * value for value in values))


# ============================================================================
# Runs
# ============================================================================

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(run_dir, name, text):
    try:
        return blocks.run_deck(run_dir, name, text)
    except blocks.BlockError as error:
        raise JitterError(str(error)) from None


def slopes(run_dir, header, netlist, cells, vdd, setting, en_pre, duty):
    """Crossing level and edge slopes of every probed node, from the chain's transient."""
    run_deck(run_dir, "slope", slope_deck(header, netlist, cells, vdd, setting, en_pre, duty))
    data = wave.read_wrdata(Path(run_dir) / "slope.txt", list(PROBES))
    t = data["t"]
    window = t >= TRAN_FROM
    found = {}
    for node in PROBES:
        level = crossing_level(data[node][window])
        found[node] = (level, *edge_slopes(t, data[node], level, TRAN_FROM))
    diff = data["bo_p"] - data["bo_n"]
    found["bo_diff"] = (0.0, *edge_slopes(t, diff, 0.0, TRAN_FROM))
    crossings = eye.crossing_times(t[window], diff[window], 0.0)
    found["bo_cm"] = float(np.mean(np.interp(crossings, t, data["bo_p"])))
    return found


def measure_stage(stage, run_dir, header, netlist, cells, vdd, setting, en_pre, edges):
    levels = {node: edges[node][0] for node in PROBES}
    levels["bo_cm"] = edges["bo_cm"]
    log = run_deck(run_dir, f"stage_{stage.name}",
                   stage_deck(stage, header, netlist, cells, vdd, setting, en_pre, levels))
    names = [f"{MARK}hold"] + ([f"{MARK}output"] if stage.held == "" else [])
    held = printed_values(Path(log).read_text(errors="replace"), names)
    held.setdefault(f"{MARK}output", levels[stage.output[0]])
    f, onoise, inoise = read_noise(Path(run_dir) / f"noise_{stage.name}.txt")
    f3db = bandwidth(f, onoise / inoise)
    band = BAND_FACTOR * f3db
    vn = integrated_noise(f, onoise, band)
    key = "bo_diff" if len(stage.output) == 2 else stage.output[0]
    _, rise, fall = edges[key]
    return {
        "vn": vn, "f3db": f3db, "band": band, "rise": rise, "fall": fall,
        "rj": stage_jitter(vn, rise, fall),
        "input": held[f"{MARK}hold"], "output": held[f"{MARK}output"],
        "input_density": float(inoise[0]), "output_density": float(onoise[0]),
        "injection": injection(f, onoise, inoise, band),
    }


def clock_jitter(header, netlist, run_dir, vdd, setting, en_pre=0, duty=0.45):
    """Random jitter of the clock path at one DCC setting, stage by stage.

    Returns figures in ps, GHz, mV and mV/ps, and each stage's raw result
    under "stages".
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    cells = write_cells(run_dir, netlist)
    edges = slopes(run_dir, header, netlist, cells, vdd, setting, en_pre, duty)
    stages = {stage.name: measure_stage(stage, run_dir, header, netlist, cells, vdd, setting,
                                        en_pre, edges) for stage in STAGES}

    figures = {"rj_ps": quadrature(result["rj"] for result in stages.values()) * 1e12}
    for name, result in stages.items():
        figures[f"rj_{name}_ps"] = result["rj"] * 1e12
        figures[f"vn_{name}_mv"] = result["vn"] * 1e3
        figures[f"f3db_{name}_ghz"] = result["f3db"] * 1e-9
        figures[f"band_{name}_ghz"] = result["band"] * 1e-9
        figures[f"slope_{name}_mv_per_ps"] = min(result["rise"], result["fall"]) * 1e-9
    figures["rj_bench_clock_ps"] = BENCH_CLOCK_RJ * 1e12
    figures["jitter_cpu_s"] = child_cpu() - start
    return {"figures": figures, "stages": stages, "edges": edges, "setting": setting}


# ============================================================================
# Transient check
# ============================================================================

def injection(f, onoise, inoise, band):
    """(hold time, sigma) of a random source at the stage's input that gives
    its integrated output noise over the band.

    The white input density is the output noise over the band divided by
    the integral of the stage's gain squared. A value held for ts has a
    one-sided density of 2 sigma^2 ts at low frequency and its power up to
    1 / (2 ts), so ts = 1 / (2 band).
    """
    vn = integrated_noise(f, onoise, band)
    gain_area = integrated_noise(f, onoise / inoise, band) ** 2
    density = vn ** 2 / gain_area
    ts = 1 / (2 * band)
    return ts, math.sqrt(density / (2 * ts))


def edge_times(t, v, level, t_from):
    """Rising and falling crossing times of level after t_from."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    span = t >= t_from
    crossings = eye.crossing_times(t[span], v[span], level)
    after = np.interp(crossings + 1e-12, t, v)
    return crossings[after > level], crossings[after <= level]


def tie_rms(times):
    """rms of edge times about the best straight line through them, s."""
    times = np.asarray(times, float)
    if times.size < 10 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise JitterError(f"{times.size} edge times, or not increasing, need at least 10")
    index = np.arange(times.size)
    slope, offset = np.polyfit(index, times, 1)
    return float(np.sqrt(np.mean((times - (offset + slope * index)) ** 2)))


# ============================================================================
# Supply sensitivity
# ============================================================================
# The delay from the clock input to the main MUX output, which sends 1010
# from held streams, is taken at the trained setting as it is, with vdd_clk
# 10 mV higher, and with vdd_mux and vddc 10 mV higher. Each step ramps in
# over the first 1.2 ns, so every run solves the nominal operating point.
# The window closes 5 ns after the step, before the MUX rail has settled,
# and the pre-drivers are not in the path, so the vdd_mux figure reads 20 to
# 40 % under the settled far-end figures of make supply. The vdd_clk figure
# agrees with them within 3 %.

SUPPLY_STEP_MV  = 10.0
SUPPLY_STOP     = 6.4e-9    # s
SUPPLY_FROM     = 2.9e-9    # s, four crossings of each sense follow at every corner
SUPPLY_PROBES   = ("ckin_p", "ckin_n", "main_p", "main_n")
SUPPLY_TSTEP    = 10e-12    # s, largest time step
SUPPLY_CASES    = {"nominal": (), "clk": ("clk",), "mux": ("mux", "muxc")}


def supply_deck(header, netlist, cells, vdd, setting, en_pre, duty, stepped=(), name="supply"):
    pins = blocks.setting_bits(blocks.MID_SETTING), blocks.setting_bits(setting)
    points = [[(0.0, vdd * start), (blocks.SETTING_AT, vdd * start),
               (blocks.SETTING_AT + blocks.EDGE, vdd * bit)] for start, bit in zip(*pins)]
    supplies = {domain: outnoise.stepped_supply(vdd, SUPPLY_STEP_MV) for domain in stepped}
    lines = head("clock input to main MUX output, 1010 from held streams", header, netlist,
                 cells, "klu")
    lines += [*blocks.clock_sources(vdd, duty), "",
              *chain_lines(netlist, vdd, setting, en_pre, points, "serialiser_load",
                           held=outnoise.HELD_BITS, supplies=supplies), "",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {SUPPLY_STOP:.6g} 0 {SUPPLY_TSTEP:.6g}",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in SUPPLY_PROBES),
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mux_delays(path):
    """Delays from the clock input's crossings to the main MUX output's, by sense."""
    data = wave.read_wrdata(path, list(SUPPLY_PROBES))
    t = data["t"]
    clock = outnoise.crossings(t, data["ckin_p"] - data["ckin_n"], blocks.CLOCK_DELAY, t[-1])
    mux = outnoise.crossings(t, data["main_p"] - data["main_n"], SUPPLY_FROM - blocks.PERIOD / 2,
                             t[-1])
    return outnoise.path_delays(clock, mux, blocks.PERIOD)


def supply_slopes(header, netlist, run_dir, vdd, setting, en_pre=0, duty=0.45):
    """Delay of the clock path against vdd_clk and vdd_mux, ps/mV, and the DJ of a ripple."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    cells = write_cells(run_dir, netlist, name="supply_cells.spice")
    delays = {}
    for case, stepped in SUPPLY_CASES.items():
        name = f"supply_{case}"
        (run_dir / f"{name}.txt").unlink(missing_ok=True)
        run_deck(run_dir, name, supply_deck(header, netlist, cells, vdd, setting, en_pre, duty,
                                            stepped, name))
        try:
            delays[case] = mux_delays(run_dir / f"{name}.txt")
        except MeasureError as error:
            raise JitterError(f"{name}: {error}") from None

    window = (SUPPLY_FROM, SUPPLY_STOP)
    found, drift = {}, 0.0
    for case in ("clk", "mux"):
        found[case] = {}
        for sense in (1, -1):
            try:
                shift, moved = outnoise.delay_shift(delays["nominal"][sense], delays[case][sense],
                                                    blocks.PERIOD, window)
            except MeasureError as error:
                raise JitterError(f"supply_{case}: {error}") from None
            slope = shift * 1e12 / SUPPLY_STEP_MV
            found[case][sense] = (slope, slope)
            drift = max(drift, moved * 1e12)
    return {
        "clk_ps_per_mv": 0.5 * sum(found["clk"][sense][0] for sense in (1, -1)),
        "mux_ps_per_mv": 0.5 * sum(found["mux"][sense][0] for sense in (1, -1)),
        "clk_rise_ps_per_mv": found["clk"][1][0],
        "clk_fall_ps_per_mv": found["clk"][-1][0],
        "mux_rise_ps_per_mv": found["mux"][1][0],
        "mux_fall_ps_per_mv": found["mux"][-1][0],
        "shift_drift_ps": drift,
        "ripple_mv": outnoise.RIPPLE_MV,
        "supply_dj_ps": outnoise.supply_dj(found["clk"], found["mux"], outnoise.RIPPLE_MV),
        "supply_cpu_s": child_cpu() - start,
    }
