import re

import numpy as np
import pytest

from swidri import prbs
from swidri.prbs import PrbsError

VDD = 1.2
PERIOD = 200e-12
EDGE = 20e-12
DELAY = 90e-12
ISOLATED = 13


def follow(levels, period, rise, fall, edge=EDGE, step=2.5e-12):
    """(time, out) of OUT at levels[k] for bit k, crossing halfway k T + rise or k T + fall after
    each boundary, sampled every step."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            middle = k * period + (rise if levels[k] > levels[k - 1] else fall)
            times += [middle - edge / 2, middle + edge / 2]
            values += [levels[k - 1], levels[k]]
    stop = (len(levels) + 1) * period + max(rise, fall)
    grid = np.arange(0.0, stop, step)
    return grid, np.interp(grid, times + [stop], values + [values[-1]])


def at(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


# Pattern
def test_pattern_starts_with_both_long_runs():
    assert "".join(map(str, prbs.prbs7(16))) == "1111111000000100"


def test_pattern_has_64_ones_and_repeats_after_127():
    bits = prbs.prbs7(3 * 127)
    assert sum(bits[:127]) == 64
    assert bits[127:254] == bits[:127] and bits[254:] == bits[:127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


# Streams at the mux
def test_split_takes_even_and_odd_bits():
    assert prbs.split([1, 0, 0, 1, 1]) == ([1, 0, 1], [0, 1])


@pytest.mark.parametrize("select_a0, skew", [(0, 0.0), (1, EDGE)])
def test_streams_give_the_pattern_at_the_mux(select_a0, skew):
    bits = prbs.prbs7()
    streams = prbs.sources(bits, PERIOD, EDGE, select_a0=select_a0, skew=skew)
    for k, bit in enumerate(bits):
        # The selected input holds from the S edge that selects it to the one that deselects it
        held = np.linspace(k * PERIOD, (k + 1) * PERIOD + skew, 11)
        assert np.all(at(streams["A1" if k % 2 else "A0"], held) == bit), k

        settled = np.linspace(k * PERIOD + EDGE, (k + 1) * PERIOD, 11)
        select = at(streams["S"], settled)
        assert np.all(select == (select_a0 if k % 2 == 0 else 1 - select_a0)), k
        mux = np.where(select == select_a0, at(streams["A0"], settled), at(streams["A1"], settled))
        assert np.all(mux == bit), k


def test_source_line_scales_and_inverts():
    streams = prbs.sources([1, 0, 0, 1], PERIOD, EDGE)
    line = prbs.pwl("a0_in", "a0_in", streams["A0"], vdd=VDD, inverted=True)
    assert line.startswith("va0_in a0_in 0 pwl(0 0 2e-10 0 2.2e-10 1.2")
    plain = prbs.pwl("s_in", "s_in", streams["S"])
    numbers = re.search(r"pwl\((.*)\)", plain.replace("\n+", ""), re.S)[1].split()
    assert numbers[1::2] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert [float(time) for time in numbers[0::2]] == pytest.approx(
        [time for time, _ in streams["S"]], rel=1e-9)


# Judge
def isolated(peak, inverting):
    """The first 16 bits with the isolated one reaching only peak from its rail."""
    bits = prbs.prbs7(16)
    levels = [VDD * (bit != inverting) for bit in bits]
    levels[ISOLATED] = peak if not inverting else VDD - peak
    return bits, follow(levels, PERIOD, DELAY, DELAY)


@pytest.mark.parametrize("inverting", [False, True])
def test_isolated_bit_passes_by_1_mv_and_fails_1_mv_short(inverting):
    bits, (time, out) = isolated(VDD / 2 + 1e-3, inverting)
    verdict = prbs.judge(time, out, bits, PERIOD, DELAY, VDD, inverting)
    assert verdict.passed and verdict.margins[ISOLATED] == pytest.approx(1e-3)

    bits, (time, out) = isolated(VDD / 2 - 1e-3, inverting)
    verdict = prbs.judge(time, out, bits, PERIOD, DELAY, VDD, inverting)
    assert verdict.failing == (ISOLATED,) and not verdict.verdicts[ISOLATED]
    assert verdict.margins[ISOLATED] == pytest.approx(-1e-3)


def test_pulse_outside_the_shifted_window_fails():
    bits = [0, 0, 1, 0, 0]
    time = [0.0, 2.1 * PERIOD, 2.25 * PERIOD, 2.4 * PERIOD, 6 * PERIOD]
    out = [0.0, 0.0, VDD, 0.0, 0.0]
    assert prbs.judge(time, out, bits, PERIOD, 0.0, VDD, False).passed
    assert prbs.judge(time, out, bits, PERIOD, PERIOD / 2, VDD, False).failing == (2,)


def test_window_edges_are_interpolated():
    # No sample of OUT clears VDD/2 inside bit 1's window, only the line into its first one
    start = PERIOD + DELAY
    time = [0.0, start - 10e-12, start + 30e-12, 3 * PERIOD]
    out = [0.0, VDD, 0.0, 0.0]
    assert prbs.judge(time, out, [0, 1], PERIOD, DELAY, VDD, False).passed
    assert prbs.judge(time, out, [0, 1], PERIOD, DELAY + 15e-12, VDD, False).failing == (1,)


def broken(time, out):
    repeated, nan, inf = time.copy(), out.copy(), time.copy()
    repeated[1] = repeated[0]
    nan[5] = np.nan
    inf[5] = np.inf
    cut = time < 15.5 * PERIOD
    return {"empty": ([], []), "lengths": (time, out[:-1]), "repeated time": (repeated, out),
            "nan": (time, nan), "inf": (inf, out), "truncated": (time[cut], out[cut])}


@pytest.mark.parametrize("case, message", [("empty", "empty"), ("lengths", "times but"),
                                           ("repeated time", "does not increase"), ("nan", "OUT is nan"),
                                           ("inf", "time is inf"), ("truncated", "truncated")])
def test_broken_waveform_is_refused(case, message):
    bits, (time, out) = isolated(VDD, False)
    waveform = broken(time, out)[case]
    with pytest.raises(PrbsError, match=message):
        prbs.judge(*waveform, bits, PERIOD, DELAY, VDD, False)
    with pytest.raises(PrbsError, match=message):
        prbs.latency(*waveform, bits, PERIOD, VDD, False)


def test_sense_must_be_a_bool():
    bits, (time, out) = isolated(VDD, False)
    with pytest.raises(PrbsError, match="True or False"):
        prbs.judge(time, out, bits, PERIOD, DELAY, VDD, "non-inverting")


# Latency
@pytest.mark.parametrize("inverting", [False, True])
@pytest.mark.parametrize("rise, fall", [(250e-12, 330e-12), (330e-12, 250e-12)])
def test_unequal_edges_give_their_mean(inverting, rise, fall):
    bits = prbs.prbs7(16)
    levels = [VDD * (bit != inverting) for bit in bits]
    time, out = follow(levels, 4 * PERIOD, rise, fall)
    measured = prbs.latency(time, out, bits, 4 * PERIOD, VDD, inverting)
    assert measured.mean == pytest.approx(290e-12, rel=1e-6)
    assert (measured.rising, measured.falling) == pytest.approx((rise, fall), rel=1e-6)


def test_missing_crossing_is_named():
    bits = prbs.prbs7(16)
    levels = [VDD * bit for bit in bits]
    levels[ISOLATED] = 0.0
    time, out = follow(levels, 4 * PERIOD, DELAY, DELAY)
    with pytest.raises(PrbsError, match="does not rise"):
        prbs.latency(time, out, bits, 4 * PERIOD, VDD, False)
    with pytest.raises(PrbsError, match="no rise"):
        prbs.latency(time, out, [1] * 7 + [0] * 9, 4 * PERIOD, VDD, False)


# Rate search
def step_at(threshold):
    return lambda rate: {"rate": rate, "passed": rate <= threshold}


def test_search_ends_within_2_percent_below_the_threshold():
    found = prbs.search(step_at(3.7e9), 1.6e9, 6.4e9)
    assert found.status == "found"
    assert 3.7e9 / 1.02 <= found.rate <= 3.7e9
    assert found.record["rate"] == found.rate
    assert [step.rate for step in found.steps[:2]] == [1.6e9, 6.4e9]
    assert found.bracket[1] / found.bracket[0] <= 1.02 and len(found.steps) <= 12


def test_second_corner_starts_from_the_first_bracket():
    first = prbs.search(step_at(3.7e9), 1.6e9, 6.4e9)
    second = prbs.search(step_at(2.9e9), 1.6e9, 6.4e9, bracket=first.bracket)
    assert second.status == "found" and 2.9e9 / 1.02 <= second.rate <= 2.9e9
    assert [step.rate for step in second.steps[:3]] == [*first.bracket, 1.6e9]
    assert second.record["rate"] == second.rate


@pytest.mark.parametrize("threshold, status", [(1e9, "below"), (7e9, "above")])
def test_range_misses_are_not_numbers(threshold, status):
    result = prbs.search(step_at(threshold), 1.6e9, 6.4e9)
    assert result.status == status and result.rate is None and result.bracket is None
    assert len(result.steps) == 2


def test_search_out_of_steps_is_an_error():
    with pytest.raises(PrbsError, match="max_steps 5 used up"):
        prbs.search(step_at(3.7e9), 1.6e9, 6.4e9, max_steps=5)
