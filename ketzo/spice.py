"""ngspice runs for the project's command benches."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import shared

ROOT = Path(__file__).resolve().parent.parent

# ngspice runs a bench keeps going side by side, each on one thread
WORKERS = int(os.environ.get("KETZO_WORKERS", "3"))

# Every ngspice run with the kit's models holds about 1.05 GB, and the kicked-ring deck 1.6 GB. In
# the CI run of ccf69fa, 25 runs of all the benches together filled the machine's 24 GB and the
# kernel killed two (doc/failures/ci-memory.md), so the runs of all benches of a checkout share
# one slot each per 1.5 GB of the machine's memory.
SLOT_BYTES = 1.5e9
SLOT_POLL = 1.0
SLOT_WAIT_MINUTES = 180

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


# ngspice's notes on how an operating point was found
_FALLBACK = "Transient op started"
_STEPPED = re.compile(r"(gmin|source) stepping completed", re.I)


class Tally:
    """Operating points of a bench's runs that fell back or stepped, and the seconds the stepped ones took."""

    def __init__(self):
        self.lock = threading.Lock()
        self.fallbacks, self.stepped, self.stepped_seconds, self.shared = 0, 0, 0.0, 0

    def share(self):
        with self.lock:
            self.shared += 1

    def add(self, name, fallbacks, stepped, seconds):
        with self.lock:
            self.fallbacks += fallbacks
            self.stepped += stepped
            self.stepped_seconds += seconds
        if fallbacks:
            print(f"{name}: {fallbacks} operating point(s) fell back to the transient one", flush=True)

    def report(self):
        """Print the tally and the ngspice CPU time of every run this process waited for."""
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"op_fallbacks = {self.fallbacks}")
        print(f"op_stepped = {self.stepped}")
        print(f"op_stepped_s = {self.stepped_seconds:.1f}")
        print(f"shared_runs = {self.shared}")
        print(f"ngspice_cpu_s = {children.ru_utime + children.ru_stime:.1f}", flush=True)


TALLY = Tally()


def memory_bytes(meminfo="/proc/meminfo"):
    """The machine's memory from MemTotal."""
    try:
        text = Path(meminfo).read_text()
    except OSError as error:
        raise SimulationError(f"{meminfo} can't be read: {error}") from None
    match = re.search(r"^MemTotal:\s+(\d+)\s+kB", text, re.M)
    if not match:
        raise SimulationError(f"{meminfo} gives no MemTotal")
    return int(match[1]) * 1024


