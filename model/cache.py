# ----------------------------------------------------------------------------
# cache.py    model steps shared between benches of one corner
# ----------------------------------------------------------------------------
"""The model steps at a corner are the same block simulations whichever bench
asks for them, so the first bench to run them keeps its result, and the
others at that corner copy it. An entry is found only by the hash of
everything that feeds the steps: the corner header, the cell netlist, the
bench settings and the content of every source folder. Any change to any of
them gives a new key, so a patched copy of the tree never meets an entry of
the unpatched one.
"""
import fcntl
import hashlib
import os
import pickle
import shutil
from pathlib import Path

SOURCE_FOLDERS = ("benches", "channel", "circuits", "model", "rtl", "tools", "txmeas")
SOURCE_SUFFIXES = (".py", ".sp", ".sv", ".v", ".inc", ".txt", ".s4p", ".csv", ".toml", ".sh")
DONE = "done"
RESULT = "result.pickle"
FILES = "files"
MARK = "\0run_dir\0"


class CacheError(Exception):
    pass


# ============================================================================
# Key
# ============================================================================

def source_files(root):
    root = Path(root)
    found = []
    for folder in SOURCE_FOLDERS:
        base = root / folder
        if not base.is_dir():
            continue
        for path in sorted(base.rglob("*")):
            if path.is_file() and path.suffix in SOURCE_SUFFIXES and "__pycache__" not in path.parts:
                found.append(path)
    return found


def spice_lines(path):
    """A netlist's content without its comment lines, which name the bench."""
    lines = Path(path).read_bytes().splitlines(keepends=True)
    return b"".join(line for line in lines if not line.lstrip().startswith(b"*"))


def key(root, settings, files=()):
    """Hex digest of the settings (name, value pairs), the named netlists
    without their comments, and every source file under root, each file by
    its name relative to root and its content."""
    root = Path(root)
    digest = hashlib.sha256()
    for name, value in sorted(settings.items()):
        digest.update(f"{name}={value!r}\n".encode())
    for path in files:
        digest.update(spice_lines(path))
    for path in source_files(root):
        path = Path(path)
        try:
            label = str(path.resolve().relative_to(root.resolve()))
        except ValueError:
            label = path.name
        digest.update(f"{label}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


# ============================================================================
# Paths inside a result
# ============================================================================

def _swap(value, old, new):
    if isinstance(value, Path):
        text = str(value)
        return Path(new + text[len(old):]) if text.startswith(old) else value
    if isinstance(value, str):
        return new + value[len(old):] if value.startswith(old) else value
    if isinstance(value, dict):
        return {name: _swap(item, old, new) for name, item in value.items()}
    if isinstance(value, list):
        return [_swap(item, old, new) for item in value]
    if isinstance(value, tuple):
        return tuple(_swap(item, old, new) for item in value)
    return value


# ============================================================================
# Store
# ============================================================================

def load(entry, run_dir):
    """Result of a finished entry with its files copied into run_dir, or None."""
    entry, run_dir = Path(entry), Path(run_dir)
    if not (entry / DONE).is_file():
        return None
    if run_dir.exists():
        shutil.rmtree(run_dir)
    shutil.copytree(entry / FILES, run_dir)
    with open(entry / RESULT, "rb") as handle:
        result = pickle.load(handle)
    return _swap(result, MARK, str(run_dir))


def store(entry, run_dir, result):
    entry, run_dir = Path(entry), Path(run_dir)
    partial = entry.with_name(entry.name + ".partial")
    if partial.exists():
        shutil.rmtree(partial)
    shutil.copytree(run_dir, partial / FILES)
    with open(partial / RESULT, "wb") as handle:
        pickle.dump(_swap(result, str(run_dir), MARK), handle)
    (partial / DONE).write_text("")
    if entry.exists():
        shutil.rmtree(entry)
    os.replace(partial, entry)


def run(cache_dir, entry_key, run_dir, compute, also=()):
    """compute(run_dir) once for entry_key, or the stored result of an earlier run.

    `also` names keys whose finished entries serve as well (a superset of the
    same steps). A bench that asks while another computes the same key waits
    on the entry's lock. Returns (result, hit).
    """
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    for other in also:
        result = load(cache_dir / other, run_dir)
        if result is not None:
            return result, True
    with open(cache_dir / f"{entry_key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = load(cache_dir / entry_key, run_dir)
        if result is not None:
            return result, True
        result = compute(run_dir)
        if result is None:
            raise CacheError("the steps returned no result")
        store(cache_dir / entry_key, run_dir, result)
        return result, False
