# ----------------------------------------------------------------------------
# figures.py    print measured figures as name = value
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from .errors import MeasureError, real

NAME = re.compile(r"[a-z0-9_]+")


def emit(name, value, fmt="%.6g"):
    """Print "name = value" for a finite value and a [a-z0-9_]+ name."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not [a-z0-9_]+")
    value = real(value, name)

    # The printed text must read back as a number
    try:
        text = fmt % value
        float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"format {fmt!r} does not print {name} as a number") from None
    print(f"{name} = {text}", flush=True)


def post_main(script, measure, wave):
    """Entry of a deck's post script: figures of SIGNOFF_DIR/wave, exit 2 on a bad run."""
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in measure(run_dir / wave).items():
            emit(name, value)
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 2
    return 0
