# ----------------------------------------------------------------------------
# test_jitter.py    stage-by-stage clock jitter and its parts
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model import jitter  # noqa: E402
from model.jitter import JitterError  # noqa: E402

BOLTZMANN = 1.380649e-23

# ============================================================================
# One CML stage with a hand-computed answer
# ============================================================================
# Ideal resistor loads and an ideal tail current, so the hand sum holds only
# the load and pair noise. Long devices keep the channel noise near 2/3.

LOAD_OHMS = 2e3
LOAD_FARADS = 100e-15
TAIL_AMPS = 200e-6
GAMMA = 2.0 / 3.0
CELSIUS = 27.0

CML_DECK = """cml stage, noise and slope
.include {header}
.option sparse
.temp {celsius}
Vdd vdd 0 1.2
Vinp inp 0 DC 0.8 AC 1 PULSE(0.5 1.1 1n 1p 1p 2n 4n)
Vinn inn 0 DC 0.8 PULSE(1.1 0.5 1n 1p 1p 2n 4n)
XM1 outn inp tail 0 sg13_lv_nmos w=4u l=1u ng=1
XM2 outp inn tail 0 sg13_lv_nmos w=4u l=1u ng=1
Itail tail 0 {tail}
RLP vdd outp {ohms}
RLN vdd outn {ohms}
CLP outp 0 {farads}
CLN outn 0 {farads}
.control
set num_threads=1
set wr_singlescale
op
noise v(outp,outn) vinp dec 20 1e6 1e12
setplot previous
wrdata noise_cml.txt onoise_spectrum inoise_spectrum
setplot const
tran 0.5p 5n 0 0.5p
wrdata tran_cml.txt v(outp) v(outn)
.endc
.end
"""


@pytest.fixture(scope="module")
def cml_run(tmp_path_factory):
    from corner import corner_header, spiceinit

    folder = tmp_path_factory.mktemp("cml")
    header_text, _ = corner_header("typical")
    (folder / "header.spice").write_text(header_text)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "cml.sp"
    deck.write_text(CML_DECK.format(header=folder / "header.spice", celsius=CELSIUS,
                                    tail=TAIL_AMPS, ohms=LOAD_OHMS, farads=LOAD_FARADS))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


def test_cml_stage_against_hand(cml_run):
    from txmeas import wave

    f, onoise, inoise = jitter.read_noise(cml_run / "noise_cml.txt")
    gain = float(onoise[0] / inoise[0])
    kt = BOLTZMANN * (CELSIUS + 273.15)

    # single pole of the load, 796 MHz
    f3db_hand = 1 / (2 * math.pi * LOAD_OHMS * LOAD_FARADS)
    f3db = jitter.bandwidth(f, onoise / inoise)
    assert f3db == pytest.approx(f3db_hand, rel=0.1)

    # 8kTR from the loads and 8kT gamma gm R^2 from the pair, gm R the gain,
    # read at 50 MHz, above the flicker corner and far below the pole
    white = float(np.interp(math.log(50e6), np.log(f), onoise))
    density_hand = 8 * kt * LOAD_OHMS * (1 + GAMMA * gain)
    assert white ** 2 / density_hand == pytest.approx(1, rel=0.25)

    # one pole integrated to ten bandwidths is atan(10) of the pi/2 whole
    band = jitter.BAND_FACTOR * f3db
    vn = jitter.integrated_noise(f, onoise, band)
    vn_hand = math.sqrt(density_hand * f3db_hand * math.atan(jitter.BAND_FACTOR))
    assert vn / vn_hand == pytest.approx(1, rel=0.15)

    # a step through the pole crosses zero at tau ln 2 with slope I/C
    data = wave.read_wrdata(cml_run / "tran_cml.txt", ["outp", "outn"])
    rise, fall = jitter.edge_slopes(data["t"], data["outp"] - data["outn"], 0.0, 0.5e-9)
    slope_hand = TAIL_AMPS / LOAD_FARADS
    assert rise / slope_hand == pytest.approx(1, rel=0.12)
    assert fall / slope_hand == pytest.approx(1, rel=0.12)

    rj = jitter.stage_jitter(vn, rise, fall)
    assert rj / (vn_hand / slope_hand) == pytest.approx(1, rel=0.2)


