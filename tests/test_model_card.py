# ------------------------------------------------------------------------------
# test_model_card.py
# Inverter card figures and its text file
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from model.card import CardError, InverterCard, card_text, parse_card, parse_number, read_card

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = dict(fins=10, vdd=0.7, temp=25, v_switch=0.33, gm=1.7e-3, gds=1e-4, cgs=0.7e-15, cgd=0.2e-15,
               cdb=0.0, current=100e-6, gamma=0.85)


def test_card_of_the_kit_reads_as_the_plan():
    # the plan's unit inverter at tt: 97 uA, gm 1.68 mS, A0 17
    card, labels = read_card(CASES / "inverter_tt.card")
    assert labels == {"kit": "asap7", "corner": "tt"}
    assert card.current == pytest.approx(97e-6, rel=0.02)
    assert card.gm == pytest.approx(1.68e-3, rel=0.02)
    assert card.a0 == pytest.approx(17, rel=0.03)


def test_input_capacitance_per_fin_takes_the_miller_term():
    card = InverterCard(**FIGURES)
    # (0.7 + 0.2 * (1 + 17)) fF over 10 fins
    assert card.input_capacitance_per_fin == pytest.approx(0.43e-15)
    assert card.fins_for(0.5, 200e-15) == pytest.approx(100e-15 / 0.43e-15)
    assert card.power_per_fin == pytest.approx(7e-6)


def test_scaled_figures_follow_the_width():
    card = InverterCard(**FIGURES)
    wide = card.scaled(30)
    assert wide["gm"] == pytest.approx(5.1e-3)
    assert wide["cgd"] == pytest.approx(0.6e-15)
    assert wide["current"] == pytest.approx(300e-6)


def test_text_round_trip():
    card = InverterCard(**FIGURES)
    again, labels = parse_card(card_text(card, "asap7", "ss", "a test"))
    assert again == card and labels["corner"] == "ss"


def test_numbers_take_spice_suffixes():
    assert parse_number("0.7f") == pytest.approx(0.7e-15)
    assert parse_number("2meg") == pytest.approx(2e6)
    assert parse_number("-1.5e-3") == pytest.approx(-1.5e-3)


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

def card_lines(**changes):
    figures = {**FIGURES, **changes}
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None)


@pytest.mark.parametrize("text, message", [
    (card_lines(gm=None), "missing gm"),
    (card_lines(gm="1.7x"), "not a number"),
    (card_lines(gm="nan"), "not a number"),
    (card_lines(gds="-1e-4"), "positive"),
    (card_lines() + "\ngm = 1e-3", "twice"),
    (card_lines() + "\nbeta = 2", "unknown figure"),
    (card_lines() + "\ngamma 0.8", "expected"),
    (card_lines(v_switch="0.9"), "outside the supply"),
])
def test_garbled_cards_raise(text, message):
    with pytest.raises(CardError, match=message):
        parse_card(text)


def test_missing_file_raises(tmp_path):
    with pytest.raises(CardError, match="does not exist"):
        read_card(tmp_path / "none.card")


def test_non_finite_figure_in_code_raises():
    with pytest.raises(CardError):
        InverterCard(**{**FIGURES, "cgs": float("inf")})
