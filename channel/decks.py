# ----------------------------------------------------------------------------
# decks.py    channel decks, ngspice runs and their result files
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import response  # noqa: E402
from txmeas import wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"
SHORT   = ROOT / "channel" / "short.sp"

# ----------------------------------------------------------------------------
# Stimulus and analyses
# ----------------------------------------------------------------------------

SOURCE_OHMS   = 50.0          # per side, source and load
EMF           = 1.0           # V, differential, split +-EMF/2
PULSE_DELAY   = 100e-12       # s
PULSE_EDGE    = 20e-12        # s, 0-100 %
PULSE_FLAT    = 380e-12       # s, so the pulse is one 400 ps UI wide at 50 %
UI            = 400e-12       # s

LOSS_POINTS   = 200           # a decade
LOSS_START    = 10e6          # Hz
LOSS_STOP     = 10e9          # Hz
PULSE_DF      = 5e6           # Hz, ac lin step from 0 Hz
PULSE_FMAX    = 40e9          # Hz
TRAN_STEP     = 1e-12         # s, also the largest step
TRAN_STOP     = 8e-9          # s
FFT_STEP      = 0.5e-12       # s, inverse FFT time grid

# The short channel passes enough above 20 GHz that a sweep cut there put
# its inverse FFT 0.06 % and 1 ps off the transient pulse. Cut at 40 GHz,
# both channels agree to a few parts in 1e5 and 0.1 ps.

FILES = {"loss": "loss_ac.txt", "pulse_ac": "pulse_ac.txt", "pulse_tran": "pulse_tran.txt"}

# ngspice skips a bad element line with a warning ending in "ignored" and
# still exits 0, so that warning fails the run as an error does.
FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
            "could not find", "unknown subckt", "no such", "not a valid", "ignored")


def deck_text(channel=CHANNEL, includes=(), loss=True, pulse=True, transient=True):
    """ngspice deck: the channel between 50 ohm per side, ac and pulse analyses."""
    half = EMF / 2
    pulse_spec = f"PULSE(0 {{}} {PULSE_DELAY} {PULSE_EDGE} {PULSE_EDGE} {PULSE_FLAT} 1)"
    lines = ["hostside-cml-tx channel, 50 ohm per side"]
    lines += [f".include {Path(item).resolve()}" for item in includes]
    lines += [
        f".include {Path(channel).resolve()}",
        "",
        "* source, 50 ohm per side",
        f"Vsp   srcp 0 dc 0 ac {half}  " + pulse_spec.format(half),
        f"Vsn   srcn 0 dc 0 ac {-half} " + pulse_spec.format(-half),
        f"Rsp   srcp inp {SOURCE_OHMS}",
        f"Rsn   srcn inn {SOURCE_OHMS}",
        "",
        "* channel and load",
        "Xchan inp inn outp outn channel",
        f"Rlp   outp 0 {SOURCE_OHMS}",
        f"Rln   outn 0 {SOURCE_OHMS}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    if loss:
        lines += [f"ac dec {LOSS_POINTS} {LOSS_START} {LOSS_STOP}",
                  f"wrdata {FILES['loss']} v(outp) v(outn)"]
    if pulse:
        points = int(round(PULSE_FMAX / PULSE_DF)) + 1
        lines += [f"ac lin {points} 0 {PULSE_FMAX}",
                  f"wrdata {FILES['pulse_ac']} v(outp) v(outn)"]
    if pulse and transient:
        lines += [f"tran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}",
                  f"wrdata {FILES['pulse_tran']} v(outp) v(outn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(run_dir, deck, name="channel.sp"):
    """Write and run the deck in run_dir; raise MeasureError when ngspice fails."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for file in FILES.values():
        (run_dir / file).unlink(missing_ok=True)
    (run_dir / name).write_text(deck)
    log_path = run_dir / (Path(name).stem + ".log")
    with open(log_path, "w") as log:
        try:
            code = subprocess.call(["ngspice", "-b", name], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"ngspice did not run: {error}") from None
    text = log_path.read_text(errors="replace").lower()
    if code != 0:
        raise MeasureError(f"ngspice exited {code}, see {log_path}")
    for marker in FAILURES:
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}', see {log_path}")
    return log_path


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_ac(path):
    data = wave.read_wrdata_ac(path, ["outp", "outn"])
    return data["f"], data["outp"], data["outn"]


def read_tran(path):
    data = wave.read_wrdata(path, ["outp", "outn"])
    return data["t"], data["outp"] - data["outn"]


def compare_pulse(run_dir):
    """Transient pulse against the inverse FFT of the ac response of the same deck.

    Returns the worst cursor error as a fraction of the peak, its cursor, the
    peak time difference and both cursor sets (transient first).
    """
    run_dir = Path(run_dir)
    f, v_p, v_n = read_ac(run_dir / FILES["pulse_ac"])
    t_fft, v_fft = response.pulse_response(f, (v_p - v_n) / EMF, EMF, PULSE_DELAY, PULSE_EDGE,
                                           PULSE_FLAT, TRAN_STOP, FFT_STEP)
    t_tran, v_tran = read_tran(run_dir / FILES["pulse_tran"])
    tran = response.cursors(t_tran, v_tran, UI)
    fft = response.cursors(t_fft, v_fft, UI)
    error, cursor, time_error = response.pulse_mismatch(tran, fft)
    return error, cursor, time_error, tran, fft
