import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

from .ngspice import ROOT

SOURCES = [ROOT / "rtl" / "kirshunt_sar.sv", ROOT / "model" / "kirshunt_model.sv"]
BENCHES = {
    "failures": ROOT / "tests" / "kirshunt_logic_tb.sv",
    "reset_unknowns": ROOT / "tests" / "kirshunt_reset_tb.sv",
}
TIME_LIMIT_S = 600
RUN_ERROR = re.compile(r"^\s*(ERROR|FATAL):", re.M)


class LogicError(RuntimeError):
    """A testbench did not compile, did not finish, or left no clean count."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def read_count(text, name):
    """The single 'name = N' line of a testbench log, N a whole number."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.M)
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"garbled count '{name} ={lines[0]}'")
    return int(value)


def execute(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran over {TIME_LIMIT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, name, bench):
    """Compile and run one testbench in Icarus, and return its count."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench.stem}.vvp"
    image.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(bench)],
            folder / f"{bench.stem}_compile.log")
    log = folder / f"{bench.stem}.log"
    text = execute(["vvp", "-n", str(image)], log)
    if RUN_ERROR.search(text):
        raise LogicError(f"simulator error, see {log}")
    if "$finish called" not in text:
        raise LogicError(f"{bench.name} did not reach its end")
    return read_count(text, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.logic")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "logic")

    status = 0
    for name, bench in BENCHES.items():
        try:
            count = simulate(folder, name, bench)
        except LogicError as error:
            say(f"logic: {bench.name}: {error}")
            status = 1
            continue
        print(f"{name} = {count}", flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"logic: {usage.ru_utime + usage.ru_stime:.1f} s of Icarus CPU, logs in {folder}")
    return status


if __name__ == "__main__":
    sys.exit(main())
