#!/usr/bin/env python3
"""Synthesises the SAR logic with Yosys to sg13g2 cells and writes build/logic_gates.sp."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE = CELLS / "spice/sg13g2_stdcell.spice"

# Cells that synthesis must leave alone
DONT_USE = ["*sdf*", "*dly*", "*fill*", "*decap*", "*antenna*", "*sighold*", "*lgcp*", "*ebufn*", "*einvn*", "*dlh*", "*dll*"]

OUTPUTS = (["sample"] + [f"dp[{i}]" for i in range(8, -1, -1)] + [f"dn[{i}]" for i in range(8, -1, -1)]
           + ["sign"] + [f"mag[{i}]" for i in range(7, -1, -1)] + ["valid", "comp_enable"])


def synthesise():
    BUILD.mkdir(exist_ok=True)
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    script = f"""
read_slang {ROOT}/rtl/kirshunt_sar.sv --top kirshunt_sar
synth -top kirshunt_sar -flatten
dfflibmap -liberty {LIBERTY} {dont_use}
abc -liberty {LIBERTY} {dont_use}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty {LIBERTY}
write_json {BUILD}/logic_gates.json
"""
    (BUILD / "logic_gates.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    with open(BUILD / "logic_gates.yosys.log", "w") as log:
        subprocess.run(["yosys", "-q", "-l", str(BUILD / "logic_gates.yosys.log.full"), "-s", str(BUILD / "logic_gates.ys")],
                       check=True, env=env, stdout=log, stderr=subprocess.STDOUT)
    return json.loads((BUILD / "logic_gates.json").read_text())


def cell_pins():
    pins = {}
    for line in SPICE.read_text().splitlines():
        match = re.match(r"\.subckt\s+(sg13g2_\w+)\s+(.*)", line, re.I)
        if match:
            pins[match[1]] = match[2].split()
    return pins


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def write(netlist):
    module = netlist["modules"]["kirshunt_sar"]
    pins = cell_pins()

    # NET NAMES
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    for name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(info["bits"]) == 1 else f"{name}[{index}]"

    def node(bit):
        if bit == "0" or bit == "1":
            raise SystemExit("constant left in the netlist; hilomap should have replaced it")
        label = names.get(bit, f"n{bit}")
        if label in ("clk", "rst_n", "comp"):
            return label.upper()
        if label in OUTPUTS:
            return "q_" + spice_name(label)
        return "w_" + spice_name(label)

    ports = ["CLK", "RST_N", "COMP", "SAMPLE"] + [f"DP{i}" for i in range(8, -1, -1)] + [f"DN{i}" for i in range(8, -1, -1)] \
        + ["SIGN"] + [f"MAG{i}" for i in range(7, -1, -1)] + ["VALID", "COMP_ENABLE", "AVDD", "AVSS"]
    lines = [f".subckt logic_gates {' '.join(ports)}", "", "* SYNTHESISED CELLS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{kind} is not in {SPICE}")
        connections = []
        for pin in pins[kind]:
            if pin == "VDD":
                connections.append("AVDD")
            elif pin == "VSS":
                connections.append("AVSS")
            else:
                bits = cell["connections"].get(pin)
                if bits is None:
                    raise SystemExit(f"{kind} pin {pin} unconnected")
                connections.append(node(bits[0]))
        lines.append(f"x{index} {' '.join(connections)} {kind}")

    lines += ["", "* OUTPUT BUFFERS"]
    for port, label in zip(ports[3:-2], OUTPUTS):
        lines.append(f"xbuf_{port.lower()} {port} q_{spice_name(label)} AVDD AVSS sg13g2_buf_1")
    lines += ["", ".ends logic_gates", ""]
    (BUILD / "logic_gates.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    write(synthesise())
    sys.exit(0)
