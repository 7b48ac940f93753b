"""Short tests of the model card reader (model/view.py) and of the model bench's comparison."""
from pathlib import Path

import pytest

from benches.model_bench import worst_difference
from model import view

ROOT = Path(__file__).resolve().parent.parent
KNOWN = Path(__file__).parent / "cases" / "card_known.model"


def test_known_card():
    params = view.read_card(KNOWN)
    assert params["isu"] == 1.1e-07
    assert params["k2"] == -0.07
    assert params["seg5"] == 32.1
    assert params["fixed_units"] == 71
    assert "vlogic" not in params
    assert view.model_card(params, "madtrim_test") == KNOWN.read_text().splitlines()[1]


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_committed_cards_read(corner):
    params = view.read_card(ROOT / "runs" / "model" / corner / "madtrim.model")
    assert 0.5 < params["n"] < 5 and params["vdd_r"] in (1.08, 1.2, 1.32)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" k2=-0.07", ""),
    lambda text: text.replace("k2=-0.07", "k2=-0.07 k3=0.1"),
    lambda text: text.replace("k2=-0.07", "k2=-0.07 k2=0.1"),
    lambda text: text.replace("k2=-0.07", "k2=-0.o7"),
    lambda text: text.replace("k2=-0.07", "k2=nan"),
    lambda text: text.replace("k2=-0.07", "k2 -0.07"),
    lambda text: text.replace("madtrim vt0", "other vt0"),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.replace(".model", "*.model"),
    lambda text: "",
])
def test_refuses_garbled_cards(tmp_path, edit):
    path = tmp_path / "madtrim.model"
    path.write_text(edit(KNOWN.read_text()))
    with pytest.raises(view.CardError):
        view.read_card(path)


def test_refuses_a_missing_card(tmp_path):
    with pytest.raises(view.CardError):
        view.read_card(tmp_path / "madtrim.model")


def test_worst_difference_both_signs_and_orders():
    transistors = [0.4231, 0.4236, 0.4230]
    low = [0.4228, 0.4232, 0.4229]
    assert worst_difference(transistors, low) == pytest.approx(0.4e-3, abs=1e-9)
    high = [0.4231, 0.4236, 0.4235]
    assert worst_difference(transistors, high) == pytest.approx(0.5e-3, abs=1e-9)
    assert worst_difference(transistors[::-1], high[::-1]) == pytest.approx(0.5e-3, abs=1e-9)
    assert worst_difference(low, transistors) == pytest.approx(0.4e-3, abs=1e-9)


@pytest.mark.parametrize("modelled", [[0.42, 0.42], [], [0.42, float("nan"), 0.42]])
def test_worst_difference_refuses_short_and_non_finite(modelled):
    with pytest.raises(SystemExit):
        worst_difference([0.42, 0.42, 0.42] if modelled else [], modelled)
