# Waiting for runs that were started side by side

import pytest

from louvik import decks
from louvik.decks import DeckError, finish_all, run_all, set_params


class Ended:
    """A started run that has already ended with the given exit code."""

    def __init__(self, code):
        self.code = code
        self.waited = False

    def wait(self):
        self.waited = True
        return self.code

    def poll(self):
        return self.code


def ended_run(folder, name, code, log_text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    log.write_text(log_text)
    return Ended(code), deck, log


def test_every_run_is_waited_for_and_each_failure_named(tmp_path):
    print("decks: two of three runs fail; all three are waited for and both failures are named")
    runs = [ended_run(tmp_path, "first", 1, "done\n"), ended_run(tmp_path, "second", 0, "done\n"),
            ended_run(tmp_path, "third", 0, "Error: no such vector clk\n")]
    with pytest.raises(DeckError, match=r"first.sp failed: exit code 1; third.sp failed: Error"):
        finish_all(runs)
    assert all(run[0].waited for run in runs)


def test_runs_that_all_end_well_pass(tmp_path):
    print("decks: runs that exit 0 with clean logs pass")
    finish_all([ended_run(tmp_path, "first", 0, "done\n"), ended_run(tmp_path, "second", 0, "done\n")])


def test_run_all_keeps_to_its_jobs_and_names_each_failure(tmp_path, monkeypatch):
    print("decks: four decks two at a time; two fail and both are named after all four ran")
    codes = {"first": 0, "second": 1, "third": 0, "fourth": 0}
    logs = {"fourth": "Error: Option 'singlescale' not possible.\n"}
    started, running = [], []

    def start(deck, tool):
        running.append(deck.stem)
        assert len(running) <= 2
        started.append(deck.stem)
        return ended_run(tmp_path, deck.stem, codes[deck.stem], logs.get(deck.stem, "done\n"))

    def finish(run):
        running.remove(run[1].stem)
        return original(run)

    original = decks.finish
    monkeypatch.setattr(decks, "start", start)
    monkeypatch.setattr(decks, "finish", finish)
    with pytest.raises(DeckError, match=r"second.sp failed: exit code 1; fourth.sp failed: Error: Option"):
        run_all([tmp_path / f"{name}.sp" for name in codes], "test", jobs=2)
    assert started == list(codes)


def test_set_params_sets_each_named_line(tmp_path):
    print("decks: release and sign set in a written deck, each on its own line")
    deck = tmp_path / "wakeup.sp"
    deck.write_text("Title\n.param release=33u\n.param sign=1\nVPD pd 0 PWL(0 1 {release} 1)\n")
    set_params(deck, {"release": "39.9u", "sign": "-1"})
    assert deck.read_text() == "Title\n.param release=39.9u\n.param sign=-1\nVPD pd 0 PWL(0 1 {release} 1)\n"


@pytest.mark.parametrize("text, count", [("Title\n.param sign=1\n", 0),
                                         ("Title\n.param release=1u\n.param release=2u\n", 2)])
def test_set_params_fails_without_exactly_one_line(tmp_path, text, count):
    print(f"decks: a deck with {count} lines .param release fails")
    deck = tmp_path / "wakeup.sp"
    deck.write_text(text)
    with pytest.raises(DeckError, match=f"has {count} lines .param release, not one"):
        set_params(deck, {"release": "39.9u"})
