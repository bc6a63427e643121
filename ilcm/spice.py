"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def context():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def values(text):
    """{name: value} of the 'name = number' lines, the last one of each name winning."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    for name in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*failed\s*$", text):
        found.pop(name.lower(), None)
    return found


def check_log(text, returncode=0):
    """Raise on any line that makes a run worthless."""
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if bad:
        raise SimulationError(f"ngspice: {bad[0][:200]}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")


def run(name, body, folder, header, netlist, includes=(), wants=(), minutes=30):
    """Run one deck in folder and return its printed values; every name in wants must be among them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=minutes * 60)
    text = log.read_text(errors="replace")
    check_log(text, done.returncode)
    found = values(text)
    absent = [want for want in wants if want.lower() not in found]
    if absent:
        raise SimulationError(f"{name}: no value for {', '.join(absent)}; see {log}")
    return found
