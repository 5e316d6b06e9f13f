"""ngspice runs for the project's command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines that make a run worthless
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|could not find a valid modelname|"
                    r"too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error, so its output can't be used."""


def header():
    """The corner's models and parameters, as signoff wrote them."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set to a file; run this bench through signoff")
    return Path(path)


def netlist():
    """The cells of the bench, as signoff wrote them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set to a file; run this bench through signoff")
    return Path(path)


def run_folder(name):
    """A folder of this run's own, under $SIGNOFF_DIR."""
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "")


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number") from None


def run(deck, folder, name, minutes=30):
    """Write deck (a whole ngspice deck, title first) to folder/name.sp, run it, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    print(f"running {path.name} in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {done.returncode}; {bad[:3]}; see {log}")
    return text


def measures(text):
    """{name: value} of the '.meas' results in a log. A failed measure raises."""
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*=\s*failed", line, re.I) or re.search(r"meas.*failed", line, re.I):
            raise SimulationError(f"a measure failed: {line.strip()}")
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found
