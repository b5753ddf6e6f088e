"""The enable bench's EN windows are written in its deck, in its post's arguments in
signoff/halfvolt.toml and in the plots; these tests hold the three to one another."""
import re
import tomllib
from pathlib import Path

import pytest

from analysis import plots

ROOT = Path(__file__).parent.parent
SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9}


def seconds(text):
    number, unit = re.fullmatch(r"([0-9.eE+-]+?)([un]?)", text).groups()
    return float(number) * SUFFIX[unit]


def deck_windows(text):
    """Rising edges and ends of EN's high windows from the deck's pwl, and the transient's stop."""
    source = re.search(r"^ven en_logic 0 pwl\(([^)]*)\)", text, re.M)
    stop = re.search(r"^tran \S+ (\S+)", text, re.M)
    if not source or not stop:
        raise ValueError("the deck has no EN source or no tran line")
    points = source.group(1).split()
    times, levels = [seconds(t) for t in points[0::2]], [float(v) for v in points[1::2]]
    rising = [t for k, t in enumerate(times) if k and levels[k] == 1 and levels[k - 1] == 0]
    ends = [t for k, t in enumerate(times) if levels[k] == 1 and (k + 1 == len(times) or levels[k + 1] == 0)]
    return rising, ends, seconds(stop.group(1))


def post_windows(config):
    benches = [bench for bench in config["bench"] if bench["name"] == "enable"]
    if len(benches) != 1:
        raise ValueError("the configuration has no single enable bench")
    words = benches[0]["post"].split()
    numbers = lambda key: [float(v) for v in words[words.index(key) + 1].split(",")]
    return numbers("--rising"), numbers("--ends")


def test_deck_post_and_plots_agree():
    rising, ends, stop = deck_windows((ROOT / "benches/enable.sp").read_text())
    post_rising, post_ends = post_windows(tomllib.loads((ROOT / "signoff/halfvolt.toml").read_text()))
    assert len(rising) == 3
    assert post_rising == pytest.approx(rising, abs=1e-12)
    assert post_ends == pytest.approx(ends, abs=1e-12)
    assert stop == pytest.approx(ends[-1])
    lows = [(0.0, rising[0])] + list(zip(ends[:-1], rising[1:]))
    assert [tuple(w) for w in plots.EN_LOW] == [pytest.approx(w, abs=1e-12) for w in lows]
    assert plots.ENABLE_TAIL == pytest.approx((ends[-1] - 10e-6, ends[-1]))


def test_deck_windows_read_a_known_source():
    rising, ends, stop = deck_windows("ven en_logic 0 pwl(0 0 10u 0 10.1u 1 30u 1 30.1u 0 50u 0 50.1u 1 90u 1)\ntran 0.1u 90u uic\n")
    assert rising == pytest.approx([10.1e-6, 50.1e-6])
    assert ends == pytest.approx([30e-6, 90e-6])
    assert stop == pytest.approx(90e-6)


def test_deck_without_en_source_fails():
    with pytest.raises(ValueError):
        deck_windows("tran 0.1u 90u uic\n")
