"""Sequencer bench logs"""

import pytest

from louvik import sequencer


# Final line
def test_count_on_the_last_line():
    print("sequencer: a log that ends with failures = 3")
    log = "sequencer bench: releases around a rising edge\nfailure 1 at 5.000 ns (x): y\nfailures = 3\n\n"
    assert sequencer.final_count(log, "failures") == 3


def test_reset_count():
    print("sequencer: a reset log that ends with reset_unknowns = 0")
    assert sequencer.final_count("reset test: PD asserted\nreset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize(
    "log",
    [
        "",
        "sequencer bench: releases around a rising edge\n",
        "failures = 0\nfailure 1 at 7.000 ns (x): y\n",
        "failures = \n",
        "failures = -1\n",
        "failures = 2.5\n",
        "failures = 1x\n",
        "reset_unknowns = 0\n",
        "failures = 0 failures = 0\n",
    ],
)
def test_truncated_or_garbled_log_fails(log):
    print(f"sequencer: the log {log!r} must not give a count")
    with pytest.raises(sequencer.BenchError):
        sequencer.final_count(log, "failures")


# Compile and run
def test_compile_error_fails(tmp_path):
    print("sequencer: a testbench that does not compile")
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(sequencer.BenchError):
        sequencer.run_testbench("failures", "broken_tb", testbench, tmp_path, sources=[])


def test_missing_final_line_fails(tmp_path):
    print("sequencer: a testbench that stops before its final line")
    testbench = tmp_path / "short_tb.sv"
    testbench.write_text("module short_tb;\n  initial begin\n    $display(\"sequencer bench: started\");\n"
                         "    $finish(0);\n    $display(\"failures = 0\");\n  end\nendmodule\n")
    with pytest.raises(sequencer.BenchError):
        sequencer.run_testbench("failures", "short_tb", testbench, tmp_path, sources=[])


def test_clean_run_gives_its_count(tmp_path):
    print("sequencer: a testbench that ends with failures = 2")
    testbench = tmp_path / "count_tb.sv"
    testbench.write_text("module count_tb;\n  initial begin\n    $display(\"failure 1\");\n"
                         "    $display(\"failures = 2\");\n    $finish(0);\n  end\nendmodule\n")
    assert sequencer.run_testbench("failures", "count_tb", testbench, tmp_path, sources=[]) == 2
