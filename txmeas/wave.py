# ----------------------------------------------------------------------------
# wave.py    ngspice wrdata reader and resampling
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, trace, vector, within


# ----------------------------------------------------------------------------
# File parsing
# ----------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_table(path):
    """Header tokens (or None) and the float table of a wrdata file."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Header line from wr_vecnames, names only
    header = None
    numeric = [_is_number(token) for token in lines[0][1]]
    if not any(numeric):
        header = lines[0][1]
        lines = lines[1:]
    elif not all(numeric):
        raise MeasureError(f"{path}:{lines[0][0]}: neither a header nor a data row")
    if not lines:
        raise MeasureError(f"{path} holds a header and no data")

    width = len(lines[0][1])
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} names but data has {width} columns")
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None

    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or inf")
    return header, table


def _check_names(names, scale_key):
    if isinstance(names, str):
        names = [names]
    try:
        names = list(names)
    except TypeError:
        raise MeasureError(f"vector names {names!r} are not a list") from None
    if not names:
        raise MeasureError("no vector names given")
    for name in names:
        if not isinstance(name, str) or not name:
            raise MeasureError(f"bad vector name {name!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"repeated vector name in {names}")
    if scale_key in names:
        raise MeasureError(f"{scale_key!r} is reserved for the scale")
    return names


def _split_columns(path, header, table, count, per_vector):
    """Scale column and per-vector column groups, in either wrdata layout.

    Without wr_singlescale every vector carries its own copy of the scale
    (per_vector + 1 columns a vector), with it one scale column leads.
    """
    width = table.shape[1]
    paired = count * (per_vector + 1)
    single = 1 + count * per_vector
    if width == paired:
        step = per_vector + 1
        scale_columns = list(range(0, width, step))
        value_columns = [list(range(start + 1, start + step)) for start in scale_columns]
    elif width == single:
        scale_columns = [0]
        value_columns = [list(range(1 + k * per_vector, 1 + (k + 1) * per_vector))
                         for k in range(count)]
        # A paired file read with the wrong name count lands here. Its extra
        # scale copies give it away, because no signal equals the scale.
        repeats = [c for c in range(per_vector + 1, width, per_vector + 1)
                   if np.array_equal(table[:, c], table[:, 0])]
        if repeats:
            raise MeasureError(
                f"{path}: column {repeats[0] + 1} repeats the scale, so the file holds "
                f"another number of vectors than the {count} named")
        if header is not None and any(header[c] == header[0] for c in range(1, width)):
            raise MeasureError(f"{path}: header {header} repeats the scale name")
    else:
        raise MeasureError(
            f"{path}: {width} columns fit neither {paired} (scale per vector) nor "
            f"{single} (single scale) for {count} vectors")

    scale = table[:, 0]
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: scale column {column + 1} differs from column 1")
    return scale, value_columns


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a transient wrdata file into {"t": time, name: values, ...}."""
    names = _check_names(names, "t")
    header, table = _read_table(path)
    if table.shape[0] < 2:
        raise MeasureError(f"{path} holds {table.shape[0]} row, needs at least 2")
    t, value_columns = _split_columns(path, header, table, len(names), 1)

    # Time repeats are allowed because nine printed digits can merge two
    # close breakpoints, but time must never run backwards.
    if np.any(np.diff(t) < 0.0):
        raise MeasureError(f"{path}: time is not monotonic")
    if not t[-1] > t[0]:
        raise MeasureError(f"{path}: time spans nothing")

    data = {"t": t}
    for name, columns in zip(names, value_columns):
        data[name] = table[:, columns[0]]
    return data


def read_wrdata_ac(path, names):
    """Read an ac wrdata file into {"f": frequency, name: complex values, ...}.

    Every named vector must be complex (real and imaginary columns), as node
    voltages and branch currents of an ac plot are.
    """
    names = _check_names(names, "f")
    header, table = _read_table(path)
    f, value_columns = _split_columns(path, header, table, len(names), 2)
    if np.any(np.diff(f) <= 0.0):
        raise MeasureError(f"{path}: frequency is not strictly increasing")
    if f[0] < 0.0:
        raise MeasureError(f"{path}: negative frequency")

    data = {"f": f}
    for name, (re_column, im_column) in zip(names, value_columns):
        data[name] = table[:, re_column] + 1j * table[:, im_column]
    return data


# ----------------------------------------------------------------------------
# Resampling
# ----------------------------------------------------------------------------

def resample(t, v, t_new):
    """Linear interpolation of v(t) at t_new; raises outside the data."""
    t, v = trace(t, v)
    scalar = np.ndim(t_new) == 0
    t_new = vector(np.atleast_1d(t_new), "t_new")
    within(t_new, t, "t_new")
    result = np.interp(t_new, t, v)
    return float(result[0]) if scalar else result
