# Serialiser bench stimulus and checker
import importlib.util
import re
from pathlib import Path

import pytest

from tools import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ser.sp"
SPEC = importlib.util.spec_from_file_location("ser_stimulus", ROOT / "benches" / "ser_stimulus.py")
stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimulus)
PERIOD = stimulus.PERIOD
BOUNDARY = stimulus.first_edge() + 3.5 * PERIOD + stimulus.LATENCY


def test_prbs7_known_start_and_period():
    print("checking PRBS7 against its known start and period")
    bits = stimulus.prbs7(254)
    assert bits[:28] == [int(bit) for bit in "0000001000001100001010001111"]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, state=0)


def test_words_put_d0_first():
    serial = stimulus.prbs7(30)
    assert stimulus.words(3) == [serial[0:10], serial[10:20], serial[20:30]]


def test_pwl_edges_follow_word_clock():
    points = stimulus.pwl([1, 1, 0])
    start = stimulus.first_edge() + stimulus.LAUNCH
    assert points[1] == (start, 0)
    assert points[2] == pytest.approx((start + stimulus.EDGE, 1))
    fall = start + 10 * PERIOD
    assert points[3] == pytest.approx((fall, 1))
    assert points[4] == pytest.approx((fall + stimulus.EDGE, 0))
    assert len(points) == 5


def test_replace_needs_both_markers():
    with pytest.raises(ValueError):
        stimulus.replace("no markers here\n", "sources", ["x"])


def test_deck_carries_current_stimulus():
    text = DECK.read_text()
    for key in ("sources", "expected"):
        assert stimulus.replace(text, key, getattr(stimulus, key)(stimulus.WORDS)) == text


def checker_deck(bits, offsets=(0.0, 0.0), flips=(), expected_block=True):
    """An ideal ser_out with known edges, a 7 kohm supply load and a word_clk 50 ps after edge 7."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + 5]
    if not expected_block:
        control = re.sub(r"\* Expected bits begin.*\* Expected bits end", "", control, flags=re.S)
    transient = re.search(r"^\.tran .*$", text, re.M).group(0)
    levels = [bit ^ (index in flips) for index, bit in enumerate(bits)]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = BOUNDARY + index * PERIOD / 2 + offsets[index % 2]
            points += [(edge - 5e-12, levels[index - 1]), (edge + 5e-12, levels[index])]
    wave = " ".join(f"{time:.6e} {0.7 * level}" for time, level in points)
    word = stimulus.first_edge() + 10e-12 + 50e-12 - 5e-12
    return "\n".join([
        "Checker test",
        "Vsupply vdd 0 0.7",
        "Rload vdd 0 7k",
        "Vclk clk_src 0 PULSE(0 0.7 100p 20p 20p 58.125p 156.25p)",
        f"Vword word_clk 0 PWL(0 0 {word:.6e} 0 {word + 10e-12:.6e} 0.7)",
        f"Vser ser_out 0 PWL({wave})",
        transient,
        control,
        ".end",
    ]) + "\n"


def serial_bits():
    return [bit for word in stimulus.words(stimulus.WORDS) for bit in word]


def test_checker_passes_clean_sequence(tmp_path):
    print("running the bench checker on an ideal ser_out")
    figures = spice.run(checker_deck(serial_bits()), tmp_path)
    assert figures["ser_errors"] == 0
    assert figures["ser_bits"] == 130
    assert figures["ser_margin_mv"] == pytest.approx(350, abs=1)
    assert figures["ser_power_uw"] == pytest.approx(70, rel=0.01)
    assert figures["word_clk_delay_ps"] == pytest.approx(50, abs=0.5)
    assert figures["ser_missing_edges"] == 0
    assert figures["ser_jitter_pp_ps"] == pytest.approx(0, abs=0.3)
    assert figures["ser_edge_offset_ps"] == pytest.approx(0, abs=0.3)
    assert figures["ser_first_bit_ps"] == pytest.approx(3.5 * PERIOD * 1e12 + 50, abs=0.5)


def test_checker_counts_flipped_bits(tmp_path):
    figures = spice.run(checker_deck(serial_bits(), flips=(5, 77)), tmp_path)
    assert figures["ser_errors"] == 2


@pytest.mark.parametrize("offsets", [(4e-12, -2e-12), (-2e-12, 4e-12)])
def test_checker_jitter_either_order(tmp_path, offsets):
    figures = spice.run(checker_deck(serial_bits(), offsets=offsets), tmp_path)
    assert figures["ser_jitter_pp_ps"] == pytest.approx(6, abs=0.3)
    assert figures["ser_errors"] == 0
    assert -2 < figures["ser_edge_offset_ps"] < 4


def test_checker_centres_on_late_edges(tmp_path):
    print("running the bench checker on an ideal ser_out 25 ps late")
    figures = spice.run(checker_deck(serial_bits(), offsets=(25e-12, 25e-12)), tmp_path)
    assert figures["ser_edge_offset_ps"] == pytest.approx(25, abs=0.3)
    assert figures["ser_errors"] == 0
    assert figures["ser_margin_mv"] == pytest.approx(350, abs=1)


def test_checker_fails_without_expected_bits(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(checker_deck(serial_bits(), expected_block=False), tmp_path)
