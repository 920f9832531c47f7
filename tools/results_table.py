#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py    README results table from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: tools/results_table.py [--rst] [RUNDIR]

Prints the table of results from RUNDIR (default build/signoff/tx), the
folder that `signoff run signoff/tx.toml` leaves, as Markdown for the README
or with --rst as a list-table for the datasheet, followed by the lane's
energy by block at every corner."""
import csv
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "slow_cold", "fast", "fast_hot")

# Rows judged at some corners only; the other cells stay empty.
SOME_CORNERS = {
    "detector_offset": ("typical", "slow_cold"),
    "bring_up_ready_after_settled": ("slow", "slow_cold"),
    "bring_up:en_clk_to_ck312_ns": ("slow", "slow_cold"),
    "bring_up:en_drv_to_settled_ns": ("slow", "slow_cold"),
}

ROWS = [
    ("PRBS7 errors at the far-end pad, 2.5 Gb/s (lane)", "0", "lane:errors", "{:.0f}"),
    ("Bits compared (lane)", "at least 254", "lane:bits", "{:.0f}"),
    ("Far-end eye height at the model's codes (lane)", "at least 80 mV, 110 mV own row", "lane:eye_height_mv",
     "{:.1f} mV"),
    ("Far-end eye width at the model's codes (lane)", "at least 0.55 UI", "lane:eye_width_ui",
     "{:.3f} UI"),
    ("Model eye height against the lane's, same bits (lane)", "within 20 %", "lane:model_error_pct",
     "{:.1f} %"),
    ("Pre code, post code and DCC setting from the model (lane)", "", "lane:codes", "{}"),
    ("Swing code from the model (lane)", "", "lane:swing_code", "{:.0f}"),
    ("First PRBS7 bit at the far end, from the operating point (lane)", "", "lane:first_word_ns",
     "{:.1f} ns"),
    ("Driver current within 2 % from the operating point (lane)", "", "lane:settled_ns",
     "{:.1f} ns"),
    ("Slice energy, clock buffer and far-end termination included (lane)",
     "at most 24 pJ/bit at typical", "lane:energy_pj_per_bit", "{:.2f} pJ/bit"),
    ("Far-end eye height, estimate (model)", "at least 80 mV", "model:eye_height_mv", "{:.1f} mV"),
    ("Far-end eye width, estimate (model)", "at least 0.55 UI", "model:eye_width_ui", "{:.3f} UI"),
    ("Random jitter of the clock path, stage sum (model steps, schematic)", "",
     "model:ber_rj_ps", "{:.3f} ps"),
    ("Far-end noise, 1 MHz to 10 THz (model steps, driver extracted)", "", "model:ber_noise_mv",
     "{:.3f} mV"),
    ("BER estimate with that jitter and noise, log10 (model)", "at most -12", "model:ber_log10",
     "{:.0f}"),
    ("Even/odd difference after trim, 45 % input (duty)", "at most 20 ps", "duty_trim_45", "{:.1f} ps"),
    ("Even/odd difference after trim, 55 % input (duty)", "at most 20 ps", "duty_trim_55", "{:.1f} ps"),
    ("Chopped detector residual, worst of 20 samples (detector)", "at most 3 mV", "detector_offset",
     "{:.2f} mV"),
    ("De-emphasis at code 15 (driver)", "at least 6 dB", "deemph_range", "{:.2f} dB"),
    ("De-emphasis at code 0 (driver)", "within 0.5 dB", "deemph_zero", "{:.2f} dB"),
    ("Largest de-emphasis step (driver)", "at most 1 dB", "deemph_step", "{:.2f} dB"),
    ("Least de-emphasis step (driver)", "at least 0 dB", "deemph_monotonic", "{:.2f} dB"),
    ("Pre-shoot at code 7, post code 0 (driver)", "at least 3 dB", "preshoot_range", "{:.2f} dB"),
    ("Pre-shoot at code 0 (driver)", "within 0.5 dB", "preshoot_zero", "{:.2f} dB"),
    ("Largest pre-shoot step (driver)", "at most 1 dB", "preshoot_step", "{:.2f} dB"),
    ("Least pre-shoot step (driver)", "at least 0 dB", "preshoot_monotonic", "{:.2f} dB"),
    ("Output low level, pre 7 and post 15 on one side (driver)", "at least 0.60 V",
     "driver_headroom_three_taps", "{:.3f} V"),
    ("Pre tap's pre-driver, DAC and mirrors with en_pre low, worst (driver)", "at most 1 %",
     "driver_pre_off", "{:.3f} %"),
    ("en_clk to the first ck312 edge, from reset (bring_up)", "", "bring_up:en_clk_to_ck312_ns",
     "{:.1f} ns"),
    ("en_drv to the driver current within 2 % (bring_up)", "", "bring_up:en_drv_to_settled_ns",
     "{:.1f} ns"),
    ("Driver settled before ready, margin (bring_up)", "at least 0 ns",
     "bring_up_ready_after_settled", "{:.1f} ns"),
    ("en_drv to the driver block's current within 2 %, worse of pre 0 and pre 7 (driver_wake)", "",
     "driver_wake:wake_ns", "{:.1f} ns"),
    ("Driver block settled before ready, margin (driver_wake)", "at least 0 ns",
     "driver_wake_margin", "{:.1f} ns"),
    ("Differential return loss to 1.25 GHz (return_loss)", "at least 12 dB", "return_loss", "{:.1f} dB"),
    ("Least MUX swing per side (mux)", "at least 0.55 V", "mux_swing_min", "{:.3f} V"),
    ("Greatest MUX swing per side (mux)", "at most 0.75 V", "mux_swing_max", "{:.3f} V"),
    ("MUX held level after five equal bits (mux)", "at least 0.55 V", "mux_held", "{:.3f} V"),
    ("MUX errors (mux)", "0", "mux_errors", "{:.0f}"),
    ("Post-core offset (mux)", "exactly 1 bit", "mux_post_offset", "{:.0f}"),
    ("Pre-core lead (mux)", "exactly 1 bit", "mux_pre_offset", "{:.0f}"),
    ("Pre core's vddc current with en_pre low (mux)", "at most 1 %", "mux_pre_off_current",
     "{:.4f} %"),
    ("MUX output dip at a hand-over between equal bits (mux)", "at most 50 %", "mux_handover_dip",
     "{:.1f} %"),
    ("Pre-driver output dip at the same hand-over (mux)", "at most 5 %", "mux_handover_dip_predriver",
     "{:.2f} %"),
    ("Latch output above vdd (mux)", "at most 0.39 V", "mux_kick", "{:.3f} V"),
]

# Rows judged at one corner only; the rest of their line stays empty. A key
# with a colon is a figure that the bench printed at typical.
SINGLE = [
    ("PRBS7 errors with pre at 2 or more (lane_pre2)", "0", "lane_pre2_errors", "{:.0f}"),
    ("Bits compared with pre at 2 or more (lane_pre2)", "at least 254", "lane_pre2_bits", "{:.0f}"),
    ("Pre code of that run (lane_pre2)", "at least 2", "lane_pre2_code", "{:.0f}"),
    ("Swing code of that run (lane_pre2)", "", "lane_pre2:swing_code", "{:.0f}"),
    ("Model eye against the lane's with pre at 2 or more (lane_pre2)", "within 20 %",
     "lane_pre2_model", "{:.1f} %"),
    ("PRBS7 errors through the short channel (lane_short)", "0", "lane_short_errors", "{:.0f}"),
    ("Bits compared through the short channel (lane_short)", "at least 254", "lane_short_bits",
     "{:.0f}"),
    ("Far-end eye height through the short channel (lane_short)", "at least 110 mV",
     "lane_short_eye_height", "{:.1f} mV"),
    ("Model eye against the lane's through the short channel (lane_short)", "within 20 %",
     "lane_short_model", "{:.1f} %"),
    ("Pre code, post code and DCC setting through the short channel (lane_short)", "",
     "lane_short:codes", "{}"),
    ("Swing code through the short channel (lane_short)", "", "lane_short:swing_code", "{:.0f}"),
    ("Slice energy through the short channel (lane_short)", "", "lane_short:energy_pj_per_bit",
     "{:.2f} pJ/bit"),
    ("Channel loss at 1.25 GHz (channel, model)", "9 to 9.5 dB", "channel_loss", "{:.2f} dB"),
    ("Short channel loss at 1.25 GHz (channel, model)", "3 to 3.5 dB", "short_channel_loss",
     "{:.2f} dB"),
    ("Logic bench failures and cases (logic, model)", "0 of at least 6", "logic", "{}"),
    ("Unknown logic outputs after reset (reset, Icarus)", "0", "reset_unknowns", "{:.0f}"),
    ("Detailed-route violations of the logic (flow)", "0", "flow_route", "{:.0f}"),
    ("Timing derate, early and late (flow)", "at least 5 %", "flow_derate", "{:.0f} %"),
    ("Setup slack at the slow corner (flow)", "at least 0 ns", "flow_setup_slow", "{:.3f} ns"),
    ("Hold slack at the slow corner (flow)", "at least 0 ns", "flow_hold_slow", "{:.3f} ns"),
    ("Setup slack at the fast corner (flow)", "at least 0 ns", "flow_setup_fast", "{:.3f} ns"),
    ("Hold slack at the fast corner (flow)", "at least 0 ns", "flow_hold_fast", "{:.3f} ns"),
]

# Energy by supply domain, lane
DOMAINS = [
    ("bias, replica and detector (vdd_bias)", "energy_bias_pj_per_bit"),
    ("clock buffer, DCC and CML-to-CMOS (vdd_clk)", "energy_clk_pj_per_bit"),
    ("serialiser and dividers (vdd_ser)", "energy_ser_pj_per_bit"),
    ("MUX cores and their clock buffers and drivers (vdd_mux)", "energy_mux_pj_per_bit"),
    ("pre-drivers (vdd_pre)", "energy_pre_pj_per_bit"),
    ("driver and pads (vdd_drv)", "energy_drv_pj_per_bit"),
    ("far-end termination, the driver current's share (vddrx)", "energy_rx_pj_per_bit"),
    ("slice", "energy_pj_per_bit"),
]


def bench_figures(run_dir, bench, corner):
    """Figures that a command bench, or a deck's post script, printed at a corner."""
    folder = run_dir / "spec" / bench / corner
    log = folder / "command.log"
    if not log.is_file():
        log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"results_table: no command.log or post.log in {folder}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"results_table: {log}: {match.group(1)} is not a number") from None
    return figures