# ============================================================================
# Measures on known signals
# ============================================================================

def test_bandwidth_of_a_single_pole():
    f = np.logspace(6, 12, 121)
    gain = 5 / np.sqrt(1 + (f / 2e9) ** 2)
    assert jitter.bandwidth(f, gain) == pytest.approx(2e9, rel=0.01)


def test_bandwidth_needs_the_fall_inside_the_sweep():
    f = np.logspace(6, 9, 31)
    with pytest.raises(JitterError):
        jitter.bandwidth(f, 5 / np.sqrt(1 + (f / 2e10) ** 2))


def test_integrated_flat_density():
    f = np.logspace(6, 12, 61)
    density = np.full(f.size, 3e-9)
    vn = jitter.integrated_noise(f, density, 1e10)
    assert vn / (3e-9 * math.sqrt(1e10 - 1e6)) == pytest.approx(1, rel=1e-6)
    assert jitter.integrated_noise(f, density, 2.5e9) / (3e-9 * math.sqrt(2.5e9 - 1e6)) \
        == pytest.approx(1, rel=1e-6)


def test_integration_stop_outside_the_sweep_fails():
    f = np.logspace(6, 10, 41)
    with pytest.raises(JitterError):
        jitter.integrated_noise(f, np.ones(f.size), 2e10)


def triangle(rise, fall, period=100e-12, cycles=6, step=0.1e-12):
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    up = 1.0 / rise
    v = np.where(phase < up, phase * rise, 1.0 - (phase - up) * fall)
    return t, v


@pytest.mark.parametrize("rise, fall", [(2e10, 5e10), (5e10, 2e10)])
def test_edge_slopes_both_orders(rise, fall):
    t, v = triangle(rise, fall, period=1 / rise + 1 / fall)
    measured_rise, measured_fall = jitter.edge_slopes(t, v, 0.5, 0.0)
    assert measured_rise == pytest.approx(rise, rel=1e-3)
    assert measured_fall == pytest.approx(fall, rel=1e-3)
    worst = jitter.stage_jitter(1e-3, measured_rise, measured_fall)
    assert worst / (1e-3 / 2e10) == pytest.approx(1, rel=1e-3)


def test_edge_slopes_need_both_edges():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(JitterError):
        jitter.edge_slopes(t, t * 1e9, 0.5, 0.0)


def test_quadrature_sum():
    assert jitter.quadrature([3e-13, 4e-13]) / 5e-13 == pytest.approx(1, rel=1e-9)
    assert jitter.quadrature([4e-13, 3e-13]) / 5e-13 == pytest.approx(1, rel=1e-9)
    assert jitter.quadrature([1.0, 2.0, 2.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [-1.0, 2.0]])
def test_quadrature_refuses(values):
    with pytest.raises(JitterError):
        jitter.quadrature(values)


def test_stage_jitter_refuses_a_flat_edge():
    with pytest.raises(JitterError):
        jitter.stage_jitter(1e-3, 0.0, 1e10)


# ============================================================================
# Reading ngspice output
# ============================================================================

def write_noise(path, rows):
    path.write_text("".join(f" {f:.8e}  {o:.8e}  {f:.8e}  {i:.8e} \n" for f, o, i in rows))


def test_read_noise(tmp_path):
    rows = [(10 ** (6 + k / 10), 2e-9, 1e-9) for k in range(20)]
    write_noise(tmp_path / "n.txt", rows)
    f, onoise, inoise = jitter.read_noise(tmp_path / "n.txt")
    assert f.size == 20
    assert onoise[3] / 2e-9 == pytest.approx(1, rel=1e-6)
    assert inoise[0] / 1e-9 == pytest.approx(1, rel=1e-6)


