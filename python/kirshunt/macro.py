"""The whole macro in ngspice: a testbench deck around spice/kirshunt.sp, and conversions read from it."""

import os
import pathlib
import re
import sys
import time

from . import code, ngspice, trim
from .ngspice import ROOT, SimulationError

CYCLE_NS = 12.5
CONVERSION_CYCLES = 16
RELEASE_NS = 9.0           # reset lifts while the clock is low, as the logic expects
FIRST_EDGE_NS = 18.75      # first falling edge after the release: the sampling edge, cycle 4
SIGN_READ_NS = FIRST_EDGE_NS + CYCLE_NS + 3.0   # DP8 or DN8 has fallen after the sign decision
OUTPUTS = ["valid", "sign", *(f"mag{bit}" for bit in range(7, -1, -1))]
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)')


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


class Macro:
    """One corner and mismatch sample of the macro, converting DC inputs from an operating point.

    The header and cell netlist come from the sign-off tool where it runs the bench
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); otherwise from the named corner and the block files.
    Every conversion is a fresh run of the same deck text but for its inputs, so the
    mismatch draw of a seed is the same in each.
    """

    def __init__(self, folder, corner="tt", seed=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        given = os.environ.get("SIGNOFF_HEADER")
        if given:
            self.header = pathlib.Path(given).read_text()
            self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = ngspice.header(corner, seed)
            self.cells = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in
                                   ("divider", "cmamp", "amp", "gainnet", "dac", "comparator"))
        self.top = netlist_text(self.folder)
        self.kit_cells = kit_cells(self.top)
        self.vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", self.header)[-1])
        self.guess = ""

    def deck(self, current_ma, offset_word, gain_word, conversions=1, vrail=None, vdd=None, temp=None, ripple_mv=0.0,
             rail_step=None, sine=None, sign_only=False):
        vdd = self.vdd if vdd is None else vdd
        offset_bits = trim.offset_pins(offset_word)
        if not 0 <= gain_word <= 31:
            raise trim.TrimError(f"gain word {gain_word} is out of range")
        last_valid_ns = FIRST_EDGE_NS + CYCLE_NS * (11 + CONVERSION_CYCLES * (conversions - 1))
        # A full run ends 10 ns into the next track phase, whose state is the next run's guess.
        stop_ns = last_valid_ns + 10 if not sign_only else SIGN_READ_NS + 0.5
        outputs = ["xdut.dp8", "xdut.dn8"] if sign_only else OUTPUTS
        lines = ["* kirshunt conversion", self.header, self.kit_cells, self.cells, self.top]
        lines += [f".param vdd={vdd}"] + ([f".param vrail={vrail}"] if vrail is not None else [])
        if temp is not None:
            lines.append(f".temp {temp}")
        lines += [
            f".param ishunt={current_ma * 1e-3:.9g}",
            "vrail shp 0 {vrail}" if rail_step is None else
            f"vrail shp 0 pwl(0 {{vrail}} {rail_step[0]}n {{vrail}} {rail_step[0] + rail_step[2]}n {rail_step[1]})",
            "rshunt shp shn 0.1",
            "ipa shn 0 {ishunt}" if sine is None else
            f"ipa shn 0 dc {{ishunt}} sin({{ishunt}} {sine[0] * 1e-3:.9g} {sine[1]:.9g} {sine[2] * 1e-9:.9g} 0 0)",
            "rrailpin shp vrailpin 1",
            f"vavdd avdd_src 0 dc {{vdd}} sin({{vdd}} {ripple_mv / 2e3:.6g} 1meg 0 0 0)",
            "ravdd avdd_src avdd 0.5",
            "vvref vref_src 0 0.4",
            "rvref vref_src vref 50",
            "vvcm vcm_src 0 0.6",
            "rvcm vcm_src vcm 1k",
            "ibias avdd ibias 10u",
            f"vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {CYCLE_NS / 2 - 0.1}n {CYCLE_NS}n)",
            "rclk clk_src clk 50",
            f"vrst rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})",
        ]
        for bit in range(8):
            lines.append(f"vtofs{bit} tofs{bit} 0 {{{(offset_bits >> bit) & 1}*vdd}}")
        for bit in range(5):
            lines.append(f"vtgain{bit} tgain{bit} 0 {{{(gain_word >> bit) & 1}*vdd}}")
        lines.append("xdut shp shn vrailpin avdd 0 ibias vref vcm clk rst_n "
                     + " ".join(f"tofs{bit}" for bit in range(7, -1, -1)) + " "
                     + " ".join(f"tgain{bit}" for bit in range(4, -1, -1)) + " "
                     + "sign " + " ".join(f"mag{bit}" for bit in range(7, -1, -1)) + " valid kirshunt")
        # Operating point helpers. The bootstrap capacitors and the top plates float in DC, so a
        # 1 TOhm shunt on every node and an initial condition on each bootstrapped gate (released
        # at t = 0) make the tracking state solvable. The guess is the state at the end of the
        # last run, which is tracking again. Icarus runs once a process, so there is one analysis.
        lines += [".option rshunt=1e12",
                  *(f".ic v(xdut.xdac.xboot_{side}.{node})={{0.6 + vdd}}" for side in "pn" for node in ("gate", "ctop")),
                  self.guess]
        lines += [".save " + " ".join(f"v({name})" for name in outputs),
                  ".control", f"tran 1n {stop_ns:.6g}n", "wrnodev solution.ic",
                  "wrdata codes.txt " + " ".join(f"v({name})" for name in outputs), ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, deck, tracking=True):
        self.runs += 1
        (self.folder / "codes.txt").unlink(missing_ok=True)
        started = time.monotonic()
        # The operating point is found in one of several ways: a guess from other conditions
        # can lead Newton astray, at ss_cold the pinned bootstrap gates stop ngspice's stepping
        # while the plain tracking state converges, and at ss_hot only a firmer node shunt
        # (10 GOhm, 0.06 nA on a summing node, under 3 % of a trim step) gets there.
        pins = "\n".join(line for line in deck.splitlines() if line.startswith(".ic v(xdut.xdac"))
        plain = deck.replace(self.guess, "") if self.guess else deck
        loose = plain.replace(pins, "")
        firm = loose.replace(".option rshunt=1e12", ".option rshunt=1e10 gmin=1e-11")
        # A transient that stops on 'timestep too small' goes through with a smaller largest step.
        tries = [deck, plain, loose, firm, deck.replace("tran 1n ", "tran 0.1n "), firm.replace("tran 1n ", "tran 0.1n ")]
        for number, text in enumerate(dict.fromkeys(tries)):
            try:
                ngspice.run(text, self.folder, "convert")
                break
            except SimulationError:
                if number == len(dict.fromkeys(tries)) - 1:
                    raise
                print(f"run {self.runs}: no operating point, again another way", file=sys.stderr, flush=True)
        inputs = " ".join(re.findall(r"(?m)^\.param ishunt=(\S+)", deck))
        print(f"run {self.runs}: ishunt {inputs} A, {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
        if self.guess and not tracking:
            return
        solution = (self.folder / "solution.ic").read_text().splitlines()
        self.guess = "\n".join(line.replace(".ic ", ".nodeset ", 1) for line in solution
                               if line.startswith(".ic ") and "#" not in line)

    def codes(self, current_ma, offset_word, gain_word, conversions=1, **conditions):
        self.simulate(self.deck(current_ma, offset_word, gain_word, conversions, **conditions))
        table = ngspice.read_table(self.folder / "codes.txt", OUTPUTS)
        vdd = conditions.get("vdd") or self.vdd
        found, _ = code.read_codes(table["time"], table["valid"], table["sign"], [table[f"mag{bit}"] for bit in range(7, -1, -1)], vdd)
        if len(found) != conversions:
            raise code.GarbledCode(f"{len(found)} codes came out of {conversions} conversions")
        return found, table

    def convert(self, current_ma, offset_word, gain_word, **conditions):
        return self.codes(current_ma, offset_word, gain_word, 1, **conditions)[0][0]

    def sign(self, current_ma, offset_word, gain_word, **conditions):
        """The first decision of a conversion alone, read from the split-MSB switching: 1 when the code is 256 or more."""
        self.simulate(self.deck(current_ma, offset_word, gain_word, sign_only=True, **conditions), tracking=False)
        table = ngspice.read_table(self.folder / "codes.txt", ["dp8", "dn8"])
        return code.first_decision(table["time"], table["dp8"], table["dn8"], SIGN_READ_NS * 1e-9,
                                   conditions.get("vdd") or self.vdd)