def slot_count(memory=None):
    return max(1, int((memory_bytes() if memory is None else memory) // SLOT_BYTES))


@contextlib.contextmanager
def slot(folder=None, count=None, minutes=SLOT_WAIT_MINUTES):
    """Hold one of the checkout's ngspice slots (a file lock under build/slots) while the block runs.

    The kernel frees a lock whose process has ended, so a killed bench leaves no slot taken.
    """
    folder = Path(folder or os.environ.get("KETZO_SLOTS") or ROOT / "build" / "slots")
    folder.mkdir(parents=True, exist_ok=True)
    count = slot_count() if count is None else count
    for _ in range(int(minutes * 60 / SLOT_POLL) + 1):
        for index in range(count):
            stream = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(stream, fcntl.LOCK_UN)
                stream.close()
            return
        time.sleep(SLOT_POLL)
    raise SimulationError(f"no ngspice slot of {count} came free in {minutes:g} minutes")


def _ngspice(path, folder, environment, minutes):
    """Run one deck in a slot, within minutes of the slot's start.

    Returns (exit code, output, seconds from start to each stepped operating point's end).
    """
    with slot():
        return _ngspice_now(path, folder, environment, time.monotonic() + minutes * 60)


def _ngspice_now(path, folder, environment, deadline):
    began = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    timer = threading.Timer(max(1.0, deadline - time.monotonic()), process.kill)
    timer.start()
    lines, stepped = [], []
    try:
        for raw in process.stdout:
            line = raw.decode(errors="replace")
            lines.append(line)
            if _STEPPED.search(line):
                stepped.append(time.monotonic() - began)
        process.wait()
    finally:
        timer.cancel()
    if time.monotonic() >= deadline:
        raise SimulationError(f"{path} had not finished in its time")
    return process.returncode, "".join(lines), stepped


def count_operating_points(name, text, stepped_seconds=()):
    """Add a run's fallbacks and stepped operating points, read from its log, to TALLY.

    An operating point that stepped ends in one "stepping completed" note, and one that fell back
    in a "Transient op started" note, whatever it tried before.
    """
    lines = text.splitlines()
    fallbacks = sum(_FALLBACK in line for line in lines)
    stepped = sum(bool(_STEPPED.search(line)) for line in lines)
    TALLY.add(name, fallbacks, stepped, sum(stepped_seconds))


def _prepare(folder):
    """The run folder made, with its .spiceinit, and the environment of an ngspice run there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        # Write it whole under another name first, because runs started side by side read it at once.
        draft = folder / f".spiceinit.{threading.get_ident()}"
        draft.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        draft.replace(init)
    return folder, os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


def run(deck, folder, name, minutes=30, outputs=None):
    """Write deck (a whole ngspice deck, title first) to folder/name.sp, run it, and return the log text.

    With outputs, the names (relative to folder) of the files the deck writes, the run goes through
    the build's deck store (ketzo.shared): a deck that another bench of the build runs alike is
    run once, and its log and outputs are copied here.
    """
    folder, environment = _prepare(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"

    def simulate():
        print(f"running {path.name} in {folder}", flush=True)
        path.write_text(deck)
        code, text, stepped = _ngspice(path, folder, environment, minutes)
        log.write_text(text)
        count_operating_points(name, text, stepped)
        bad = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
        if code != 0 or bad:
            killed = " (killed by a signal, such as the kernel's when memory runs out)" if code < 0 else ""
            raise SimulationError(f"{path}: exit {code}{killed}; {bad[:3]}; see {log}")
        return text

    if outputs is None:
        return simulate()
    try:
        # another bench's run of the deck may wait for a slot before its own minutes begin
        text, how = shared.run(simulate, deck, folder, name, list(outputs), header(), netlist(),
                               minutes + SLOT_WAIT_MINUTES, ROOT)
    except shared.StoreError as error:
        raise SimulationError(str(error)) from None
    if how != "ran":
        path.write_text(deck)
        log.write_text(text)
        count_operating_points(name, text)
        TALLY.share()
        print(f"{name}: {how} the run of the same deck by another bench", flush=True)
    return text


def race(decks, folder, minutes=30):
    """Run (name, deck) pairs side by side and return (name, log) of the first that ends cleanly.

    The others are stopped then. A deck that ends with an error drops out of the race, and the race
    fails when every deck has dropped out or minutes have passed.
    """
    folder, environment = _prepare(folder)
    lock = threading.Condition()
    processes, results, stopped = {}, {}, []

    def one(name, text):
        path = folder / f"{name}.sp"
        path.write_text(text)
        print(f"running {path.name} in {folder}", flush=True)
        with slot():
            with lock:
                if stopped:
                    results[name] = (False, "")
                    lock.notify_all()
                    return
                process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
                processes[name] = process
            output = process.communicate()[0].decode(errors="replace")
        (folder / f"{name}.log").write_text(output)
        clean = process.returncode == 0 and not any(_FATAL.search(line) for line in output.splitlines())
        with lock:
            results[name] = (clean, output)
            lock.notify_all()

    threads = [threading.Thread(target=one, args=deck, daemon=True) for deck in decks]
    for thread in threads:
        thread.start()

    # wait in steps of a few seconds for a clean end, every deck's end or the time limit
    winner = None
    with lock:
        for _ in range(int(minutes * 60 / 2) + 1):
            winner = next((name for name, _ in decks if results.get(name, (False,))[0]), None)
            if winner or len(results) == len(decks):
                break
            lock.wait(2.0)
        stopped.append(True)
        for process in processes.values():
            if process.poll() is None:
                process.kill()
    for thread in threads:
        thread.join()
    if winner is None:
        raise SimulationError(f"no deck of {', '.join(name for name, _ in decks)} ended cleanly in {folder}")
    print(f"{winner}.sp ended first", flush=True)
    count_operating_points(winner, results[winner][1])
    return winner, results[winner][1]


def each(work, items, workers=WORKERS):
    """[work(item) for item in items], with up to workers of them running at once.

    The first error is raised once every item has ended.
    """
    items = list(items)
    if len(items) < 2 or workers < 2:
        return [work(item) for item in items]
    with ThreadPoolExecutor(min(workers, len(items))) as pool:
        futures = [pool.submit(work, item) for item in items]
    return [future.result() for future in futures]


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
