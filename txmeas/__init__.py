# ----------------------------------------------------------------------------
# __init__.py    txmeas, measurements on simulated waveforms
# ----------------------------------------------------------------------------

from . import bits, deemph, energy, eye, figures, link, prbs, rloss, wave
from .errors import MeasureError

__all__ = ["MeasureError", "bits", "deemph", "energy", "eye", "figures", "link", "prbs", "rloss", "wave"]
