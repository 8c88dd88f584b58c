"""Own check of the voided linearity draws."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linearity_check  # noqa: E402

DECK = "linearity\n.param first=0 start=8u hold=250n edge=1n attempts=8\n.param loose=1\n.csparam walkloose={loose}\n.end\n"


def signoff_folder(root, values, samples=3, deck=DECK):
    """A signoff run folder with a deck and a record for each sample and a post.log for each of values."""
    for sample in range(1, samples + 1):
        folder = root / "spec" / "linearity" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text("* cells\n")
        (folder / "linearity.dat").write_text(f"sample {sample}\n")
        (folder / "walk.dat").write_text("attempt first start hold end stop\n")
        if sample in values:
            inl, dnl = values[sample]
            (folder / "post.log").write_text(f"linearity: walk\ninl_lsb = {inl}\ndnl_lsb = {dnl}\n")
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return root


def fake_tools(restarts, reruns, calls):
    """simulate() and measure() stand-ins: restarts[sample] from the copied record, reruns[sample] after a
    rerun, None for a draw with no value."""
    def run(folder, spice):
        assert (folder / "run.sp").read_text().count(".param loose=0") == 1
        assert (folder / "cells.spice").is_file() and (spice / ".spiceinit").is_file()
        calls.append(int(folder.name.split("_")[-1]))
        (folder / "reran").write_text("")

    def read(folder):
        sample = int(folder.name.split("_")[-1])
        assert (folder / "linearity.dat").is_file() or (folder / "reran").is_file()
        figures = reruns.get(sample) if (folder / "reran").is_file() else restarts.get(sample)
        if figures is None:
            raise linearity_check.CheckError("12 codes missing, first 244")
        return figures
    return run, read


def check(tmp_path, values, restarts, reruns, monkeypatch, samples=3):
    out = signoff_folder(tmp_path / "out", values, samples)
    calls = []
    run, read = fake_tools(restarts, reruns, calls)
    monkeypatch.setattr(linearity_check, "measure", read)
    original_restarted, original_rerun = linearity_check.restarted, linearity_check.rerun
    monkeypatch.setattr(linearity_check, "restarted", lambda draw, out, to: original_restarted(draw, out, to, read))
    monkeypatch.setattr(linearity_check, "rerun", lambda draw, out, to: original_rerun(draw, out, to, run, read))
    code = linearity_check.main([str(out), str(tmp_path / "check"), "--samples", str(samples), "-j", "2"])
    return code, calls


def test_voided_draws_are_the_ones_without_post_log(tmp_path):
    out = signoff_folder(tmp_path, {1: (0.1, 0.2), 3: (0.3, 0.05)})
    draws = linearity_check.signoff_values(out, samples=3)
    assert [(draw.sample, draw.inl, draw.dnl) for draw in draws] == [(1, 0.1, 0.2), (2, None, None), (3, 0.3, 0.05)]


def test_voided_draw_is_measured_from_its_restarts_without_a_rerun(tmp_path, monkeypatch, capsys):
    code, calls = check(tmp_path, {1: (0.1, 0.2), 3: (0.05, 0.04)}, {2: (0.3, 0.1)}, {}, monkeypatch)
    out = capsys.readouterr().out
    assert code == 0 and calls == []
    assert "voided samples [2]" in out
    assert "worst INL 0.3000 LSB (sample 2, restarts), worst DNL 0.2000 LSB (sample 1, signoff), over 3 of 3" in out
    assert "PASS" in out


def test_record_copied_not_written_in_signoff_folder(tmp_path, monkeypatch):
    check(tmp_path, {1: (0.1, 0.1), 3: (0.1, 0.1)}, {2: (0.2, 0.1)}, {}, monkeypatch)
    assert (tmp_path / "check" / "tt_sample_2" / "walk.dat").is_file()
    assert not (tmp_path / "out" / "spec" / "linearity" / "tt_sample_2" / "post.log").exists()


def test_draw_that_restarts_did_not_finish_is_rerun_with_own_step_control(tmp_path, monkeypatch, capsys):
    code, calls = check(tmp_path, {1: (0.1, 0.1)}, {2: (0.2, 0.1)}, {3: (0.4, 0.3)}, monkeypatch)
    out = capsys.readouterr().out
    assert code == 0 and calls == [3]
    assert "sample 3 has no value from its restarts" in out
    assert "rerunning samples [3]" in out
    assert "worst INL 0.4000 LSB (sample 3, rerun), worst DNL 0.3000 LSB (sample 3, rerun)" in out
    assert "DNL stretch goal of 0.25 LSB missed" in out


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_check_picks_the_worst_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    code, _ = check(tmp_path, {1: (first, second), 2: (second, first)}, {3: (0.1, 0.1)}, {}, monkeypatch)
    out = capsys.readouterr().out
    assert code == 0
    assert "worst INL 0.6000 LSB (sample {}, signoff)".format(1 if first > second else 2) in out
    assert "worst DNL 0.6000 LSB (sample {}, signoff)".format(2 if first > second else 1) in out


def test_check_fails_on_a_draw_with_no_value(tmp_path, monkeypatch, capsys):
    code, calls = check(tmp_path, {1: (0.1, 0.1)}, {2: (0.2, 0.1)}, {3: None}, monkeypatch)
    out = capsys.readouterr().out
    assert code == 1 and calls == [3]
    assert "sample 3 gives no value" in out
    assert "FAIL, no value for samples [3]" in out


@pytest.mark.parametrize("values, restarts", [({1: (1.2, 0.1), 2: (0.1, 0.1)}, {3: (0.1, 0.1)}),
                                              ({1: (0.1, 0.1), 2: (0.1, 0.1)}, {3: (0.5, 1.5)})])
def test_check_fails_over_one_lsb(tmp_path, monkeypatch, capsys, values, restarts):
    code, _ = check(tmp_path, values, restarts, {}, monkeypatch)
    assert code == 1
    assert "FAIL, over 1.0 LSB in samples" in capsys.readouterr().out


def test_check_fails_without_run_folders(tmp_path, capsys):
    assert linearity_check.main([str(tmp_path / "nothing"), str(tmp_path / "check")]) == 1
    assert "linearity: missing" in capsys.readouterr().out


def test_check_fails_without_a_deck(tmp_path, capsys):
    out = signoff_folder(tmp_path, {1: (0.1, 0.1)})
    (out / "spec" / "linearity" / "tt_sample_2" / "run.sp").unlink()
    assert linearity_check.main([str(out), str(tmp_path / "check"), "--samples", "3"]) == 1
    assert "tt_sample_2/run.sp: missing" in capsys.readouterr().out


def test_check_fails_without_the_record_of_a_voided_draw(tmp_path, capsys):
    out = signoff_folder(tmp_path, {1: (0.1, 0.1), 3: (0.1, 0.1)})
    (out / "spec" / "linearity" / "tt_sample_2" / "walk.dat").unlink()
    assert linearity_check.main([str(out), str(tmp_path / "check"), "--samples", "3"]) == 1
    assert "tt_sample_2/walk.dat: missing" in capsys.readouterr().out


def test_check_fails_without_spice_init(tmp_path, capsys):
    out = signoff_folder(tmp_path, {1: (0.1, 0.1)})
    (out / "spice" / ".spiceinit").unlink()
    assert linearity_check.main([str(out), str(tmp_path / "check"), "--samples", "3"]) == 1
    assert ".spiceinit: missing" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("error: code 128 still moves: 0.0700 LSB left\n", "printed no inl_lsb and dnl_lsb"),
    ("inl_lsb = oops\ndnl_lsb = 0.1\n", "inl_lsb is not a number: oops"),
    ("inl_lsb = 0.1\ndnl_lsb = nan\n", "dnl_lsb is nan"),
])
def test_check_fails_on_garbled_post_log(tmp_path, capsys, text, message):
    out = signoff_folder(tmp_path, {1: (0.1, 0.1), 2: (0.1, 0.1)})
    (out / "spec" / "linearity" / "tt_sample_2" / "post.log").write_text(text)
    assert linearity_check.main([str(out), str(tmp_path / "check"), "--samples", "3"]) == 1
    out_text = capsys.readouterr().out
    assert "tt_sample_2/post.log" in out_text and message in out_text


def test_rerun_deck_keeps_the_seed_and_drops_the_loose_control():
    deck = ".option seed=5 method=gear reltol=1e-4\n" + DECK
    edited = linearity_check.own_step_control(deck)
    assert ".param loose=0\n" in edited and ".param loose=1" not in edited
    assert edited.startswith(".option seed=5 method=gear reltol=1e-4\n")


@pytest.mark.parametrize("deck", [DECK.replace("loose=1", "loose=0"), DECK + ".param loose=1\n"])
def test_rerun_deck_without_exactly_one_loose_line_fails(deck):
    with pytest.raises(linearity_check.CheckError, match="lines '.param loose=1', one expected"):
        linearity_check.own_step_control(deck)


@pytest.mark.parametrize("output", ["inl_lsb = 0.1\n", "inl_lsb = 0.1\ndnl_lsb = nan\n", "dnl_lsb = 0.1\ninl_lsb = x\n", ""])
def test_post_output_without_both_figures_fails(output):
    with pytest.raises(linearity_check.CheckError):
        linearity_check.figures(output)


def test_post_output_gives_both_figures():
    assert linearity_check.figures("linearity: walk\ninl_lsb = 0.0870868\ndnl_lsb = 0.138843\n") == (0.0870868, 0.138843)
