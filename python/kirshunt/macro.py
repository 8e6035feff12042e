"""The whole macro in ngspice: a testbench deck around spice/kirshunt.sp, and conversions read from it."""

import dataclasses
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from . import code, ngspice, trim
from .ngspice import ROOT, SimulationError

CYCLE_NS = 12.5
CONVERSION_CYCLES = 16
TRACK_START_NS = 18.75     # first falling edge after reset lifts at 15.5 ns: SAMPLE rises
SAMPLE_EDGE_NS = TRACK_START_NS + 5 * CYCLE_NS          # falling edge of cycle 4, after a full track
SIGN_READ_NS = SAMPLE_EDGE_NS + CYCLE_NS + 3.0          # DP8 or DN8 has fallen after the sign decision
TOP_READ_NS = SAMPLE_EDGE_NS + 5.5                      # switches open (4.3 ns at ss_cold), comparator not yet clocked
VALID_RISE_NS = SAMPLE_EDGE_NS + 10 * CYCLE_NS
LAST_DECISION_NS = SAMPLE_EDGE_NS + 8.5 * CYCLE_NS      # the comparator clock rises for the ninth decision
RESIDUE_READ_NS = LAST_DECISION_NS - 0.5                # eighth bit settled, comparator still in reset
DECIDED_READ_NS = LAST_DECISION_NS + 5.25               # ninth decision latched, before the logic takes it
DECK = ROOT / "benches" / "macro.sp"
BINARY = [f"{side}{bit}" for side in ("dp", "dn") for bit in range(5, -1, -1)]
OUTPUTS = ["valid", "sign", *(f"mag{bit}" for bit in range(7, -1, -1)), "dp8", "dn8", "topp", "topn",
           "dp6", "dn6", *BINARY, "comp"]
MAGNITUDE = [f"mag{bit}" for bit in range(7, -1, -1)]

# Production settings, held to a tight reference by the numerics bench. A truncation tolerance of 5
# (XSPICE lowers it to 1 when logic is present) costs about 40 % less CPU than XSPICE's own, which
# the sign-off needs to finish in time with the extracted amplifier. Some runs stop on a too small
# timestep at either setting (about 4 % of runs at 5 in a sign-off run, fewer at XSPICE's own);
# a stop fails its bench and is never repeated. An override of 3 made the co-simulated logic
# report time reversals. The reference keeps the default current and charge tolerances: at
# 1e-15 A and 1e-17 C it stopped on a too small timestep itself.
PRODUCTION = {"xtrtol": 5, "max_step_ns": 1.0, "options": ""}
REFERENCE = {"xtrtol": 0, "max_step_ns": 0.005, "options": "reltol=1e-4"}
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)')
REDUCED_AMP = ROOT / "build" / "extracted" / "amp_reduced.spice"
AMP_CELL = re.compile(r"(?ims)^\.subckt\s+amp\s.*?^\.ends\b[^\n]*")


