# ----------------------------------------------------------------------------
# corner.py    locked corner model headers for runs outside signoff
# ----------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tx.limits.toml"


def corner_header(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"spicerun: no corner {name!r} in {LIMITS}")
    c = corners[name]
    return header_text(c, name), c


def header_text(c, title):
    """Model header of a corner given as a dict of the limits file's keys."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{c['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{m}.osdi" for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"
