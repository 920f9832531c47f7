#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_bench.py    board channel loss, delay and pulse check
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import decks, response  # noqa: E402
from txmeas import cpu, figures  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

F_NYQUIST = 1.25e9

# figure prefix of each channel file
CHANNELS = (("", decks.CHANNEL), ("short_", decks.SHORT))


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"channel_bench: missing environment {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"channel_bench: {path} is not a file")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def measure(run_dir, channel, prefix=""):
    """Print one channel's figures; raise MeasureError when its pulse check fails."""
    # loss and delay
    f, v_p, v_n = decks.read_ac(run_dir / decks.FILES["loss"])
    s21 = response.differential_s21(v_p, v_n, decks.EMF)
    loss = response.insertion_loss_db(f, s21, F_NYQUIST)
    loss_half = response.insertion_loss_db(f, s21, F_NYQUIST / 2)
    delay = response.phase_delay(f, s21, F_NYQUIST)
    share = response.series_share(channel, F_NYQUIST)

    # pulse against the inverse FFT of S21
    error, cursor, time_error, _, _ = decks.compare_pulse(run_dir)

    figures.emit(f"{prefix}loss_db", loss, "%.4f")
    figures.emit(f"{prefix}loss_db_at_625mhz", loss_half, "%.4f")
    figures.emit(f"{prefix}skin_share", share, "%.4f")
    figures.emit(f"{prefix}delay_ns", delay * 1e9, "%.4f")
    figures.emit(f"{prefix}pulse_error_pct", error * 100, "%.4f")
    figures.emit(f"{prefix}peak_time_error_ps", time_error * 1e12, "%.4f")

    if error > response.PULSE_TOLERANCE or time_error > response.PEAK_TIME_TOLERANCE:
        raise MeasureError(f"{Path(channel).name}: transient pulse differs from the inverse FFT "
                           f"of S21 at {cursor} by {error:.2%} of the peak, peak time by "
                           f"{time_error * 1e12:.2f} ps")


def main():
    header, netlist, run_dir = environment()

    # both channels are measured before a failure of either ends the run
    failures = []
    for prefix, channel in CHANNELS:
        folder = run_dir / Path(channel).stem
        try:
            decks.run(folder, decks.deck_text(channel, includes=(header, netlist)),
                      "channel_bench.sp")
            measure(folder, channel, prefix)
        except MeasureError as error:
            failures.append(str(error))

    for failure in failures:
        print(f"channel_bench: {failure}", file=sys.stderr)
    if failures:
        return 1
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
