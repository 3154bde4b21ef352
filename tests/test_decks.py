import pytest

from gralux.decks import DeckError, expand, figures

LOG = """Circuit: gralux power gates
idd_off             =  -7.425e-07 from=  4.000e-08 to=  1.000e-07
gates_down_ua = 0.7425
gates_on_ua = 42.35
"""


def test_figures_reads_named_lines():
    found = figures(LOG, ("gates_down_ua", "gates_on_ua"))
    assert found == {"gates_down_ua": 0.7425, "gates_on_ua": 42.35}


def test_figures_ignores_unnamed_measures():
    assert "idd_off" not in figures(LOG, ("gates_on_ua",))


def test_missing_figure_fails():
    with pytest.raises(DeckError, match="pull_rise_ns"):
        figures(LOG, ("gates_on_ua", "pull_rise_ns"))


def test_garbled_figure_fails():
    with pytest.raises(DeckError, match="not a number"):
        figures("gates_on_ua = $&gates_on_ua\n", ("gates_on_ua",))


def test_figure_printed_twice_fails():
    with pytest.raises(DeckError, match="twice"):
        figures(LOG + "gates_on_ua = 40.1\n", ("gates_on_ua",))


def test_expand_inlines_project_files():
    lines = expand(".include $ROOT/benches/photodiode.inc\nr1 a b 1k")
    assert lines[-1] == "r1 a b 1k"
    assert any(line.lower().startswith(".subckt photodiode") for line in lines)


def test_expand_fails_on_missing_file():
    with pytest.raises(DeckError, match="no file"):
        expand(".include $ROOT/benches/no_such_deck.inc")
