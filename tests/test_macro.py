"""One whole-macro run: a failure is never repeated, at the operating point or in the transient."""

import pytest

from kirshunt import macro


def inputs(offset_bits, gain_word):
    line = ".param " + " ".join(f"ofs{bit}={(offset_bits >> bit) & 1}" for bit in range(8))
    gain = ".param " + " ".join(f"gain{bit}={(gain_word >> bit) & 1}" for bit in range(5))
    return ".param ishunt=0.15\n" + line + "\n" + gain + "\n"


def runner(failures):
    """A stand-in for ngspice.run that fails with the given messages, then returns a log."""
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        if len(calls) <= len(failures):
            raise macro.SimulationError(failures[len(calls) - 1])
        return "Transient timepoints = 10\nTransient iterations = 30\n"
    return run, calls


def bare_bench(tmp_path):
    """A Macro with only the attributes a run uses; no header or cells are written."""
    made = object.__new__(macro.Macro)
    made.folder, made.runs, made.cpu_s, made.points, made.iterations = tmp_path, 0, 0.0, 0, 0
    return made


def test_a_run_counts_its_time_points_and_iterations(tmp_path, monkeypatch):
    run, calls = runner([])
    monkeypatch.setattr(macro.ngspice, "run", run)
    made = bare_bench(tmp_path)
    made.simulate(inputs(0, 16))
    assert len(calls) == 1 and made.runs == 1 and made.points == 10 and made.iterations == 30
    assert not (tmp_path / "guess.sp").exists()


@pytest.mark.parametrize("message", ["Timestep too small", "source stepping failed", "gmin stepping failed"])
def test_a_failed_run_is_never_repeated(tmp_path, monkeypatch, message):
    run, calls = runner([f"ngspice failed on convert.sp: {message}; see convert.log"])
    monkeypatch.setattr(macro.ngspice, "run", run)
    made = bare_bench(tmp_path)
    with pytest.raises(macro.SimulationError):
        made.simulate(inputs(0, 16))
    assert len(calls) == 1 and (tmp_path / "run.failed.sp").read_text() == inputs(0, 16)
