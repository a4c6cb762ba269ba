"""Tests of the logic bench's runner"""

import re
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


def variant(tmp_path, old, new, *more):
    """A copy of the RTL with one or more pieces of text replaced, given as old, new pairs."""
    text = (ROOT / "rtl" / "ampexcite_logic.sv").read_text()
    replacements = (old, new, *more)
    for before, after in zip(replacements[::2], replacements[1::2]):
        assert before in text
        text = text.replace(before, after)
    path = tmp_path / "ampexcite_logic.sv"
    path.write_text(text)
    return path


def ports(path, module):
    """Port names of a module, in the order of its header."""
    header = re.search(rf"module {module}\b.*?\((.*?)\);", path.read_text(), re.DOTALL)
    assert header, f"no header of {module} in {path.name}"
    return re.findall(r"(\w+)\s*(?:,|$)", header.group(1).strip())


def test_cosim_wrapper_takes_pd_after_the_comparator():
    assert ports(ROOT / "benches" / "logic_cosim.sv", "logic_cosim") == [
        "clk", "clk_late", "rst_n", "fault_in", "pd", "d", "therm_high", "therm_low", "bin", "fault"]
    assert "pd" in ports(ROOT / "rtl" / "ampexcite_logic.sv", "ampexcite_logic")


def test_cosim_wrapper_compiles(tmp_path):
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_cosim", "-o", str(tmp_path / "cosim.vvp"),
                               str(ROOT / "benches" / "logic_cosim.sv"), str(ROOT / "rtl" / "ampexcite_logic.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr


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


@pytest.mark.parametrize("replacements", [
    ("assign count_clear_n = rst_n & ~pd", "assign count_clear_n = rst_n"),
    ("always_ff @(posedge clk or negedge count_clear_n)", "always_ff @(posedge clk or negedge rst_n)"),
    ("always_ff @(posedge trip or negedge rst_n) begin\n    if (!rst_n)",
     "always_ff @(posedge trip or negedge count_clear_n) begin\n    if (!count_clear_n)"),
    ("assign clear_n = rst_n & ~fault", "assign clear_n = rst_n & ~fault & ~pd"),
    ("always_ff @(posedge clk or negedge clear_n)", "always_ff @(posedge clk or negedge (clear_n & ~pd))"),
    ("assign count_clear_n = rst_n & ~pd", "assign count_clear_n = rst_n",
     "assign trip = fault_in & armed", "assign trip = fault_in & armed & ~pd"),
], ids=["ignored", "synchronous", "flag cleared", "codes cleared", "input cleared", "masked without a count"])
def test_bench_catches_a_wrong_power_down(tmp_path, replacements):
    figures = logic.run(variant(tmp_path, *replacements), tmp_path)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_reset_test_catches_a_flag_without_reset(tmp_path):
    rtl = variant(tmp_path, "always_ff @(posedge trip or negedge rst_n)", "always_ff @(posedge trip)")
    assert logic.run(rtl, tmp_path)["unknown_outputs"] > 0
