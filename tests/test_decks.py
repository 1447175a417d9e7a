# Waiting for runs that were started side by side

import pytest

from louvik.decks import DeckError, finish_all


class Ended:
    """A started run that has already ended with the given exit code."""

    def __init__(self, code):
        self.code = code
        self.waited = False

    def wait(self):
        self.waited = True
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