def amp_cell(path):
    """The amplifier subcircuit of an extracted netlist; the whole macro never runs the amplifier's schematic."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing (make extract)")
    found = AMP_CELL.search(path.read_text())
    if not found:
        raise SimulationError(f"{path} holds no amp subcircuit")
    return found.group(0)


def netlist_text(folder, logic="spice/logic.sp"):
    """The top level and the logic, with the co-simulation library linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the library is reached through a
    link with a lower-case name in the run folder.
    """
    texts = []
    for relative in (logic, "spice/kirshunt.sp"):
        path = ROOT / relative
        if not path.exists():
            raise SimulationError(f"{relative} is missing")
        texts.append(path.read_text())
    text = "\n".join(texts)

    def link(match):
        target = ROOT / match.group(2)
        if not target.exists():
            raise SimulationError(f"{match.group(2)} is not built (make logic)")
        place = pathlib.Path(folder) / f"cosim_{target.name.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match.group(1)}./{place.name}"

    return COSIM.sub(link, text).replace("$ROOT", str(ROOT))


def kit_cells(text):
    """The kit's standard cells that the text instantiates, copied out of the kit's netlist.

    The whole library takes longer to read than a short run takes to simulate.
    """
    library = (ngspice.pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    found = []
    for name in sorted(set(re.findall(r"(?im)\s(sg13g2_\w+)\s*$", text))):
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", library)
        if not match:
            raise SimulationError(f"the kit has no cell {name}")
        found.append(match.group(0))
    return "\n".join(found)


@dataclasses.dataclass
class Conversion:
    code: int
    sample_mv: float         # top-plate differential held at the sampling edge
    residue_mv: float        # top-plate differential after the eighth decision

    @property
    def fine(self):
        return code.fine_code(self.code, self.residue_mv)


class Macro:
    """One corner and mismatch sample of the macro, converting inputs from an operating point.

    The header and cell netlist come from the sign-off tool where it runs the bench
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); otherwise from the named corner, the amplifier's reduced
    extraction (make extract) and the other blocks' files.
    Every run is benches/macro.sp with its own run.sp, in one folder, so the mismatch draw of
    a seed is the same in each.
    """

    def __init__(self, folder, corner="tt", seed=None, settings=None, amp=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner, self.seed = corner, seed
        self.runs, self.cpu_s = 0, 0.0
        self.points, self.iterations = 0, 0
        self.settings = dict(PRODUCTION, **(settings or {}))
        given = os.environ.get("SIGNOFF_HEADER")
        if given:
            header = pathlib.Path(given).read_text()
            cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            if amp:
                cells, found = AMP_CELL.subn(lambda _: amp_cell(amp), cells, count=1)
                if not found:
                    raise SimulationError("the sign-off netlist holds no amp subcircuit to replace")
        else:
            header = ngspice.header(corner, seed)
            cells = "\n".join([amp_cell(amp or REDUCED_AMP)] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in
                                                                ("divider", "cmamp", "gainnet", "dac", "comparator")])
        top = netlist_text(self.folder)
        self.header = header
        (self.folder / "header.sp").write_text(header)
        (self.folder / "cells.sp").write_text(cells)
        (self.folder / "top.sp").write_text(kit_cells(top) + "\n" + top)
        self.vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", header)[-1])

    def parameter(self, name):
        """A parameter that the sign-off run sets for this run (its 'at' table), or None outside sign-off."""
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given is None:
            found = re.findall(rf"(?m)^\.param {name}=(\S+)", self.header)
            given = found[-1] if found else None
        return None if given is None else float(given)

    def inputs(self, current_ma, offset_word, gain_word, stop_ns, vrail=None, vdd=None, temp=None, ripple_mv=0.0,
               rail_step=None, sine=None):
        """run.sp: the parameters of benches/macro.sp for one run."""
        offset_bits = trim.offset_pins(offset_word)
        if not 0 <= gain_word <= 31:
            raise trim.TrimError(f"gain word {gain_word} is out of range")
        lines = []
        if vdd is not None:
            lines.append(f".param vdd={vdd}")
        if vrail is not None:
            lines.append(f".param vrail={vrail}")
        if temp is not None:
            lines.append(f".temp {temp}")
        step_ns, rail_after, ramp_ns = rail_step if rail_step else (1e6, None, 1.0)
        amplitude_ma, frequency_hz = sine if sine else (0.0, 1e6)
        lines += [
            f".param ishunt={current_ma * 1e-3:.9g}",
            f".param rail_step_ns={step_ns:g} rail_ramp_ns={ramp_ns:g} rail_after=" + (f"{rail_after:g}" if rail_after else "{vrail}"),
            f".param sine_amplitude={amplitude_ma * 1e-3:.9g} sine_frequency={frequency_hz:.9g}",
            f".param ripple_amplitude={ripple_mv / 2e3:.6g}",
            ".param " + " ".join(f"ofs{bit}={(offset_bits >> bit) & 1}" for bit in range(8)),
            ".param " + " ".join(f"gain{bit}={(gain_word >> bit) & 1}" for bit in range(5)),
            f".csparam stop_s={stop_ns * 1e-9:.6g}",
            f".csparam max_step_s={self.settings['max_step_ns'] * 1e-9:.6g}",
            f".csparam xtrtol_set={self.settings['xtrtol']}",
        ]
        if self.settings["options"]:
            lines.append(f".option {self.settings['options']}")
        return "\n".join(lines) + "\n"

    def simulate(self, inputs):
        """One run of benches/macro.sp, its operating point found without a guess.

        A guess from an earlier run's state sent Newton into true gmin or source stepping and cost
        more than it saved (Design failures). A run that fails, at its operating point or in its
        transient, fails its bench and is never repeated.
        """
        self.runs += 1
        (self.folder / "codes.txt").unlink(missing_ok=True)
        (self.folder / "run.sp").write_text(inputs)
        started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        current = float(re.search(r"(?m)^\.param ishunt=(\S+)", inputs).group(1))
        try:
            log = ngspice.run(DECK.read_text(), self.folder, "convert")
        except SimulationError:
            (self.folder / "run.failed.sp").write_text(inputs)      # the failed run's inputs, beside its deck and log
            raise
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
        self.cpu_s += spent
        counts = [re.findall(rf"(?m)^Transient {name}\s*=\s*(\d+)", log) for name in ("timepoints", "iterations")]
        if not all(counts):
            raise SimulationError("ngspice printed no time point or iteration count")
        self.points += int(counts[0][-1])
        self.iterations += int(counts[1][-1])
        print(f"run {self.runs}: ishunt {current:g} A, {spent:.1f} s CPU, {time.monotonic() - started:.1f} s",
              file=sys.stderr, flush=True)

    def table(self):
        return ngspice.read_table(self.folder / "codes.txt", OUTPUTS)

    def codes(self, current_ma, offset_word, gain_word, conversions=1, **conditions):
        """Codes of consecutive conversions, the first after a full track from the operating point."""
        stop_ns = VALID_RISE_NS + CONVERSION_CYCLES * CYCLE_NS * (conversions - 1) + code.READ_AFTER_S * 1e9 + 0.5
        self.simulate(self.inputs(current_ma, offset_word, gain_word, stop_ns, **conditions))
        table = self.table()
        vdd = conditions.get("vdd") or self.vdd
        found, _ = code.read_codes(table["time"], table["valid"], table["sign"], [table[name] for name in MAGNITUDE], vdd)
        if len(found) != conversions:
            raise code.GarbledCode(f"{len(found)} codes came out of {conversions} conversions")
        return found, table

    def conversion(self, current_ma, offset_word, gain_word, **conditions):
        """Code, held sample and residue (mV) of one conversion, read from the DAC controls and the comparator.

        The run ends before the logic takes the ninth decision, a cycle and a half before VALID.
        """
        self.simulate(self.inputs(current_ma, offset_word, gain_word, DECIDED_READ_NS + 0.3, **conditions))
        table = self.table()
        vdd = conditions.get("vdd") or self.vdd

        def level(name):
            return code.logic_level(float(np.interp(DECIDED_READ_NS * 1e-9, table["time"], table[name])), vdd)

        if table["time"][-1] < DECIDED_READ_NS * 1e-9:
            raise code.GarbledCode("the record does not reach the last decision")
        found = code.decided_code((level("dp8"), level("dn8")), (level("dp6"), level("dn6")),
                                  [level(f"dp{bit}") for bit in range(5, -1, -1)],
                                  [level(f"dn{bit}") for bit in range(5, -1, -1)], level("comp"))
        sample = code.sampled_difference(table["time"], table["topp"], table["topn"], TOP_READ_NS * 1e-9) * 1e3
        residue = code.sampled_difference(table["time"], table["topp"], table["topn"], RESIDUE_READ_NS * 1e-9) * 1e3
        return Conversion(found, sample, residue)

    def convert(self, current_ma, offset_word, gain_word, **conditions):
        return self.conversion(current_ma, offset_word, gain_word, **conditions).code

    def sign(self, current_ma, offset_word, gain_word, **conditions):
        """The first decision of a conversion alone, read from the split-MSB switching: 1 when the code is 256 or more."""
        self.simulate(self.inputs(current_ma, offset_word, gain_word, SIGN_READ_NS + 0.5, **conditions))
        table = self.table()
        return code.first_decision(table["time"], table["dp8"], table["dn8"], SIGN_READ_NS * 1e-9,
                                   conditions.get("vdd") or self.vdd)

    def sampled_mv(self, current_ma, offset_word, gain_word, conversion=0, **conditions):
        """Top-plate differential held by a conversion, in mV, read before its first decision."""
        when_ns = TOP_READ_NS + CONVERSION_CYCLES * CYCLE_NS * conversion
        self.simulate(self.inputs(current_ma, offset_word, gain_word, when_ns + 0.3, **conditions))
        table = self.table()
        return code.sampled_difference(table["time"], table["topp"], table["topn"], when_ns * 1e-9) * 1e3
