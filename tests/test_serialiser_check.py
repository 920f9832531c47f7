# ----------------------------------------------------------------------------
# test_serialiser_check.py    tests of the serialiser waveform check
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import serialiser_check as check  # noqa: E402
import serialiser_words  # noqa: E402

PERIOD  = 800e-12
FIRST   = 0.22e-9
RELEASE = 3.0e-9
RAMP    = 30e-12
STEP    = 2e-12
VDD     = 1.2
WORDS   = [0x00, 0x20, 0x00, 0xA5, 0x3C, 0xFF, 0x81, 0x00]


# ============================================================================
# Synthetic bench
# ============================================================================

def ramp(time, moments, values, start):
    """Piecewise-linear logic wave centred on each moment."""
    wave = np.full_like(time, float(start))
    level = start
    for moment, value in zip(moments, values):
        if value != level:
            edge = np.clip((time - moment) / RAMP + 0.5, 0.0, 1.0)
            wave += (value - level) * edge
            level = value
    return wave * VDD


def bench(words=WORDS, delay=None, skew=None, ck312_edge=2, ck312_delay=120e-12,
          lags=None, order=range(8), supply=0.9e-3, pin_ff=20.0, plan=None, need=(40, 10),
          rank=None):
    names = list(check.STREAMS)
    delay = dict.fromkeys(names, 120e-12) | (delay or {})
    skew = dict.fromkeys(names, 5e-12) | (skew or {})
    lags = {name: lag for name, (_, _, lag) in check.STREAMS.items()} | (lags or {})
    rank = dict.fromkeys(check.RANK, 100e-12) | (rank or {})
    cycles = 4 * len(plan if plan else words) + 14
    edges = FIRST + PERIOD * np.arange(cycles)
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    data = {"time": time, "v(vdd)": np.full_like(time, VDD)}

    # clock, reset and ck312
    high = np.concatenate([[e, e + PERIOD / 2] for e in edges])
    data["v(ckp)"] = ramp(time, high, [1, 0] * cycles, 0)
    data["v(ckn)"] = VDD - data["v(ckp)"]
    data["v(rst)"] = ramp(time, [RELEASE], [0], 1)
    after = int(np.searchsorted(edges, RELEASE))
    first = after + ck312_edge - 1
    marks = [edges[first + 2 * k] + ck312_delay for k in range(cycles // 2) if first + 2 * k < cycles]
    data["v(ck312)"] = ramp(time, marks, [1 - k % 2 for k in range(len(marks))], 0)

    # words, changing 0.4 ns after ck312 rises, or windows around its falls
    if plan is None:
        changes = [marks[0] + 0.4e-9 + 4 * PERIOD * j for j in range(len(words))]
        for bit in range(8):
            data[f"v(w{bit})"] = ramp(time, changes, [(w >> bit) & 1 for w in words], 0)
    else:
        falls = marks[1::2]
        needs = need if isinstance(need, dict) else {0x00: need, 0xFF: need}
        words = [w if s >= needs[b][0] and h >= needs[b][1] else b for w, b, s, h in plan]
        for bit in range(8):
            moments, values = [], []
            for (word, background, setup, hold), fall in zip(plan, falls):
                moments += [fall - 2 * PERIOD, fall - setup * 1e-12, fall + hold * 1e-12]
                values += [(background >> bit) & 1, (word >> bit) & 1, (background >> bit) & 1]
            data[f"v(w{bit})"] = ramp(time, moments, values, 0)

    # streams, cs three edges after the ck312 fall and the others by their lag
    streams = {name: np.zeros(cycles, dtype=int) for name in names}
    for j, word in enumerate(words):
        load = first + 2 + 4 * j + 3
        for name, (_, parity, _) in check.STREAMS.items():
            for cycle in range(4):
                if load + cycle + lags[name] < cycles:
                    streams[name][load + cycle + lags[name]] = (word >> order[2 * cycle + parity]) & 1
    for name, bits in streams.items():
        data[f"v({name})"] = ramp(time, edges + delay[name], bits, 0)
        data[f"v({name}b)"] = ramp(time, edges + delay[name] + skew[name], 1 - bits, 1)

    # output flop inputs, one edge ahead of the streams they feed
    feeds = {"e0": "cs", "e0d": "mf", "o0": "ms", "o0d": "pf"}
    for node, name in feeds.items():
        ahead = np.append(streams[name][1:], 0)
        data[f"v(xdut.{node})"] = ramp(time, edges + rank[node], ahead, 0)
        data[f"v(xdut.{node}b)"] = ramp(time, edges + rank[node + "b"], 1 - ahead, 1)

    # currents: supply with a ck312 ripple, one pin charge per clock edge
    data["i(vdd)"] = -supply * (1 + 0.3 * np.sin(2 * np.pi * time / (4 * PERIOD)))
    pulse = np.zeros_like(time)
    for e in edges:
        pulse += np.exp(-0.5 * ((time - e) / 20e-12) ** 2)
    pulse *= pin_ff * 1e-15 * VDD / np.trapezoid(pulse, time) * cycles
    data["i(vckp)"] = -pulse
    data["i(vckn)"] = -np.interp(time - PERIOD / 2, time, pulse, left=0)
    return data


def write(data, path):
    names = list(check.COLUMNS)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path = write(bench(), tmp_path_factory.mktemp("nominal") / "serialiser_tb.dat")
    return check.analyse(check.load(path), WORDS)


# ============================================================================
# Known answers
# ============================================================================

def test_known_timing(nominal):
    assert nominal["words_checked"] == len(WORDS)
    assert nominal["clk_to_out_min_ps"] == pytest.approx(120, abs=2)
    assert nominal["clk_to_out_max_ps"] == pytest.approx(120, abs=2)
    assert nominal["pair_skew_max_ps"] == pytest.approx(5, abs=1)
    assert nominal["ck312_first_edge"] == 2
    assert nominal["ck312_delay_ps"] == pytest.approx(120, abs=2)
    assert nominal["ck312_fall_delay_ps"] == pytest.approx(120, abs=2)
    assert nominal["out_spread_max_ps"] == pytest.approx(5, abs=1)


def test_known_relations(nominal):
    assert nominal["pre_lead_bits"] == 1
    assert nominal["post_lag_bits"] == 1
    assert nominal["zero_cycles"] == 5


def test_known_rank_margins(nominal):
    assert nominal["rank_setup_min_ps"] == pytest.approx(700, abs=2)
    assert nominal["rank_hold_min_ps"] == pytest.approx(100, abs=2)


def test_known_setup_hold(nominal):
    assert nominal["word_setup_ps"] == pytest.approx(1200, abs=5)
    assert nominal["word_hold_ps"] == pytest.approx(2000, abs=5)


def test_known_currents(nominal):
    assert nominal["supply_ma"] == pytest.approx(0.9, rel=0.01)
    assert nominal["ckp_pin_ff"] == pytest.approx(20, rel=0.05)
    assert nominal["ckn_pin_ff"] == pytest.approx(20, rel=0.05)


def test_third_edge_reported():
    figures = check.analyse(bench(ck312_edge=3), WORDS)
    assert figures["ck312_first_edge"] == 3


# ============================================================================
# Worst cases in both orders
# ============================================================================

@pytest.mark.parametrize("fast, slow", [("mf", "ms"), ("ms", "mf"), ("ps", "pf"), ("pf", "ps"),
                                        ("cs", "cf"), ("cf", "cs"), ("pf", "cs"), ("cs", "pf")])
def test_delay_extremes(fast, slow):
    figures = check.analyse(bench(delay={fast: 90e-12, slow: 200e-12}), WORDS)
    assert figures["clk_to_out_min_ps"] == pytest.approx(90, abs=2)
    assert figures["clk_to_out_max_ps"] == pytest.approx(200, abs=2)
    assert figures["out_spread_max_ps"] == pytest.approx(115, abs=2)


@pytest.mark.parametrize("first, second", [(4e-12, -11e-12), (-11e-12, 4e-12)])
def test_skew_worst_either_sign(first, second):
    figures = check.analyse(bench(skew={"mf": first, "cs": second}), WORDS)
    assert figures["pair_skew_max_ps"] == pytest.approx(11, abs=1)


@pytest.mark.parametrize("late", ["e0", "o0db"])
@pytest.mark.parametrize("early", ["o0d", "e0b"])
def test_rank_margins_worst_either_node(late, early):
    figures = check.analyse(bench(rank={late: 260e-12, early: 60e-12}), WORDS)
    assert figures["rank_setup_min_ps"] == pytest.approx(540, abs=2)
    assert figures["rank_hold_min_ps"] == pytest.approx(60, abs=2)


# ============================================================================
# Word aperture
# ============================================================================

PLAN = ([(0, 0, 1000, 1000)] + [(0x55, b, s, 1000) for s in (120, 60, 30, 0, -30) for b in (0, 0xFF)]
        + [(0x55, b, 1000, h) for h in (120, 60, 30, 0, -30) for b in (0, 0xFF)] + [(0, 0, 1000, 1000)])


@pytest.mark.parametrize("need, setup, hold", [((40, 10), 60, 30), ((10, 40), 30, 60), ((-10, -40), 0, -30)])
def test_window_known_answer(need, setup, hold):
    figures = check.analyse_window(bench(plan=PLAN, need=need), PLAN)
    assert figures["word_setup_need_ps"] == pytest.approx(setup, abs=3)
    assert figures["word_hold_need_ps"] == pytest.approx(hold, abs=3)


@pytest.mark.parametrize("rising, falling", [(0x00, 0xFF), (0xFF, 0x00)])
def test_window_worse_background_kept(rising, falling):
    need = {rising: (-20, 10), falling: (40, 100)}
    figures = check.analyse_window(bench(plan=PLAN, need=need), PLAN)
    assert figures["word_setup_need_ps"] == pytest.approx(60, abs=3)
    assert figures["word_hold_need_ps"] == pytest.approx(120, abs=3)


def test_window_out_of_order_fails():
    data = bench(plan=PLAN, need=(40, 10))
    plan = list(PLAN)
    plan[1] = (0xAA, 0, 120, 1000)
    with pytest.raises(check.CheckError, match="out of order"):
        check.analyse_window(data, plan)


def test_window_cores_disagree_fails():
    with pytest.raises(check.CheckError, match="cores disagree"):
        check.analyse_window(bench(plan=PLAN, need=(40, 10), lags={"cs": 1}), PLAN)


def test_window_short_run_fails():
    with pytest.raises(check.CheckError, match="falling edges"):
        check.analyse_window(bench(plan=PLAN[:8], need=(40, 10)), PLAN)


# ============================================================================
# Wrong circuits
# ============================================================================

def test_msb_first_fails():
    with pytest.raises(check.CheckError, match="wrong"):
        check.analyse(bench(order=range(7, -1, -1)), WORDS)


def test_swapped_streams_fail():
    with pytest.raises(check.CheckError, match="wrong"):
        check.analyse(bench(order=[1, 0, 3, 2, 5, 4, 7, 6]), WORDS)


@pytest.mark.parametrize("name, lag", [("pf", 1), ("pf", 3), ("ps", 0), ("ps", 2), ("mf", 0),
                                       ("ms", 2), ("cf", 0), ("cf", 2), ("cs", 1)])
def test_stream_mapping_fails(name, lag):
    with pytest.raises(check.CheckError, match=f"{name} wrong"):
        check.analyse(bench(lags={name: lag}), WORDS)


def test_pre_and_post_swapped_fail():
    lags = {"cf": 2, "cs": 1, "pf": 1, "ps": 0}
    with pytest.raises(check.CheckError, match="wrong"):
        check.analyse(bench(lags=lags), WORDS)


def test_stream_not_cleared_fails():
    data = bench()
    pulse = ramp(data["time"], [FIRST + 6 * PERIOD + 100e-12, FIRST + 7 * PERIOD + 100e-12], [1, 0], 0)
    data["v(pf)"] += pulse
    data["v(pfb)"] -= pulse
    with pytest.raises(check.CheckError, match="pf is not zero"):
        check.analyse(data, WORDS)


def test_bit_shift_known_answer():
    bits = np.array(serialiser_words.prbs7_bits(40))
    assert check.bit_shift(bits[1:], bits[:-1]) == 1
    assert check.bit_shift(bits[:-1], bits[1:]) == -1
    assert check.bit_shift(bits[2:], bits[:-2]) == 2
    assert check.bit_shift(bits, bits) == 0


def test_bit_shift_without_one_answer_fails():
    with pytest.raises(check.CheckError, match="exactly one"):
        check.bit_shift(np.zeros(40, dtype=int), np.zeros(40, dtype=int))
    bits = np.array(serialiser_words.prbs7_bits(40))
    with pytest.raises(check.CheckError, match="exactly one"):
        check.bit_shift(bits, 1 - bits)


def test_falling_edge_launch_fails():
    late = dict.fromkeys(check.STREAMS, 520e-12)
    with pytest.raises(check.CheckError):
        check.analyse(bench(delay=late), WORDS)


def test_wrong_words_fail():
    with pytest.raises(check.CheckError, match="bench words"):
        check.analyse(bench(), [0x00, 0x20, 0x01] + WORDS[3:])


@pytest.mark.parametrize("name", ["mf", "cs", "pf"])
def test_equal_complement_fails(name):
    data = bench()
    data[f"v({name}b)"] = data[f"v({name})"].copy()
    with pytest.raises(check.CheckError, match=f"{name}b"):
        check.analyse(data, WORDS)


# ============================================================================
# Bench words
# ============================================================================

def test_prbs7_sequence():
    bits = serialiser_words.prbs7_bits(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]
    assert serialiser_words.pack_words(bits[:8]) == [0x40]


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_file_fails(tmp_path):
    assert check.main(["check", str(tmp_path / "none.dat")]) == 1


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    assert check.main(["check", str(tmp_path / "empty.dat")]) == 1


def test_bench_words_pass(tmp_path):
    words = check.bench_words()
    assert check.main(["check", str(write(bench(words=words), tmp_path / "full.dat"))]) == 0


@pytest.mark.parametrize("column", ["v(psb)", "v(csb)", "v(xdut.o0d)"])
def test_missing_column_fails(tmp_path, column):
    path = write(bench(), tmp_path / "full.dat")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index(column)
    kept = [" ".join(x for i, x in enumerate(line.split()) if i != drop) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(check.CheckError, match="lacks"):
        check.load(path)


def test_garbled_number_fails(tmp_path):
    path = write(bench(), tmp_path / "full.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(check.CheckError, match="unreadable"):
        check.load(path)


def test_truncated_run_fails(tmp_path):
    path = write(bench(), tmp_path / "full.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(check.CheckError, match="reached the outputs"):
        check.analyse(check.load(path), WORDS)


# ============================================================================
# Reset release
# ============================================================================

def reset_bench(release=2.27e-9, first_edge=3, delay=120e-12, divide=4, runt=None, bump=None, stop=8.2e-9):
    time = np.arange(0, stop, STEP)
    edges = FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1)
    high = np.concatenate([[e, e + PERIOD / 2] for e in edges])
    data = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    data["v(ckp)"] = ramp(time, high, [1, 0] * len(edges), 0)
    data["v(rst)"] = ramp(time, [release], [0], 1)
    after = edges[edges > release]
    marks = list(after[first_edge - 1::divide // 2] + delay)
    data["v(ck312)"] = ramp(time, marks, [1 - k % 2 for k in range(len(marks))], 0)
    if runt is not None:
        data["v(ck312)"] += ramp(time, [runt, runt + 300e-12], [1, 0], 0)
    if bump is not None:
        data["v(ck312)"] += 0.35 * np.exp(-0.5 * ((time - bump) / 30e-12) ** 2) * VDD
    return data


def write_reset(data, path):
    table = np.column_stack([data[name] for name in check.RESET_COLUMNS])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(check.RESET_COLUMNS), comments="")
    return path


def test_reset_known_answer():
    figures = check.analyse_reset(reset_bench())
    assert figures["release_ns"] == pytest.approx(2.27, abs=0.005)
    assert figures["first_edge"] == 3
    assert figures["delay_ps"] == pytest.approx(120, abs=2)
    assert figures["least_high_ps"] == pytest.approx(1600, abs=5)
    assert figures["least_low_ps"] == pytest.approx(1600, abs=5)
    assert figures["glitches"] == 0


def test_reset_second_edge_reported():
    assert check.analyse_reset(reset_bench(first_edge=2))["first_edge"] == 2


def test_reset_divide_by_two_fails():
    case = check.analyse_reset(reset_bench(divide=2))
    assert case["least_high_ps"] == pytest.approx(800, abs=5)
    _, problems = check.summarise_reset([case])
    assert any("under 1.4 ns" in problem for problem in problems)


def test_reset_delay_from_rising_edge():
    figures = check.analyse_reset(reset_bench(delay=520e-12))
    assert figures["delay_ps"] == pytest.approx(520, abs=2)
    assert figures["first_edge"] == 3


def test_reset_runt_fails():
    case = check.analyse_reset(reset_bench(runt=2.9e-9))
    assert case["least_high_ps"] == pytest.approx(300, abs=5)
    _, problems = check.summarise_reset([case])
    assert problems


def test_reset_low_bump_fails():
    case = check.analyse_reset(reset_bench(bump=3.0e-9))
    assert case["glitches"] == 1
    _, problems = check.summarise_reset([case])
    assert any("runt" in problem for problem in problems)


def test_reset_ck312_running_in_reset_fails():
    with pytest.raises(check.CheckError, match="while rst is high"):
        check.analyse_reset(reset_bench(release=6e-9, first_edge=1, delay=-4e-9))


def start_cases(edges):
    return [check.analyse_reset(reset_bench(first_edge=k, stop=10e-9)) for k in edges]


@pytest.mark.parametrize("edges", [(3,), (3, 4), (4, 3), (3, 4, 4, 3), (4, 5)])
def test_reset_adjacent_start_edges_pass(edges):
    summary, problems = check.summarise_reset(start_cases(edges))
    assert problems == []
    assert summary["reset_first_edge"] == min(edges)
    assert summary["reset_last_edge"] == max(edges)


@pytest.mark.parametrize("edges", [(3, 5), (5, 3), (3, 4, 5), (5, 4, 3)])
def test_reset_start_edges_two_apart_fail(edges):
    summary, problems = check.summarise_reset(start_cases(edges))
    assert summary["reset_first_edge"] == 3
    assert summary["reset_last_edge"] == 5
    assert any(f"ckp edges {sorted(set(edges))}" in problem for problem in problems)


@pytest.mark.parametrize("order", [0, 1])
def test_reset_late_start_with_runt_fails(order):
    cases = [check.analyse_reset(reset_bench(first_edge=4, stop=10e-9)),
             check.analyse_reset(reset_bench(runt=6.5e-9, stop=10e-9))]
    if order:
        cases.reverse()
    summary, problems = check.summarise_reset(cases)
    assert (summary["reset_first_edge"], summary["reset_last_edge"]) == (3, 4)
    assert summary["reset_least_high_ps"] == pytest.approx(300, abs=5)
    assert summary["reset_least_low_ps"] == pytest.approx(560, abs=5)
    assert problems == ["ck312 has a high or low time under 1.4 ns after the release"]


@pytest.mark.parametrize("order", [0, 1])
def test_reset_worst_phase_either_order(order):
    cases = [check.analyse_reset(reset_bench()), check.analyse_reset(reset_bench(runt=2.9e-9))]
    if order:
        cases.reverse()
    summary, _ = check.summarise_reset(cases)
    assert summary["reset_least_high_ps"] == pytest.approx(300, abs=5)
    assert summary["reset_least_low_ps"] == pytest.approx(1140, abs=5)
    assert summary["reset_cases"] == 2


def test_reset_clean_cases_pass(tmp_path):
    paths = [str(write_reset(reset_bench(release=r), tmp_path / f"case{k}.dat"))
             for k, r in enumerate((1.87e-9, 2.27e-9, 2.57e-9))]
    assert check.main(["check", "--reset"] + paths) == 0


@pytest.mark.parametrize("late, status", [(4, 0), (5, 1)])
def test_reset_late_phase_command(tmp_path, late, status):
    plan = ((1.87e-9, 3), (2.17e-9, late), (2.57e-9, 3))
    paths = [str(write_reset(reset_bench(release=r, first_edge=k, stop=10e-9), tmp_path / f"case{k}_{i}.dat"))
             for i, (r, k) in enumerate(plan)]
    assert check.main(["check", "--reset"] + paths) == status


def test_reset_missing_file_fails(tmp_path):
    path = write_reset(reset_bench(), tmp_path / "good.dat")
    assert check.main(["check", "--reset", str(path), str(tmp_path / "none.dat")]) == 1


def test_reset_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    data = reset_bench()
    names = [name for name in check.RESET_COLUMNS if name != "v(ck312)"]
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(check.CheckError, match="lacks"):
        check.load(path, check.RESET_COLUMNS)
    assert check.main(["check", "--reset", str(path)]) == 1


def test_reset_garbled_number_fails(tmp_path):
    path = write_reset(reset_bench(), tmp_path / "case.dat")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert check.main(["check", "--reset", str(path)]) == 1


def test_reset_truncated_run_fails():
    with pytest.raises(check.CheckError, match="whole ck312"):
        check.analyse_reset(reset_bench(stop=5.2e-9))