def test_read_noise_missing(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_noise(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "1e6 2e-9 1e6 1e-9\n" * 3,                                         # too short
    "".join(f"{10 ** (6 + k)} 2e-9\n" for k in range(12)),                   # column lost
    "".join(f"{10 ** (6 + k)} 2e-9 {10 ** (6 + k)} nan\n" for k in range(12)),
    "".join(f"{10 ** (6 + k)} 2e-9 {10 ** (6 + k)} 1e-9\n" for k in range(11)) + "garbled\n",
    "".join(f"{10 ** (6 - k)} 2e-9 {10 ** (6 - k)} 1e-9\n" for k in range(12)),  # descending
])
def test_read_noise_garbled(tmp_path, text):
    (tmp_path / "n.txt").write_text(text)
    with pytest.raises(JitterError):
        jitter.read_noise(tmp_path / "n.txt")


def test_printed_values():
    log = "noise\njit_hold = 6.1e-01\njit_output =  6.0e-01\nother = 3\n"
    assert jitter.printed_values(log, ["jit_hold", "jit_output"]) == {
        "jit_hold": pytest.approx(0.61), "jit_output": pytest.approx(0.6)}


@pytest.mark.parametrize("log", ["jit_hold = 1.0\n", "jit_hold = 1.0\njit_output = nan\n",
                                 "jit_hold = 1.0\njit_output = x1\n", ""])
def test_printed_values_missing_or_garbled(log):
    with pytest.raises(JitterError):
        jitter.printed_values(log, ["jit_hold", "jit_output"])


# ============================================================================
# Netlist
# ============================================================================

HIERARCHY = """
* two levels
.subckt inner a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN y a mid vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
XMS mid a vss vss sg13_lv_nmos w=1u l=0.13u ; stack
.ends inner
.subckt outer in out vdd vss
XI1 in n1 vdd vss inner
XI2 n1 out vdd vss inner
C1 n1 0 5f
.ends outer
"""


def test_flatten_names_as_magic():
    cells = jitter.subckts(HIERARCHY)
    flat = jitter.flatten(cells, "outer")
    assert "Xxi1_mn n1 in xi1_mid vss sg13_lv_nmos w=1u l=0.13u ng=1".lower() in flat
    assert "c1 n1 0 5f" in flat
    assert len(flat) == 7
    text = jitter.exposed(cells, "outer", "outer_probe", ("xi2_mid",))
    assert text.splitlines()[0] == ".subckt outer_probe in out vdd vss xi2_mid"
    with pytest.raises(JitterError):
        jitter.exposed(cells, "outer", "outer_probe", ("nowhere",))


def test_stage_devices():
    cells = jitter.subckts(HIERARCHY)
    flat = jitter.flatten(cells, "outer")
    assert sorted(jitter.stage_devices(flat, "n1", "out")) == ["xxi2_mn", "xxi2_mp"]


@pytest.mark.parametrize("text", [".subckt a x\nR1 x 0 1k\n", ".ends\n", "+ x\n",
                                  ".subckt a x\nQ1 x 0 0 npn\n.ends a\n"])
def test_netlist_garbled(text):
    with pytest.raises(JitterError):
        jitter.flatten(jitter.subckts(text), "a")


# ============================================================================
# Transient check
# ============================================================================

def test_tie_rms_of_alternate_offsets():
    period, offset = 800e-12, 0.3e-12
    times = np.arange(1000) * period + 5e-9 + offset * (-1.0) ** np.arange(1000)
    assert jitter.tie_rms(times) / offset == pytest.approx(1, rel=1e-3)
    assert jitter.tie_rms(np.arange(1000) * period) < 1e-18