def codes_text(figures, where):
    """Pre code, post code and DCC setting as one cell."""
    if any(name not in figures for name in ("pre_code", "post_code", "dcc_code")):
        raise SystemExit(f"results_table: no codes {where}")
    return f"{figures['pre_code']:.0f}, {figures['post_code']:.0f}, {figures['dcc_code']:.0f}"


def worst(values, key, corner):
    """Largest value of a row at a corner, over its mismatch samples too."""
    found = [value for (row, where), value in values.items()
             if row == key and (where == corner or where.startswith(corner + " sample"))]
    return max(found, key=abs) if found else None


def render(header, lines, rst):
    """A table as Markdown, or as an RST list-table."""
    if not rst:
        text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        text += ["| " + " | ".join(cells) + " |" for cells in lines]
        return "\n".join(text)
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(text)


def main(argv):
    rst = "--rst" in argv[1:]
    rest = [arg for arg in argv[1:] if arg != "--rst"]
    run_dir = Path(rest[0] if rest else "build/signoff/tx")
    values = {}
    with open(run_dir / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    lanes = {corner: bench_figures(run_dir, "lane", corner) for corner in CORNERS}
    models = {corner: bench_figures(run_dir, "model", corner) for corner in CORNERS}
    bring_ups = {corner: bench_figures(run_dir, "bring_up", corner)
                 for corner in SOME_CORNERS["bring_up_ready_after_settled"]}

    others = {}
    lines = []
    for title, limit, key, form in ROWS:
        cells = []
        for corner in CORNERS:
            if key == "lane:codes":
                cells.append(codes_text(lanes[corner], f"at {corner}"))
                continue
            if key in SOME_CORNERS and corner not in SOME_CORNERS[key]:
                cells.append("")
                continue
            if key.startswith("lane:"):
                value = lanes[corner].get(key[5:])
            elif key.startswith("model:"):
                value = models[corner].get(key[6:])
            elif key.startswith("bring_up:"):
                value = bring_ups[corner].get(key[9:])
            elif ":" in key:
                bench, name = key.split(":", 1)
                if (bench, corner) not in others:
                    others[(bench, corner)] = bench_figures(run_dir, bench, corner)
                value = others[(bench, corner)].get(name)
            else:
                value = worst(values, key, corner)
            if value is None:
                raise SystemExit(f"results_table: no {key} at {corner}")
            cells.append(form.format(value))
        lines.append([title, limit] + cells)

    for title, limit, key, form in SINGLE:
        if key == "logic":
            failures = values.get(("logic_failures", "typical"))
            cases = values.get(("logic_cases", "typical"))
            if failures is None or cases is None:
                raise SystemExit("results_table: no logic figures")
            cell = f"{failures:.0f} of {cases:.0f}"
        elif ":" in key:
            bench, name = key.split(":", 1)
            if (bench, "typical") not in others:
                others[(bench, "typical")] = bench_figures(run_dir, bench, "typical")
            found = others[(bench, "typical")]
            if name == "codes":
                cell = codes_text(found, f"of {bench}")
            elif name in found:
                cell = form.format(found[name])
            else:
                raise SystemExit(f"results_table: no {key}")
        else:
            value = values.get((key, "typical"))
            if value is None:
                raise SystemExit(f"results_table: no {key}")
            cell = form.format(value)
        lines.append([title, limit, cell] + [""] * (len(CORNERS) - 1))
    print(render(["Row", "Limit", *CORNERS], lines, rst))

    for corner in CORNERS:
        missing = [key for _, key in DOMAINS if key not in lanes[corner]]
        if missing:
            raise SystemExit(f"results_table: no {', '.join(missing)} at {corner}")
    print()
    print(render(["Domain (lane, pJ/bit)", *CORNERS],
                 [[name] + [f"{lanes[corner][key]:.2f}" for corner in CORNERS]
                  for name, key in DOMAINS], rst))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
