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

# ratio is the seed itself, and seed 5 takes the planted lines instead
SEEDED = """* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=1
.option seed=1 itl1=1000
R1 a 0 1k
I1 0 a 1m
.control
op
let r = $rndseed
if $rndseed = 5
{planted}
else
  echo "ratio = $&r"
end
.endc
.end
"""
GOOD = '  echo "ratio = $&r"'
ERROR_EXIT_0 = '  echo "ratio = $&r"\n  echo "Error: planted"'
PLANTED = {
    "error line, exit 0": (ERROR_EXIT_0, "ngspice failed (exit 0, 'Error: planted')"),
    "exit 3, no error line": ('  echo "ratio = $&r"\n  quit 3', "ngspice failed (exit 3)"),
    "garbled": ('  echo "ratio = 5x"', "ratio = '5x' is not a number"),
    "missing": ('  echo "other = 5"', "no ratio"),
}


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
    assert freshmc.sample_figures("ratio = 1\nratio_skew = 1\n", ["ratio", "ratio_skew"], "a") == {
        "ratio": 1, "ratio_skew": 1}
    with pytest.raises(FreshError, match="b: no ratio_skew"):
        freshmc.sample_figures("ratio = 1.1\n", ["ratio", "ratio_skew"], "b")


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_over_mean_by_hand(values):
    # sample sigma of 1 and 3 is sqrt(2), their mean 2
    assert freshmc.sigma_over_mean(values) == pytest.approx(math.sqrt(2) / 2, rel=1e-12)


def test_sigma_per_figure():
    samples = {3: {"ratio": 0.97, "ratio_skew": 1.0}, 4: {"ratio": 1.03, "ratio_skew": 1.2}}
    result = freshmc.spread(samples, ["ratio", "ratio_skew"])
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
def draw(tmp_path, *options):
    return freshmc.main([str(tmp_path / "tt_sample_1"), str(tmp_path / "work"), *options, "--figure", "ratio"])


def test_run_in_ngspice(tmp_path):
    folder = sample_folder(tmp_path)
    samples, voided = freshmc.run(folder, tmp_path / "work", 3, 2, 2, ["ratio"])
    assert voided == {}
    assert list(samples) == [3, 4]
    assert samples[3] == samples[4] == {"ratio": pytest.approx(1.0)}


def test_error_line_with_exit_0_voids_seed(tmp_path):
    # ngspice reports e.g. a parameter out of range with an Error: line and still exits 0
    folder = sample_folder(tmp_path, deck=SEEDED.format(planted=ERROR_EXIT_0))
    made = freshmc.prepare(folder, tmp_path / "work", 5)
    with pytest.raises(FreshError, match=r"seed_5/run.log: ngspice failed \(exit 0, 'Error: planted'\)"):
        freshmc.simulate(made)
    assert "ratio = 5\nError: planted\n" in (made / "run.log").read_text()


def test_error_word_inside_a_line_passes(tmp_path):
    folder = sample_folder(tmp_path, deck=SEEDED.format(planted='  echo "ratio = 5"\n  echo "Note: error free"'))
    log = freshmc.simulate(freshmc.prepare(folder, tmp_path / "work", 5))
    assert freshmc.sample_figures(log, ["ratio"], "run.log") == {"ratio": 5}


@pytest.mark.parametrize("planted, reason", PLANTED.values(), ids=PLANTED)
def test_voided_seed_left_out(tmp_path, capsys, planted, reason):
    # seeds 3, 4 and 6 remain, mean 13/3 and sample sigma sqrt(7/3), so sigma/mean is sqrt(21)/13
    sample_folder(tmp_path, deck=SEEDED.format(planted=planted))
    assert draw(tmp_path, "--first", "3", "--count", "4", "--jobs", "2") == 1
    out, err = capsys.readouterr()
    assert out == "ratio: sigma/mean 35.251 % over 3 of 4 samples, seeds 3 to 6, voided seeds 5\n"
    assert f"freshmc: seed 5 voided, {tmp_path / 'work' / 'seed_5' / 'run.log'}: {reason}\n" in err
    assert "seed 3 voided" not in err and "seed 6 voided" not in err
    assert "1 of 4 seeds voided" in err
    for seed in (3, 4, 5, 6):
        assert (tmp_path / "work" / f"seed_{seed}" / "run.log").is_file()


def test_all_seeds_good_in_one_job(tmp_path, capsys):
    # seeds 3, 4 and 5 give sample sigma 1 over mean 4
    sample_folder(tmp_path, deck=SEEDED.format(planted=GOOD))
    assert draw(tmp_path, "--first", "3", "--count", "3", "--jobs", "1") == 0
    assert capsys.readouterr() == ("ratio: sigma/mean 25.000 % over 3 samples, seeds 3 to 5\n", "")


def test_second_draw_into_same_work(tmp_path, capsys):
    # the seed folders of the first draw are there already and are written over
    sample_folder(tmp_path, deck=SEEDED.format(planted=GOOD))
    for _ in range(2):
        assert draw(tmp_path, "--first", "4", "--count", "2") == 0
        assert capsys.readouterr() == ("ratio: sigma/mean 15.713 % over 2 samples, seeds 4 to 5\n", "")


def test_one_sample_left_refused(tmp_path, capsys):
    sample_folder(tmp_path, deck=SEEDED.format(planted=ERROR_EXIT_0))
    assert draw(tmp_path, "--first", "4", "--count", "2") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "seed 5 voided" in err and "seed 4 voided" not in err
    assert "freshmc: 1 samples, at least two are needed for a sigma\n" in err


def test_failed_simulation_refused(tmp_path, capsys):
    sample_folder(tmp_path, deck=DECK.replace("R1 a 0 1k", "R1 a 0 1k\nQbroken a b"))
    assert draw(tmp_path, "--first", "3", "--count", "2") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "seed 3 voided" in err and "seed 4 voided" in err and "ngspice failed (exit 1" in err
    assert "freshmc: 0 samples, at least two are needed for a sigma\n" in err


@pytest.mark.parametrize("options", [["--count", "1"], ["--jobs", "0"]])
def test_too_few_samples_or_jobs_refused(tmp_path, capsys, options):
    sample_folder(tmp_path)
    assert draw(tmp_path, "--first", "3", *options) == 1
    assert "--count must be at least 2 and --jobs at least 1" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("options, missing", [
    (["--count", "2", "--figure", "ratio"], "--first"),
    (["--first", "3", "--count", "2"], "--figure"),
])
def test_missing_option_refused(tmp_path, capsys, options, missing):
    folder = sample_folder(tmp_path)
    with pytest.raises(SystemExit) as stop:
        freshmc.main([str(folder), str(tmp_path / "work"), *options])
    assert stop.value.code == 2
    assert f"the following arguments are required: {missing}" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()
