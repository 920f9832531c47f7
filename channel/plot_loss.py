#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loss.py    channel insertion loss plot from ngspice ac
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import decks, response  # noqa: E402

RUN_DIR   = ROOT / "build" / "channel" / "plot"
IMAGE     = ROOT / "doc" / "img" / "channel_loss.png"
F_NYQUIST = 1.25e9
F_TOP     = 5e9

# channel file, legend and colour of each curve
CURVES = (
    (decks.CHANNEL, "channel.sp, 250 mm stripline", "tab:blue"),
    (decks.SHORT,   "short.sp, 80 mm stripline",    "tab:green"),
)


def loss_curve(channel):
    """Frequency and insertion loss in dB up to F_TOP, and the loss at F_NYQUIST."""
    folder = RUN_DIR / Path(channel).stem
    decks.run(folder, decks.deck_text(channel, loss=False, transient=False))
    f, v_p, v_n = decks.read_ac(folder / decks.FILES["pulse_ac"])
    s21 = response.differential_s21(v_p, v_n, decks.EMF)
    band = f <= F_TOP
    return f[band], -20 * np.log10(np.abs(s21[band])), response.insertion_loss_db(f, s21, F_NYQUIST)


def main():
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    found = []
    for channel, label, colour in CURVES:
        f, loss, at_nyquist = loss_curve(channel)
        found.append((Path(channel).name, at_nyquist))
        axes.plot(f / 1e9, loss, color=colour, linewidth=1.4, label=label)
        axes.plot([F_NYQUIST / 1e9], [at_nyquist], "o", color="tab:red")
        axes.annotate(f"{at_nyquist:.2f} dB at 1.25 GHz", (F_NYQUIST / 1e9, at_nyquist),
                      xytext=(12, -4), textcoords="offset points", fontsize=9)
    axes.set_xlim(0, F_TOP / 1e9)
    axes.set_ylim(0, None)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Channel models, differential insertion loss, 100 ohm reference\n"
                   "ngspice ac of channel/channel.sp and channel/short.sp, pads excluded", fontsize=9)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()

    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=100)
    for name, at_nyquist in found:
        print(f"{IMAGE.relative_to(ROOT)}: {name} {at_nyquist:.3f} dB at 1.25 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
