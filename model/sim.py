# ----------------------------------------------------------------------------
# sim.py    build and run the SystemVerilog lane model
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/tx_model.sv", "model/apb_host.sv")
RUN_TOP = "model/tx_run.sv"
EXECUTABLE = "tx_model.vvp"

# Guards against a hung simulator only; every run ends by its own cycle count.
RUN_SECONDS = 600
COMPILE_SECONDS = 300

TRAIN_KEYS = ("setting", "trip_a", "trip_b", "dcc_fail", "timeout", "ready", "cycles")
DATAPATH_KEYS = ("eye_height_mv", "errors", "bits", "post")
FLAGS = ("dcc_fail", "timeout", "ready")

LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
INTEGER = re.compile(r"^-?[0-9]+$")
REAL = re.compile(r"^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$")


class ModelError(RuntimeError):
    """A model build or run that failed, broke an assertion or printed no result."""


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "tx_logic.sv" for path in sources):
        raise ModelError(f"no rtl/tx_logic.sv under {ROOT}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found on PATH")
    return path


def compile_top(top, top_source, output):
    """Compile the model, the logic and one top file into an Icarus image."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / name for name in MODEL_SOURCES] + [Path(top_source)] + rtl_sources()
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"iverilog did not finish in {COMPILE_SECONDS} s") from None
    (output.parent / (output.stem + "_compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed on {top}:\n{(result.stdout + result.stderr)[-2000:]}")
    return output


def build(run_dir):
    """Compile the model top; returns the executable image."""
    return compile_top("tx_run", ROOT / RUN_TOP, Path(run_dir) / EXECUTABLE)


# ----------------------------------------------------------------------------
# Run and parse
# ----------------------------------------------------------------------------

def run(exe, plusargs, run_dir, log_name):
    """Run an image with plusargs; returns its output, also kept as run_dir/log_name."""
    exe = Path(exe)
    if not exe.is_file():
        raise ModelError(f"model image {exe} does not exist")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [tool("vvp"), "-n", str(exe.resolve())] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run did not finish in {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    (run_dir / log_name).write_text(text)
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}), see {run_dir / log_name}:\n{text[-2000:]}")
    return text


def parse(text, keys):
    """Values of the wanted keys from a finished, assertion-clean run."""
    if "end of run" not in text.splitlines():
        raise ModelError("model run printed no end-of-run line")
    for line in text.splitlines():
        if line.startswith("assertion failed") or "model error" in line:
            raise ModelError(f"model run: {line}")

    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in values:
                raise ModelError(f"model run printed {name} twice")
            values[name] = value

    if "assertions" not in values or not INTEGER.match(values["assertions"]):
        raise ModelError("model run printed no assertion count")
    if int(values["assertions"]) != 0:
        raise ModelError(f"model run broke {values['assertions']} assertions")

    result = {}
    for key in keys:
        if key not in values:
            raise ModelError(f"model run printed no {key}")
        text_value = values[key]
        if INTEGER.match(text_value):
            result[key] = int(text_value)
        elif REAL.match(text_value):
            result[key] = float(text_value)
        else:
            raise ModelError(f"model run printed {key} = {text_value!r}, not a number")
    return result


def parse_train(text):
    result = parse(text, TRAIN_KEYS)
    for key in TRAIN_KEYS:
        if not isinstance(result[key], int):
            raise ModelError(f"model run printed {key} = {result[key]}, not an integer")
    for key in FLAGS:
        if result[key] not in (0, 1):
            raise ModelError(f"model run printed {key} = {result[key]}, not 0 or 1")
        result[key] = bool(result[key])
    if not (0 <= result["setting"] <= 63 and 0 <= result["trip_a"] <= 63 and 0 <= result["trip_b"] <= 63):
        raise ModelError("model run printed a setting or trip outside 0..63")
    if not (result["ready"] or result["dcc_fail"] or result["timeout"]):
        raise ModelError(f"calibration did not finish in {result['cycles']} clk_word cycles")
    return result


def parse_datapath(text):
    result = parse(text, DATAPATH_KEYS)
    for key in ("errors", "bits", "post"):
        if not isinstance(result[key], int) or result[key] < 0:
            raise ModelError(f"model run printed {key} = {result[key]}, not a count")
    if result["bits"] == 0:
        raise ModelError("model run counted no bits")
    result["eye_height_mv"] = float(result["eye_height_mv"])
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def seeded_phase(seed):
    """clk_word phase in ps and ck312 start delay in ckp cycles for one seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ModelError(f"seed must be a non-negative integer, got {seed!r}")
    return (seed * 1237) % 6400, 2 + seed % 5


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what} {path} does not exist")
    return path.resolve()


def train(exe, params_path, run_dir, seed=1, t_settle=None):
    """Calibrate with the real logic from reset; returns the setting, trips and status.

    t_settle, when given, replaces the logic's reset value of T_SETTLE as a
    register write before start would.
    """
    phase, delay = seeded_phase(seed)
    plusargs = {
        "params": existing(params_path, "params file"),
        "mode": "train",
        "autostart": 1,
        "word_phase_ps": phase,
        "ck312_delay": delay,
    }
    if t_settle is not None:
        if isinstance(t_settle, bool) or not isinstance(t_settle, int) or not 1 <= t_settle <= 0xFFFF:
            raise ModelError(f"t_settle must be a 16-bit cycle count, got {t_settle!r}")
        plusargs["t_settle"] = t_settle
    return parse_train(run(exe, plusargs, run_dir, "model_train.log"))


def post_code(cursors_path):
    for line in existing(cursors_path, "cursors file").read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0] == "post_code":
            if not INTEGER.match(fields[1]) or not 0 <= int(fields[1]) <= 15:
                raise ModelError(f"cursors file {cursors_path}: post_code {fields[1]!r} is not 0..15")
            return int(fields[1])
    raise ModelError(f"cursors file {cursors_path} has no post_code")


def datapath(exe, params_path, cursors_path, run_dir, bits=254, setting=32):
    """Superposed far-end eye of the logic's PRBS7 at the cursors' post code."""
    code = post_code(cursors_path)
    plusargs = {
        "params": existing(params_path, "params file"),
        "cursors": existing(cursors_path, "cursors file"),
        "mode": "datapath",
        "autostart": 1,
        "skip_cal": 1,
        "manual": 1,
        "pattern": 1,
        "post": code,
        "dcc_setting": setting,
        "bits": bits,
    }
    result = parse_datapath(run(exe, plusargs, run_dir, "model_datapath.log"))
    if result["post"] != code:
        raise ModelError(f"logic drove post code {result['post']}, the cursors file holds {code}")
    if result["bits"] != bits:
        raise ModelError(f"model counted {result['bits']} bits of {bits}")
    return {key: result[key] for key in ("eye_height_mv", "errors", "bits")}
