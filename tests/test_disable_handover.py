import pytest

from swidri.liberty import characterise
from swidri.liberty.characterise import HANDOVER_HOLD_SHARE, HANDOVER_LEAVE_SHARE, T1, handover_delay
from swidri.liberty.syntax import LibertyError

VDD = 1.2
STEP = 0.25e-12


def pin_wave(times):
    # EN falls from 1.2 V to 0 between T1 and T1 + 100 ps, so it crosses 50 % at T1 + 50 ps
    return [characterise.value_at([0, T1, T1 + 100e-12, 1], [VDD, VDD, 0.0, 0.0], t) for t in times]


def output_wave(times, level=0, held=0.03, leaves=60e-12, end=0.6, kick=None):
    """Z holds `held` V from its rail until T1 + leaves, then moves toward the other rail at 1.2 V per 100 ps
    until it is `end` V from where it held. kick is (start, top) of a 10 ps bump that comes back."""
    away = -1 if level else 1
    start = (VDD - held) if level else held
    corners = [(0, start), (T1, start)]
    if kick:
        at, top = kick
        corners += [(T1 + at, start), (T1 + at + 5e-12, start + away * top), (T1 + at + 10e-12, start)]
    corners += [(T1 + leaves, start), (T1 + leaves + end / VDD * 100e-12, start + away * end), (1, start + away * end)]
    return [characterise.value_at([t for t, _ in corners], [v for _, v in corners], t) for t in times]


def run(level=0, **wave):
    times = [k * STEP for k in range(2001)]
    return handover_delay(times, pin_wave(times), output_wave(times, level, **wave), T1, VDD, level)


# The measure by hand

@pytest.mark.parametrize("level", [0, 1])
def test_delay_by_hand(level):
    # Z leaves at T1 + 60 ps and passes 20 % of 1.2 V from where it held 20 ps later, 30 ps after EN's 50 %
    assert run(level) == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("level", [0, 1])
def test_a_kick_that_comes_back_is_left_out(level):
    # the pin's edge throws Z 0.3 V across the threshold at T1 + 10 ps and back; the last crossing counts
    assert run(level, kick=(10e-12, 0.3)) == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("level", [0, 1])
def test_output_that_leaves_before_the_pin_gives_a_negative_delay(level):
    # Z leaves at T1 + 20 ps and passes the threshold at T1 + 40 ps, before EN's 50 % at T1 + 50 ps
    assert run(level, leaves=20e-12) == pytest.approx(-10e-12, abs=1e-15)


def test_threshold_is_taken_from_the_held_level():
    # held 0.1 V off the rail moves the threshold with it: 0.1 + 0.24 V, still 20 ps after leaving
    assert run(0, held=0.1) == pytest.approx(30e-12, abs=1e-15)


# Limits

@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("margin, holds", [(-1e-4, True), (1e-4, False)])
def test_held_level_just_inside_and_just_past_its_limit(level, margin, holds):
    held = HANDOVER_HOLD_SHARE * VDD + margin
    if holds:
        run(level, held=held)
    else:
        with pytest.raises(LibertyError, match="holds the output"):
            run(level, held=held)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("margin, holds", [(1e-4, True), (-1e-4, False)])
def test_output_that_ends_just_past_and_just_short_of_leaving(level, margin, holds):
    end = HANDOVER_LEAVE_SHARE * VDD + margin
    if holds:
        assert run(level, end=end) == pytest.approx(30e-12, abs=1e-15)
    else:
        with pytest.raises(LibertyError, match="has not let go"):
            run(level, end=end)


def test_pin_that_never_crosses_fails():
    times = [k * STEP for k in range(2001)]
    with pytest.raises(LibertyError, match="never passes"):
        handover_delay(times, [VDD] * len(times), output_wave(times), T1, VDD, 0)


# The rows of a disable deck

def wave_file(names, columns):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


def deck_files(count=1, drop=None, garble=None):
    """What a disable deck of `count` slews writes: the held run's current falls from 4e-4 A to zero between
    T1 + 80 ps and T1 + 120 ps, and the pulled output is the one of test_delay_by_hand."""
    times = [k * STEP for k in range(2001)]
    current = [characterise.value_at([0, T1 + 80e-12, T1 + 120e-12, 1], [4e-4, 4e-4, 0.0, 0.0], t) for t in times]
    files = {}
    for index in range(count):
        files[f"disable_{index}.txt"] = wave_file(["v(en)", "i(vhold)", "i(vpin)"],
                                                  [times, pin_wave(times), current, [0.0] * len(times)])
        files[f"handover_{index}.txt"] = wave_file(["v(en)", "v(z)"], [times, pin_wave(times), output_wave(times)])
    if drop:
        del files[drop]
    if garble:
        files[garble] = files[garble].replace("e-", "x-", 1)
    return files


def test_rows_hold_both_delays_and_the_turn_off():
    rows = characterise.disable_rows(deck_files(2), "EN", "Z", 0, 2, VDD, "here")
    row = dict(zip(characterise.DISABLE_FIELDS, rows[1]))
    assert row["delay"] == pytest.approx(30e-12, abs=1e-15)
    # the current's charge after T1 + 50 ps over its on value: 30 ps + 40 ps / 2
    assert row["current_delay"] == pytest.approx(50e-12, rel=1e-4)
    assert row["turn_off"] == pytest.approx(24e-12, rel=1e-3)


@pytest.mark.parametrize("name", ["disable_1.txt", "handover_1.txt"])
def test_missing_waveform_fails(name):
    with pytest.raises(LibertyError, match=f"wrote no {name}"):
        characterise.disable_rows(deck_files(2, drop=name), "EN", "Z", 0, 2, VDD, "here")


@pytest.mark.parametrize("name", ["disable_0.txt", "handover_0.txt"])
def test_garbled_waveform_fails(name):
    with pytest.raises(LibertyError, match="cannot read"):
        characterise.disable_rows(deck_files(1, garble=name), "EN", "Z", 0, 1, VDD, "here")


def test_pull_follows_the_drive():
    assert characterise.pull_ohm(4) == pytest.approx(25e3)
    assert characterise.pull_ohm(16) == pytest.approx(6.25e3)
