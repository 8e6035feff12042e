"""ngspice runs: the corner header, the start-up file and the batch run with its error checks."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "kirshunt.limits.toml"
CONFIG = ROOT / "signoff" / "kirshunt.toml"
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|source stepping failed", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or left out something that a figure needs."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / MODEL_FOLDER).is_dir():
        raise SimulationError("PDK_ROOT does not hold the SG13G2 ngspice models")
    return pathlib.Path(root)


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner_name, seed=None, temp=None):
    """Model lines, seed, temperature and parameters of a named corner, as the sign-off tool writes them."""
    try:
        corner = corners()[corner_name]
    except KeyError:
        raise SimulationError(f"no corner named {corner_name}") from None
    folder = pdk_root() / MODEL_FOLDER
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{corner.get('res', 'typ')}{end}",
                "CAP": f"cap_{corner.get('cap', 'typ')}{end}", "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines += [f".option seed={seed or 1} {options}".rstrip(), f".temp {corner['temp'] if temp is None else temp}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def environment(folder):
    """A start-up file for the kit's compact models, and the variables that point ngspice at it."""
    if "SPICE_USERINIT_DIR" in os.environ and os.environ.get("SIGNOFF_HEADER"):
        return dict(os.environ)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit's OSDI models are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")


def run(deck_text, folder, name="run"):
    """Run a deck in batch mode and return its log; any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder), capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or (found := ERROR.search(log)):
        line = ERROR.search(log)
        (folder / f"{name}.failed.log").write_text(log)      # kept for the failure's cause, the next run overwrites name.log
        (folder / f"{name}.failed.sp").write_text(deck_text)
        raise SimulationError(f"ngspice failed on {deck}: {line.group(0).strip() if line else f'exit {done.returncode}'}; see {name}.log")
    return log


def read_table(path, names):
    """Columns of a wrdata file (time and value pairs), one array each, time first."""
    import numpy as np

    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {2 * len(names)}")
    return {"time": data[:, 0], **{name: data[:, 2 * index + 1] for index, name in enumerate(names)}}
