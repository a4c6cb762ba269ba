"""Tests of the logic bench's runner"""

import shutil
import subprocess

import pytest

from benches import generate, logic

ROOT = logic.ROOT
GOOD = """logic bench: every code, both directions
logic bench: 6325 cycles, 12653 checks
failures = 3
logic bench complete
"""


def test_reads_the_figure_of_a_finished_run():
    assert logic.read_figure(GOOD, "failures", "logic bench complete") == 3
    assert logic.read_figure("unknown_outputs = 0\nreset test complete\n", "unknown_outputs", "reset test complete") == 0


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="prints no failures"):
        logic.read_figure("logic bench complete\n", "failures", "logic bench complete")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5", "failures: 0"])
def test_garbled_figure_fails(line):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_figure(f"{line}\nlogic bench complete\n", "failures", "logic bench complete")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="2 times"):
        logic.read_figure(GOOD + "failures = 0\n", "failures", "logic bench complete")


def test_run_without_its_marker_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_figure(GOOD.replace("logic bench complete\n", ""), "failures", "logic bench complete")


def test_missing_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError, match="SIGNOFF_DIR"):
        logic.main([])


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ampexcite_logic (input logic clk;\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(broken, tmp_path)


def test_bench_catches_the_planted_decoder_fault(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "ampexcite_logic.sv", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "decoder_off_by_one.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)

    figures = logic.run(copy / "rtl" / "ampexcite_logic.sv", tmp_path)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def variant(tmp_path, old, new):
    """A copy of the RTL with one piece of text replaced."""
    text = (ROOT / "rtl" / "ampexcite_logic.sv").read_text()
    assert old in text
    path = tmp_path / "ampexcite_logic.sv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("count", [1, 3, 7])
def test_bench_follows_the_blanking_count(tmp_path, count):
    rtl = variant(tmp_path, f"parameter int BLANK_CYCLES = {generate.blank_cycles()}", f"parameter int BLANK_CYCLES = {count}")
    assert logic.run(rtl, tmp_path) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("old, new", [
    ("blank == BLANK_CYCLES - 1", "blank == BLANK_CYCLES - 2"),
    ("blank == BLANK_CYCLES - 1", "blank == BLANK_CYCLES"),
    ("assign trip = fault_in & armed", "assign trip = fault_in"),
    ("assign clear_n = rst_n & ~fault", "assign clear_n = rst_n & ~trip"),
    ("always_ff @(posedge trip or negedge rst_n) begin\n    if (!rst_n) fault <= 1'b0;\n    else fault <= 1'b1;",
     "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) fault <= 1'b0;\n    else if (trip) fault <= 1'b1;"),
    ("always_ff @(posedge clk or negedge clear_n)", "always_ff @(posedge clk or negedge rst_n)"),
    ("always_ff @(posedge clk_late or negedge clear_n)", "always_ff @(posedge clk_late or negedge rst_n)"),
], ids=["early", "late", "unblanked", "released", "clocked", "input kept", "retiming kept"])
def test_bench_catches_a_wrong_flag(tmp_path, old, new):
    assert logic.run(variant(tmp_path, old, new), tmp_path)["failures"] > 0


def test_reset_test_catches_a_flag_without_reset(tmp_path):
    rtl = variant(tmp_path, "always_ff @(posedge trip or negedge rst_n)", "always_ff @(posedge trip)")
    assert logic.run(rtl, tmp_path)["unknown_outputs"] > 0
