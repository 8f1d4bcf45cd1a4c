import math

import pytest

from zamtranslinear import freshmc
from zamtranslinear.freshmc import FreshError

DECK = """* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=1
.option seed=1 itl1=1000
.temp 27
R1 a 0 1k
I1 0 a 1m
.control
op
let r = v(a)
echo "ratio = $&r"
.endc
.end
"""


def sample_folder(tmp_path, deck=DECK, cells="* cells\n"):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


# DECKS
def test_seed_replaced_and_options_kept():
    text = freshmc.seeded_deck(DECK, 1042)
    assert ".option seed=1042 itl1=1000\n" in text
    assert text.replace("seed=1042", "seed=1") == DECK


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".option seed=1 itl1=1000\n", ".option itl1=1000\n"), "no single '.option seed=N' line"),
    (DECK + ".option seed=2\n", "no single '.option seed=N' line"),
    (DECK.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), "does not switch the kit's mismatch on"),
])
def test_deck_that_is_no_sample_refused(deck, message):
    with pytest.raises(FreshError, match=message):
        freshmc.seeded_deck(deck, 5)


def test_missing_cells_refused(tmp_path):
    folder = sample_folder(tmp_path, cells=None)
    with pytest.raises(FreshError, match=r"cells.spice: not found"):
        freshmc.prepare(folder, tmp_path / "work", 7)


def test_prepare_writes_one_folder_per_seed(tmp_path):
    folder = sample_folder(tmp_path)
    made = freshmc.prepare(folder, tmp_path / "work", 7)
    assert made.name == "seed_7"
    assert ".option seed=7 " in (made / "run.sp").read_text()
    assert "set num_threads=1" in (made / ".spiceinit").read_text()


# FIGURES
@pytest.mark.parametrize("log, message", [
    ("ratio = 1.0x\n", "is not a number"),
    ("ratio = nan\n", "is not finite"),
    ("ratio = 1.0\nratio = 1.1\n", "printed twice"),
])
def test_garbled_figures_refused(log, message):
    with pytest.raises(FreshError, match=message):
        freshmc.figures(log, "run.log")


def test_missing_figure_refused():
    with pytest.raises(FreshError, match="b: no ratio_skew"):
        freshmc.collect([("a", "ratio = 1\nratio_skew = 1\n"), ("b", "ratio = 1.1\n")], ["ratio", "ratio_skew"])


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_over_mean_by_hand(values):
    # sample sigma of 1 and 3 is sqrt(2), their mean 2
    assert freshmc.sigma_over_mean(values) == pytest.approx(math.sqrt(2) / 2, rel=1e-12)


def test_sigma_per_figure():
    logs = [("a", "ratio = 0.97\nratio_skew = 1.0\n"), ("b", "ratio = 1.03\nratio_skew = 1.2\n")]
    result = freshmc.collect(logs, ["ratio", "ratio_skew"])
    assert result["ratio"] == pytest.approx(math.sqrt(2 * 0.03 ** 2) / 1.0)
    assert result["ratio_skew"] == pytest.approx(math.sqrt(2 * 0.1 ** 2) / 1.1)


def test_two_samples_least():
    assert freshmc.sigma_over_mean([1.0, 1.0]) == 0
    with pytest.raises(FreshError, match="1 samples, at least two"):
        freshmc.sigma_over_mean([1.0])


def test_mean_not_positive_refused():
    with pytest.raises(FreshError, match="is not positive"):
        freshmc.sigma_over_mean([-1.0, 1.0])


# NGSPICE
def test_run_in_ngspice(tmp_path):
    folder = sample_folder(tmp_path)
    result = freshmc.run(folder, tmp_path / "work", 3, 2, 2, ["ratio"])
    assert result == {"ratio": 0}


def test_failed_simulation_refused(tmp_path, capsys):
    folder = sample_folder(tmp_path, deck=DECK.replace("R1 a 0 1k", "R1 a 0 1k\nQbroken a b"))
    assert freshmc.main([str(folder), str(tmp_path / "work"), "--first", "3", "--count", "2",
                         "--figure", "ratio"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_too_few_samples_refused(tmp_path, capsys):
    folder = sample_folder(tmp_path)
    assert freshmc.main([str(folder), str(tmp_path / "work"), "--first", "3", "--count", "1",
                         "--figure", "ratio"]) == 1
    assert "--count must be at least 2" in capsys.readouterr().err
