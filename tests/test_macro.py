"""The operating-point guess of the whole-macro runs: which run it comes from, and what it sets."""

import pytest

from kirshunt import macro


def bench(guesses):
    """A Macro with only the attributes the guess uses; no deck is written or run."""
    made = object.__new__(macro.Macro)
    made.vdd, made.vrail, made.guesses = 1.2, 3.3, dict(guesses)
    return made


def state(**nodes):
    return "\n".join(f".nodeset v({node}) = {value}" for node, value in nodes.items())


def inputs(offset_bits, gain_word, vdd=None):
    line = ".param " + " ".join(f"ofs{bit}={(offset_bits >> bit) & 1}" for bit in range(8))
    gain = ".param " + " ".join(f"gain{bit}={(gain_word >> bit) & 1}" for bit in range(5))
    return (f".param vdd={vdd}\n" if vdd else "") + ".param ishunt=0.15\n" + line + "\n" + gain + "\n"


KEY = ""


def test_nearest_current_at_the_same_conditions_in_both_orders():
    for order in ((0.15, 0.17), (0.17, 0.15)):
        made = bench({(KEY, current): state(shp=current) for current in order})
        assert "v(shp) = 0.15" in made.guess(KEY, 0.151, inputs(0, 16))
        assert "v(shp) = 0.17" in made.guess(KEY, 0.169, inputs(0, 16))


def test_no_guess_far_off_or_at_other_conditions():
    made = bench({(KEY, 0.15): state(shp=1), (".temp 85", 0.85): state(shp=2)})
    assert made.guess(KEY, 0.85, inputs(0, 16)) == ""
    assert made.guess(".temp -40", 0.15, inputs(0, 16)) == ""


def test_trim_nodes_follow_this_runs_words():
    old = state(**{"tofs0": 0, "tofs7": 0, "xdut.xamp.tofs0_b": 1.2, "tgain4": 1.2, "tgain0": 0,
                   "xdut.xgain.g4": 0, "xdut.xgain.g0": 3.3, "xdut.xgain.xshift4.q": 3.3,
                   "xdut.xgain.xshift4.tgb": 0, "xdut.outp": 0.7})
    made = bench({(KEY, 0.15): old})
    guess = made.guess(KEY, 0.15, inputs(0b10000001, 0b00001, vdd=1.08))
    assert "v(tofs0) = 1.08" in guess and "v(tofs7) = 1.08" in guess
    assert "v(xdut.xamp.tofs0_b) = 0\n" in guess + "\n"
    assert "v(tgain4) = 0\n" in guess + "\n" and "v(tgain0) = 1.08" in guess
    assert "v(xdut.xgain.g4) = 3.3" in guess and "v(xdut.xgain.g0) = 0\n" in guess + "\n"
    assert "v(xdut.xgain.xshift4.q) = 0\n" in guess + "\n" and "v(xdut.xgain.xshift4.tgb) = 1.08" in guess
    assert "v(xdut.outp) = 0.7" in guess


def test_trim_dac_comparator_and_pinned_nodes_are_left_out():
    made = bench({(KEY, 0.15): state(**{"xdut.xamp.trim_bus": 0.1, "xdut.xcomparator.hold": 0.7, "xdut.comp": 1.2,
                                        "xdut.compx": 0.3, "xdut.xdac.slow": 1.2,
                                        "xdut.xdac.xboot_p.gate": 1.8, "xdut.xdac.xboot_n.ctop": 1.8,
                                        "xdut.xdac.xboot_p.cbot": 0.7})})
    guess = made.guess(KEY, 0.15, inputs(0, 16))
    assert "trim_bus" not in guess and "xcomparator" not in guess and "v(xdut.comp)" not in guess
    assert "slow" not in guess and ".gate" not in guess and ".ctop" not in guess
    assert "v(xdut.compx) = 0.3" in guess and "v(xdut.xdac.xboot_p.cbot) = 0.7" in guess


def test_inputs_without_every_trim_bit_fail():
    made = bench({(KEY, 0.15): state(shp=1)})
    with pytest.raises(macro.SimulationError):
        made.guess(KEY, 0.15, ".param ishunt=0.15\n.param ofs0=1\n")


def runner(failures):
    """A stand-in for ngspice.run that fails with the given messages, then writes a solution and a log."""
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        if len(calls) <= len(failures):
            raise macro.SimulationError(failures[len(calls) - 1])
        (folder / "solution.ic").write_text(".ic v(shp) = 3.3\n")
        return "Transient timepoints = 10\nTransient iterations = 30\n"
    return run, calls


def guessed_bench(tmp_path):
    made = bench({(KEY, 0.15): state(shp=3.3)})
    made.folder, made.runs, made.retries, made.cpu_s, made.points, made.iterations = tmp_path, 0, 0, 0.0, 0, 0
    return made


def test_failed_guessed_operating_point_is_found_again(tmp_path, monkeypatch):
    run, calls = runner(["ngspice failed on convert.sp: source stepping failed; see convert.log"])
    monkeypatch.setattr(macro.ngspice, "run", run)
    made = guessed_bench(tmp_path)
    made.simulate(inputs(0, 16))
    assert len(calls) == 2 and made.retries == 1 and made.points == 10 and made.iterations == 30


def test_stopped_transient_is_never_repeated(tmp_path, monkeypatch):
    run, calls = runner(["ngspice failed on convert.sp: Timestep too small; see convert.log"])
    monkeypatch.setattr(macro.ngspice, "run", run)
    made = guessed_bench(tmp_path)
    with pytest.raises(macro.SimulationError):
        made.simulate(inputs(0, 16))
    assert len(calls) == 1 and made.retries == 0
