# ------------------------------------------------------------------------------
# test_demux_stimulus.py
# Generated stream sources of the demux_tran deck
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from rxlane import demux_stimulus
from rxlane.demux_stimulus import CK_PERIOD, FIRST_CK_EDGE, ODD_DELAY


def committed_source(name):
    text = demux_stimulus.DECK.read_text()
    match = re.search(rf"^{name}\s+\S+\s+0 pwl\(\n(.*?)\n\+ \) td=", text, re.M | re.S)
    assert match, f"no source {name} in the deck"
    words = " ".join(line[1:] for line in match.group(1).splitlines()).split()
    times = np.array([float(word[:-1]) for word in words[0::2]])
    values = np.array([1.0 if word == "{vdd}" else 0.0 for word in words[1::2]])
    return times, values


# ------------------------------------------------------------------------------
# Committed deck
# ------------------------------------------------------------------------------

def test_script_reproduces_the_committed_sources():
    text = demux_stimulus.DECK.read_text()
    assert demux_stimulus.rewrite(text) == text


def test_committed_streams_carry_prbs7_on_their_phases():
    # sample each stream in the middle of its valid window, 45 to 130 ps after its edge
    bits = demux_stimulus.pattern(2 * demux_stimulus.BIT_PAIRS)
    for name, phase, complement in (("Ve", 0, False), ("Veb", 0, True), ("Vo", 1, False), ("Vob", 1, True)):
        times, values = committed_source(name)
        edges = FIRST_CK_EDGE + phase * ODD_DELAY + CK_PERIOD * np.arange(demux_stimulus.BIT_PAIRS)
        sampled = np.interp(edges + 87.5, times, values) > 0.5
        expected = bits[phase::2].astype(bool)
        assert np.array_equal(sampled, ~expected if complement else expected), name


def test_pattern_is_prbs7_with_its_seed_first():
    bits = demux_stimulus.pattern(140)
    assert list(bits[:14]) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert np.array_equal(bits[127:140], bits[:13])
    assert bits[:127].sum() == 64


# ------------------------------------------------------------------------------
# Stream points
# ------------------------------------------------------------------------------

def test_a_one_then_a_zero():
    # 1 shows from the start, its inverse at 130 ps, and the 0 at 125 + 45 ps holds
    # the level, so the only other edge is the 0's inverse at 125 + 130 ps
    points = demux_stimulus.stream_points([1, 0], 0.0)
    assert points == [(0.0, 1), (122.5, 1), (137.5, 0), (247.5, 0), (262.5, 1)]


def test_complement_and_late_phase():
    points = demux_stimulus.stream_points([1, 0], 62.5, true=False)
    assert points == [(0.0, 0), (185.0, 0), (200.0, 1), (310.0, 1), (325.0, 0)]


def test_lines_stay_within_width():
    points = demux_stimulus.stream_points(demux_stimulus.pattern(40), FIRST_CK_EDGE)
    lines = demux_stimulus.pwl_lines(points)
    assert all(len(line) <= demux_stimulus.LINE_WIDTH for line in lines)
    assert sum(len(line.split()) - 1 for line in lines) == 2 * len(points)


# ------------------------------------------------------------------------------
# Garbled decks
# ------------------------------------------------------------------------------

def test_deck_without_sources_fails():
    with pytest.raises(ValueError):
        demux_stimulus.rewrite("demux_tran\n.end\n")


def test_deck_with_two_source_blocks_fails():
    block = demux_stimulus.sources()
    with pytest.raises(ValueError):
        demux_stimulus.rewrite(f"demux_tran\n{block}\nRe e_src e 100\n{block}\n.end\n")
