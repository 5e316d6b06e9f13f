"""ngspice runs for the project's command benches."""

import contextlib
import fcntl
import math
import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice runs a bench keeps going side by side, each on one thread
WORKERS = int(os.environ.get("KETZO_WORKERS", "3"))

# Every ngspice run with the kit's models holds about 1.05 GB, and the kicked-ring deck held 1.6 GB
# until it saved only the vectors it writes (about 1.1 GB since). In the CI run of ccf69fa, 25 runs
# of all the benches together filled the machine's 24 GB and the kernel killed two
# (doc/failures/ci-memory.md). The runs of all benches of a checkout share one slot for each core,
# and no more than one for each 1.7 GB, the largest deck's memory with room, so that they neither
# fill the memory, which has no swap, nor crowd the cores.
SLOT_BYTES = 1.7e9
SLOT_POLL = 1.0
SLOT_LOOKS = 10800

# A transient is bounded by a count of accepted time points, which a loaded machine does not move,
# rather than by a deadline. The decks' time points came to 1.00 to 1.05 times stop / largest step
# (every transient deck of the CI run of a9cf605 that wrote its wave), so twice that, and a
# thousand more for the breakpoints of a short deck, stops only a run whose step has collapsed.
POINT_FACTOR = 2
POINT_SLACK = 1000

# Lines that make a run worthless
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|could not find a valid modelname|"
                    r"too (few|many) parameters", re.I | re.M)
# ngspice's note that `stop after` ended a transient short of its stop time
_INTERRUPTED = re.compile(r"simulation interrupted", re.I)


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
        self.fallbacks, self.stepped, self.stepped_seconds = 0, 0, 0.0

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


def cores():
    return len(os.sched_getaffinity(0))


