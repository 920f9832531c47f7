# ----------------------------------------------------------------------------
# plot_paths.py    project-relative names for the runs in pictures
# ----------------------------------------------------------------------------
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARKER = Path("signoff") / "tx.toml"


def project_path(path):
    """path as named in a picture, relative to the project copy that holds it.

    A run may lie in another copy of the project (a CI clone), so the nearest
    folder above it that holds signoff/tx.toml counts as its project. A path
    in no copy is refused, because a committed picture must not show the
    folders of the machine that drew it.
    """
    absolute = Path(os.path.abspath(path))
    for form in (absolute, absolute.resolve()):
        if form.is_relative_to(ROOT):
            return form.relative_to(ROOT).as_posix()
    for base in absolute.parents:
        if (base / MARKER).is_file():
            return absolute.relative_to(base).as_posix()
    raise SystemExit(f"{path} lies in no copy of the project, so a picture cannot name it")


def common_path(paths):
    """The one folder that holds every path, project-relative."""
    names = [project_path(path) for path in paths]
    if not names:
        raise SystemExit("no run to name")
    return os.path.commonpath(names) or "."
