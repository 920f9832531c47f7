# ----------------------------------------------------------------------------
# params.py    model parameter and cursor files
# ----------------------------------------------------------------------------
import math
from pathlib import Path

SETTINGS = 64
PARITIES     = ("even", "odd")
CURSOR_KINDS = ("main", "post", "pre")

SCALAR_KEYS = ("vdd", "period_ps", "input_duty")
DETECTOR_KEYS = ("det_gain_mv_per_ps", "det_offset_mv", "det_tau_ns", "det_ripple_mv",
                 "det_cm_min_v", "det_cm_max_v", "det_stop_p_v", "det_stop_n_v")
TABLE_KEYS = tuple(f"dcc_high_ps_{s}" for s in range(SETTINGS))
PARAM_KEYS = SCALAR_KEYS + TABLE_KEYS + DETECTOR_KEYS


class ParamsError(ValueError):
    """A parameter or cursor file, or the values for one, is missing, garbled or out of range."""


# ============================================================================
# Reading
# ============================================================================

def read_pairs(path):
    """Ordered name -> text of a `name value` file; '#' starts a comment."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != 2:
            raise ParamsError(f"{path}:{number}: expected `name value`, got {line.strip()!r}")
        name, value = body
        if name in pairs:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        pairs[name] = value
    return pairs


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{path}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParamsError(f"{path}: {name} is not finite")
    return value


def whole(path, name, text):
    value = number(path, name, text)
    if value != int(value):
        raise ParamsError(f"{path}: {name} = {text!r} is not an integer")
    return int(value)


def exact_keys(path, pairs, keys):
    unknown = [name for name in pairs if name not in keys]
    missing = [name for name in keys if name not in pairs]
    if unknown:
        raise ParamsError(f"{path}: unknown keys {', '.join(unknown[:5])}")
    if missing:
        raise ParamsError(f"{path}: missing keys {', '.join(missing[:5])}")


def read_params(path):
    pairs = read_pairs(path)
    exact_keys(path, pairs, PARAM_KEYS)
    values = {name: number(path, name, pairs[name]) for name in PARAM_KEYS}
    check_params(values, path)
    return values


def read_cursors(path):
    pairs = read_pairs(path)
    if "cursor_count" not in pairs:
        raise ParamsError(f"{path}: missing key cursor_count")
    count = whole(path, "cursor_count", pairs["cursor_count"])
    if count < 1:
        raise ParamsError(f"{path}: cursor_count {count} is below 1")
    keys = ("cursor_count", "post_code", "pre_code") + cursor_keys(count)
    exact_keys(path, pairs, keys)
    post_code = whole(path, "post_code", pairs["post_code"])
    if not 0 <= post_code <= 15:
        raise ParamsError(f"{path}: post_code {post_code} outside 0..15")
    pre_code = whole(path, "pre_code", pairs["pre_code"])
    if not 0 <= pre_code <= 7:
        raise ParamsError(f"{path}: pre_code {pre_code} outside 0..7")
    cursors = {"cursor_count": count, "post_code": post_code, "pre_code": pre_code}
    for kind in CURSOR_KINDS:
        for parity in PARITIES:
            cursors[f"{kind}_{parity}"] = [
                number(path, f"{kind}_{parity}_{k}", pairs[f"{kind}_{parity}_{k}"])
                for k in range(count)]
    return cursors


def cursor_keys(count):
    return tuple(f"{kind}_{parity}_{k}" for kind in CURSOR_KINDS
                 for parity in PARITIES for k in range(count))


# ============================================================================
# Checks shared by reading and writing
# ============================================================================

def check_params(values, where="parameters"):
    missing = [name for name in PARAM_KEYS if name not in values]
    unknown = [name for name in values if name not in PARAM_KEYS]
    if missing or unknown:
        raise ParamsError(f"{where}: missing {missing[:5]}, unknown {unknown[:5]}")
    for name in PARAM_KEYS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{where}: {name} = {value!r} is not a finite number")
    period = values["period_ps"]
    if values["vdd"] <= 0 or period <= 0 or values["det_tau_ns"] <= 0:
        raise ParamsError(f"{where}: vdd, period_ps and det_tau_ns must be positive")
    if not 0 < values["input_duty"] < 1:
        raise ParamsError(f"{where}: input_duty {values['input_duty']} outside 0..1")
    for name in TABLE_KEYS:
        if not 0 < values[name] < period:
            raise ParamsError(f"{where}: {name} = {values[name]} ps outside the period")
    if values["det_cm_min_v"] >= values["det_cm_max_v"]:
        raise ParamsError(f"{where}: det_cm_min_v is not below det_cm_max_v")


# ============================================================================
# Writing
# ============================================================================

def write_params(path, values, notes=()):
    check_params(values)
    width = max(len(name) for name in PARAM_KEYS)
    lines = [f"# {note}" for note in notes]
    lines += [f"{name:<{width}}  {values[name]:.6g}" for name in SCALAR_KEYS]
    lines.append("# ckp high time at each DCC setting, ps, at input_duty")
    lines += [f"{name:<{width}}  {values[name]:.4f}" for name in TABLE_KEYS]
    lines.append("# duty detector")
    lines += [f"{name:<{width}}  {values[name]:.6g}" for name in DETECTOR_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_cursors(path, post_code, cursors, notes=(), pre_code=0):
    """cursors maps main, post and pre lists of each parity (main_even ...) to mV."""
    if isinstance(post_code, bool) or not isinstance(post_code, int) or not 0 <= post_code <= 15:
        raise ParamsError(f"post_code {post_code!r} outside 0..15")
    if isinstance(pre_code, bool) or not isinstance(pre_code, int) or not 0 <= pre_code <= 7:
        raise ParamsError(f"pre_code {pre_code!r} outside 0..7")
    names = tuple(f"{kind}_{parity}" for kind in CURSOR_KINDS for parity in PARITIES)
    if sorted(cursors) != sorted(names):
        raise ParamsError(f"cursor lists {sorted(cursors)} are not {list(names)}")
    count = len(cursors["main_even"])
    if count < 1 or any(len(cursors[name]) != count for name in names):
        raise ParamsError("cursor lists are empty or of unequal length")
    width = len(f"main_even_{count - 1}")
    lines = [f"# {note}" for note in notes]
    lines += [f"{'cursor_count':<{width}}  {count}", f"{'post_code':<{width}}  {post_code}",
              f"{'pre_code':<{width}}  {pre_code}"]
    for name in names:
        for k, value in enumerate(cursors[name]):
            if not math.isfinite(value):
                raise ParamsError(f"{name}_{k} is not finite")
            lines.append(f"{name + '_' + str(k):<{width}}  {value:10.4f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