def slot_count(memory=None, count=None):
    """One slot for each core (count, or this machine's), and no more than one for each SLOT_BYTES of memory."""
    memory = memory_bytes() if memory is None else memory
    return max(1, min(cores() if count is None else count, int(memory // SLOT_BYTES)))


@contextlib.contextmanager
def slot(folder=None, count=None, looks=SLOT_LOOKS):
    """Hold one of the checkout's ngspice slots (a file lock under build/slots) while the block runs.

    The slots are looked over up to looks times, SLOT_POLL seconds apart. The kernel frees a lock
    whose process has ended, so a killed bench leaves no slot taken.
    """
    folder = Path(folder or os.environ.get("KETZO_SLOTS") or ROOT / "build" / "slots")
    folder.mkdir(parents=True, exist_ok=True)
    count = slot_count() if count is None else count
    for look in range(looks):
        if look:
            time.sleep(SLOT_POLL)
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
    raise SimulationError(f"no ngspice slot of {count} came free in {looks} looks")


# Count bounds

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_TRAN = re.compile(r"^(\s*)\.?tran\s+(.*)$", re.I)
_RUN = re.compile(r"^(\s*)run\s*$", re.I)


def spice_number(text):
    """A SPICE number with its scale, such as 20p, 1.5meg or 3ns."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"{text!r} is not a number")
    return float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)


def tran_points(arguments):
    """The count of accepted time points that bounds one transient, from the fields after tran."""
    fields = [field for field in arguments.split() if "=" not in field and field.lower() != "uic"]
    if len(fields) < 2:
        raise SimulationError(f"a transient with no stop time: tran {arguments}")
    step, stop = spice_number(fields[0]), spice_number(fields[1])
    largest = spice_number(fields[3]) if len(fields) > 3 else min(step, stop / 50)
    if not (step > 0 and stop > 0 and largest > 0):
        raise SimulationError(f"a transient whose steps are not positive: tran {arguments}")
    return math.ceil(POINT_FACTOR * stop / largest - 1e-6) + POINT_SLACK


def own_bound(deck):
    """Whether the deck sets its own `stop after`, and so stops and resumes its transient itself."""
    return bool(re.search(r"^\s*stop\s+after\b", deck, re.I | re.M))


def bounded(deck, points=None):
    """(deck with `stop after N` before each transient command, N), or (deck, None) with no transient.

    N is points, or else the largest tran_points over the deck's transients. A .tran card is bounded
    before the `run` of the .control block. A deck that sets its own `stop after` is left as it is;
    a transient that can't be bounded raises.
    """
    lines = deck.splitlines()
    cards = [_TRAN.match(line) for line in lines]
    arguments = [card[2] for card in cards if card]
    if not arguments:
        return deck, None
    if points is None:
        points = max(tran_points(text) for text in arguments)
    if not int(points) >= 1:
        raise SimulationError(f"a count of {points} time points bounds no transient")
    if own_bound(deck):
        return deck, points

    inside, placed, out = False, 0, []
    for line, card in zip(lines, cards):
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            inside = True
        elif stripped.startswith(".endc"):
            inside = False
        elif inside and ((card and not stripped.startswith(".")) or _RUN.match(line)):
            out.append(f"{(card or _RUN.match(line))[1]}stop after {int(points)}")
            placed += 1
        out.append(line)
    if not placed:
        raise SimulationError("a transient deck with no tran or run command in a .control block can't be "
                              "bounded by a count of time points")
    return "\n".join(out) + ("\n" if deck.endswith("\n") else ""), int(points)


def _start(path, folder, environment):
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def _ngspice(path, folder, environment):
    """Run one deck in a slot: (exit code, CPU seconds, output, seconds from start to each stepped operating point)."""
    with slot():
        began = time.monotonic()
        process = _start(path, folder, environment)
        lines, stepped = [], []
        for raw in process.stdout:
            line = raw.decode(errors="replace")
            lines.append(line)
            if _STEPPED.search(line):
                stepped.append(time.monotonic() - began)
        code, cpu = reap(process)
    return code, cpu, "".join(lines), stepped


def problem(deck, points, output, code):
    """Why a run's output can't be used, or None: its count met, its exit code or an error it printed.

    deck is the deck as the bench wrote it, before bounded, because a deck that sets its own
    `stop after` stops and resumes on purpose and its bench checks the count it reached.
    """
    if _INTERRUPTED.search(output) and not own_bound(deck):
        return f"the transient met its count of {points} time points"
    bad = [line.strip() for line in output.splitlines() if _FATAL.search(line)]
    if code != 0 or bad:
        killed = " (killed by a signal, such as the kernel's when memory runs out)" if code < 0 else ""
        return f"exit {code}{killed}; {bad[:3]}"
    return None


def reap(process):
    """(exit code, CPU seconds) of an ngspice process, waited for here so that its own usage is read."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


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


def run(deck, folder, name, points=None):
    """Write deck (a whole ngspice deck, title first) to folder/name.sp, run it, and return the log text.

    Each transient stops after points accepted time points (see bounded), and a run that meets its
    count raises, as does one that exits badly or prints an error. A deck that sets its own
    `stop after` stops and resumes on purpose, so its bench checks the count it reached. The run's
    CPU time is printed.
    """
    folder, environment = _prepare(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text, points = bounded(deck, points)
    print(f"running {path.name} in {folder}", flush=True)
    path.write_text(text)
    code, cpu, output, stepped = _ngspice(path, folder, environment)
    log.write_text(output)
    print(f"deck {name}: ngspice CPU {cpu:.1f} s", flush=True)
    count_operating_points(name, output, stepped)
    reason = problem(deck, points, output, code)
    if reason:
        raise SimulationError(f"{path}: {reason}; see {log}")
    return output


def race(decks, folder, points=None):
    """Run (name, deck) pairs side by side and return (name, log) of the first that ends cleanly.

    The others are stopped then. A deck that ends with an error, or meets its count of time points
    (see bounded), drops out of the race, and the race fails when every deck has dropped out.
    """
    folder, environment = _prepare(folder)
    lock = threading.Condition()
    processes, results, stopped = {}, {}, []

    def one(name, text):
        try:
            clean, output = attempt(name, text)
        except (OSError, SimulationError) as error:
            print(f"{name}: {error}", flush=True)
            clean, output = False, ""
        with lock:
            results[name] = (clean, output)
            lock.notify_all()

    def attempt(name, deck):
        path = folder / f"{name}.sp"
        text, count = bounded(deck, points)
        path.write_text(text)
        print(f"running {path.name} in {folder}", flush=True)
        with slot():
            with lock:
                if stopped:
                    return False, ""
                process = _start(path, folder, environment)
                processes[name] = process
            output = process.stdout.read().decode(errors="replace")
            code, cpu = reap(process)
        (folder / f"{name}.log").write_text(output)
        print(f"deck {name}: ngspice CPU {cpu:.1f} s", flush=True)
        reason = problem(deck, count, output, code)
        if reason:
            print(f"{name}: {reason}", flush=True)
        return reason is None, output

    threads = [threading.Thread(target=one, args=deck, daemon=True) for deck in decks]
    for thread in threads:
        thread.start()

    # wait for a clean end or every deck's end
    def decided():
        return any(results.get(name, (False,))[0] for name, _ in decks) or len(results) == len(decks)

    with lock:
        lock.wait_for(decided)
        winner = next((name for name, _ in decks if results.get(name, (False,))[0]), None)
        stopped.append(True)
        for process in processes.values():
            if process.returncode is None:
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
