import pytest

from bondbreak.spice.deck import render


def test_render_fills_slots_and_leaves_spice_braces():
    assert render("V1 a 0 {vdd}\n.param x={{x}}\n", x=3) == "V1 a 0 {vdd}\n.param x=3\n"


def test_unfilled_slot_fails():
    with pytest.raises(ValueError, match="unfilled"):
        render("R1 a b {{r}}\nC1 b 0 {{c}}\n", r=1)


def test_unknown_value_fails():
    with pytest.raises(ValueError, match="unknown"):
        render("R1 a b {{r}}\n", r=1, c=2)


def test_shipped_templates_state_their_definition_at_the_top():
    from bondbreak.spice.deck import DECKS
    for deck in DECKS.glob("*.sp"):
        head = deck.read_text().splitlines()[:4]
        assert head[0].startswith("* bondbreak"), deck
        assert any("Measures" in ln for ln in head), deck