@pytest.mark.parametrize("times", [np.arange(5) * 1e-9, np.array([1.0, 2.0, 2.0] * 5),
                                   np.append(np.arange(20) * 1e-9, np.nan)])
def test_tie_rms_refuses(times):
    with pytest.raises(JitterError):
        jitter.tie_rms(times)


def test_injection_of_a_flat_stage():
    f = np.logspace(6, 12, 121)
    inoise = np.full(f.size, 2e-9)
    onoise = inoise * 4 / np.sqrt(1 + (f / 1e9) ** 2)
    ts, sigma = jitter.injection(f, onoise, inoise, 1e10)
    assert ts / 5e-11 == pytest.approx(1, rel=1e-9)
    # white input density 4e-18 V^2/Hz held for ts: sigma^2 = density / (2 ts)
    assert sigma / math.sqrt(4e-18 * 1e10) == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(2e10, 5e10), (5e10, 2e10)])
def test_edge_times_by_direction(rise, fall):
    period = 1 / rise + 1 / fall
    t, v = triangle(rise, fall, period=period)
    rising, falling = jitter.edge_times(t, v, 0.5, 0.0)
    assert rising.size == 6 and falling.size == 6
    assert (rising[1] - rising[0]) / period == pytest.approx(1, rel=1e-3)
    assert (falling[0] - rising[0]) / (0.5 / rise + 0.5 / fall) == pytest.approx(1, rel=1e-2)


# ============================================================================
# Supply sensitivity of the clock path
# ============================================================================

SUPPLY_PERIOD = 800e-12


def netlist_stub(folder):
    path = Path(folder) / "cells.spice"
    path.write_text("* cells\n")
    return path


def ramps(t, rises, falls, level, ramp=20e-12):
    """A waveform at -level that ramps to +level at each rise and back at each fall."""
    times, values = [t[0]], [-level]
    for edge, sign in sorted([(edge, 1) for edge in rises] + [(edge, -1) for edge in falls]):
        times += [edge - ramp / 2, edge + ramp / 2]
        values += [-sign * level, sign * level]
    return np.interp(t, times + [t[-1]], values + [values[-1]])


def supply_wave(path, rise_shift=0.0, fall_shift=0.0, drift=0.0, stop=6.4e-9, step=1e-12):
    """Clock input and a 1010 MUX output 470 ps (rising) and 520 ps (falling) behind it,
    as wrdata writes them, each edge moved by its shift and by drift a period more."""
    t = np.arange(0.0, stop, step)
    periods = np.arange(8)
    clock_rises = 0.5e-9 + periods * SUPPLY_PERIOD
    clock = ramps(t, clock_rises, clock_rises + SUPPLY_PERIOD / 2, 0.2)
    main = ramps(t, clock_rises + 470e-12 + rise_shift + periods * drift,
                 clock_rises + SUPPLY_PERIOD / 2 + 520e-12 + fall_shift + periods * drift, 0.3)
    columns = [t, 1.0 + clock / 2, 1.0 - clock / 2, 0.9 + main / 2, 0.9 - main / 2]
    np.savetxt(path, np.column_stack(columns))


def test_mux_delays_by_sense(tmp_path):
    supply_wave(tmp_path / "wave.txt")
    delays = jitter.mux_delays(tmp_path / "wave.txt")
    assert np.allclose(delays[1][1], 470e-12, atol=1.5e-12)
    assert np.allclose(delays[-1][1], 520e-12, atol=1.5e-12)
    assert delays[1][0].size >= 4 and delays[-1][0].size >= 4


def stand_in_supply(monkeypatch, shifts):
    """Runs that write the waves of each case from its (rising, falling) shifts, s."""
    def run(run_dir, name, text):
        case = name.split("_", 1)[1]
        supply_wave(Path(run_dir) / f"{name}.txt", *shifts.get(case, (0.0, 0.0)))
        return Path(run_dir) / f"{name}.log"

    monkeypatch.setattr(jitter, "run_deck", run)
    monkeypatch.setattr(jitter, "write_cells", lambda *a, **k: Path("cells.spice"))


