import pathlib

import pytest

from kirshunt import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_counts_of_known_logs():
    assert logic.read_count(case("logic_bench_pass.log"), "failures") == 0
    assert logic.read_count(case("logic_bench_split_msb_fault.log"), "failures") == 218
    assert logic.read_count(case("logic_reset_pass.log"), "reset_unknowns") == 0


def test_count_of_other_bench_is_missing():
    with pytest.raises(logic.LogicError, match="no 'reset_unknowns"):
        logic.read_count(case("logic_bench_pass.log"), "reset_unknowns")
    with pytest.raises(logic.LogicError, match="no 'failures"):
        logic.read_count(case("logic_reset_pass.log"), "failures")


def test_run_cut_before_its_count():
    text = case("logic_bench_split_msb_fault.log").split("conversions =")[0]
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("line", ["failures =", "failures = x", "failures = -1", "failures = 2.5",
                                  "failures = 0 of 505", "failures = 1e3"])
def test_garbled_count(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_count(f"conversions = 10\n{line}\n", "failures")


def test_repeated_count():
    with pytest.raises(logic.LogicError, match="2 'failures' lines"):
        logic.read_count("failures = 0\nfailures = 3\n", "failures")


def test_missing_testbench(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.simulate(tmp_path, "failures", tmp_path / "absent_tb.sv")


def test_stopped_testbench(tmp_path):
    bench = tmp_path / "stopped_tb.sv"
    bench.write_text('module stopped_tb;\n  initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.simulate(tmp_path, "failures", bench)


def test_testbench_without_count(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text('module silent_tb;\n  initial begin\n    $display("done");\n    $finish;\n  end\nendmodule\n')
    with pytest.raises(logic.LogicError, match="no 'failures"):
        logic.simulate(tmp_path, "failures", bench)
