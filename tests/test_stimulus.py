import re
from pathlib import Path

import pytest

from bagra import stimulus
from bagra.measure import LSB

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.mark.parametrize("deck, stop", [("convert.sp", stimulus.convert_stop),
                                        ("ramp.sp", stimulus.ramp_stop),
                                        ("kick.sp", stimulus.kick_stop)])
def test_deck_runs_past_last_sample(deck, stop):
    text = (BENCHES / deck).read_text()
    match = re.search(r"^tran 100p (\S+)n( 0 500p)?$", text, flags=re.M)
    assert match, deck
    assert float(match.group(1)) == pytest.approx(stop() * 1e9, abs=0.01)


def test_kick_levels_straddle_taps():
    levels = stimulus.kick_levels()
    assert len(levels) == 2 * len(stimulus.KICK_TAPS)
    for k, (above, below) in zip(stimulus.KICK_TAPS, zip(levels[::2], levels[1::2])):
        assert above == (pytest.approx(0.25 + k * LSB + LSB / 4), k)
        assert below == (pytest.approx(0.25 + k * LSB - LSB / 4), k - 1)


def test_kick_counts_last_cycles_of_each_level():
    changes = stimulus.kick_changes()
    samples = stimulus.kick_samples()
    assert len(samples) == stimulus.KICK_COUNTED * len(changes)
    for number, (at, _) in enumerate(changes[1:], start=1):
        counted = [edge for edge, _ in samples[(number - 1) * stimulus.KICK_COUNTED:
                                               number * stimulus.KICK_COUNTED]]
        # every counted sample of a level comes before the next change
        assert all(stimulus.edge(edge) < at for edge in counted)
        # and the first counted sample of this level at least 20 ns after its change
        first = samples[number * stimulus.KICK_COUNTED][0]
        assert stimulus.edge(first) - at >= 20e-9


def test_staircase_steps_at_most_two_codes():
    changes, _ = stimulus.convert_levels()
    levels = [level for _, level in changes]
    steps = [abs(b - a) for a, b in zip(levels, levels[1:])]
    assert max(steps) == pytest.approx(2 * LSB)


def test_counting_waits_out_wake_up():
    # en_analog is low at the operating point, so the decks start with a wake-up of up to 150 ns
    assert stimulus.edge(stimulus.ramp_samples()[0]) >= 150e-9
    assert stimulus.edge(stimulus.kick_samples()[0][0]) >= 150e-9