@pytest.mark.parametrize("clk, mux, dj", [
    ((-3e-12, -4e-12), (-2e-12, -1e-12), 2 * 10 * (0.4 + 0.1)),
    ((-4e-12, -3e-12), (-1e-12, -2e-12), 2 * 10 * (0.4 + 0.1)),
    ((-3e-12, -4e-12), (-1e-12, -3e-12), 2 * 10 * (0.4 + 0.3)),
])
def test_supply_slopes_from_the_shifts(tmp_path, monkeypatch, clk, mux, dj):
    stand_in_supply(monkeypatch, {"clk": clk, "mux": mux})
    found = jitter.supply_slopes("h", netlist_stub(tmp_path), tmp_path, 1.2, 40)
    # 10 mV steps: a shift of -3 ps is -0.3 ps/mV
    assert found["clk_rise_ps_per_mv"] == pytest.approx(clk[0] * 1e11, abs=0.01)
    assert found["clk_fall_ps_per_mv"] == pytest.approx(clk[1] * 1e11, abs=0.01)
    assert found["mux_rise_ps_per_mv"] == pytest.approx(mux[0] * 1e11, abs=0.01)
    assert found["mux_ps_per_mv"] == pytest.approx((mux[0] + mux[1]) / 2 * 1e11, abs=0.01)
    assert found["supply_dj_ps"] == pytest.approx(dj, abs=0.3)
    assert found["ripple_mv"] == 10.0


def test_supply_slopes_fail_without_a_wave(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run_deck", lambda run_dir, name, text: Path(run_dir) / "x.log")
    monkeypatch.setattr(jitter, "write_cells", lambda *a, **k: Path("cells.spice"))
    with pytest.raises(JitterError, match="supply_nominal"):
        jitter.supply_slopes("h", netlist_stub(tmp_path), tmp_path, 1.2, 40)


def test_supply_slopes_fail_on_a_drifting_shift(tmp_path, monkeypatch):
    def run(run_dir, name, text):
        # the vdd_mux run's output comes 1 ps a period later as the run goes on
        supply_wave(Path(run_dir) / f"{name}.txt", drift=1e-12 if name.endswith("mux") else 0.0)
        return Path(run_dir) / f"{name}.log"

    monkeypatch.setattr(jitter, "run_deck", run)
    monkeypatch.setattr(jitter, "write_cells", lambda *a, **k: Path("cells.spice"))
    with pytest.raises(JitterError, match="supply_mux"):
        jitter.supply_slopes("h", netlist_stub(tmp_path), tmp_path, 1.2, 40)


def test_supply_deck_steps_only_its_domains(tmp_path):
    netlist = netlist_stub(tmp_path)
    decks = {case: jitter.supply_deck("h", netlist, "c", 1.2, 40, 0, 0.45, stepped)
             for case, stepped in jitter.SUPPLY_CASES.items()}
    for case, text in decks.items():
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
        stepped = {name for name in ("Vclk", "Vmux", "Vmuxc") if "PWL" in lines[name]}
        assert stepped == {"clk": {"Vclk"}, "mux": {"Vmux", "Vmuxc"}, "nominal": set()}[case]
        assert "set num_threads=1" in text and "v(main_p) v(main_n)" in text
        # the main core sends 1010: mf held high and ms low
        assert lines["Vmf"].split()[-1] == "1.2" and lines["Vms"].split()[-1] == "0"
        assert lines["Vmfb"].split()[-1] == "0" and lines["Vmsb"].split()[-1] == "1.2"


def test_chain_refuses_an_unknown_stream(tmp_path):
    with pytest.raises(JitterError, match="stream"):
        jitter.chain_lines(netlist_stub(tmp_path), 1.2, 40, 0, serialiser="serialiser_load",
                           held={"qf": 1})
