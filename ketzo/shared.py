"""Decks that several benches of one build run alike, run once.

The vco, model and loop benches measure the same oscillator points, servo steps, pump and filter
at each corner, and the loop bench's settling run is the one the model bench makes to check the
model. A deck run with outputs named goes through a store under build/decks, keyed by what the
simulation reads: the deck's text with its own folder and output names taken out, the corner's
header, and the text of every subcircuit that the deck reaches in the bench's cells. The first
bench to ask for a key claims it and runs the deck; a bench that asks while it runs waits for it;
a bench that asks later copies its log and outputs. A deck that failed fails every bench that
asks for it.

A claim whose process is gone is taken over. `make signoff` empties the store before it starts.
"""

import hashlib
import os
import re
import shutil
import time
from pathlib import Path

STORE_ENV = "KETZO_DECK_STORE"
POLL = 2.0
TAKEOVERS = 3

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*", re.I | re.M | re.S)


class StoreError(RuntimeError):
    """The store can't give a run's results: its run failed there, or never ended."""


def store(root):
    return Path(os.environ.get(STORE_ENV) or Path(root) / "build" / "decks")


def subcircuits(text):
    """{name: text} of every .subckt of a netlist, names in lower case."""
    return {match[1].lower(): match[0] for match in _SUBCKT.finditer(text)}


def instance_lines(text):
    """Each X instance of a deck or subcircuit as one line, with its + continuations joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    return [line for line in joined.splitlines() if re.match(r"\s*x", line, re.I)]


def reached(deck, cells):
    """Names of the subcircuits of cells that the deck's instances reach, in sorted order."""
    found, todo = set(), [deck]
    # the deck, then each subcircuit once, then the check that nothing is left
    for _ in range(len(cells) + 2):
        if not todo:
            break
        text = todo.pop()
        for line in instance_lines(text):
            for word in line.split()[1:]:
                name = word.lower()
                if name in cells and name not in found:
                    found.add(name)
                    todo.append(cells[name])
    else:
        raise StoreError("the subcircuits reach more levels than there are subcircuits")
    return sorted(found)


def key(deck, folder, outputs, header, netlist):
    """The store key of a deck run in folder that writes outputs (names relative to folder)."""
    text = deck
    for index, output in enumerate(outputs):
        text = text.replace(str(Path(folder) / output), f"<output{index}>").replace(output, f"<output{index}>")
    text = text.replace(str(folder), "<folder>")
    text = text.replace(str(header), "<header>").replace(str(netlist), "<netlist>")
    cells = subcircuits(Path(netlist).read_text())
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(b"\0header\0" + Path(header).read_bytes())
    for name in reached(text, cells):
        digest.update(b"\0cell\0" + cells[name].encode())
    return digest.hexdigest()[:32]


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _claim(entry):
    """True when this process now owns entry; False when another live process does."""
    entry.mkdir(parents=True, exist_ok=True)
    claim = entry / "claim"
    for _ in range(TAKEOVERS):
        try:
            descriptor = os.open(claim, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            try:
                pid = int(claim.read_text() or "0")
            except (OSError, ValueError):
                pid = 0
            # a claim that is still being written has no pid yet
            if pid and not _alive(pid) and not (entry / "done").exists() and not (entry / "failed").exists():
                claim.unlink(missing_ok=True)
                continue
            return False
        with os.fdopen(descriptor, "w") as stream:
            stream.write(str(os.getpid()))
        return True
    return False


def _copy_out(entry, folder, outputs, name):
    for index, output in enumerate(outputs):
        source = entry / f"output{index}"
        if not source.exists():
            raise StoreError(f"{name}: the store's run at {entry} has no output {output}")
        shutil.copyfile(source, Path(folder) / output)
    return (entry / "log").read_text()


def run(simulate, deck, folder, name, outputs, header, netlist, minutes, root):
    """The log of the deck, from the store or from simulate() (which writes outputs and returns its log).

    Returns (log, how) with how one of "ran", "waited" or "copied".
    """
    entry = store(root) / key(deck, folder, outputs, header, netlist)
    waited = False
    for _ in range(int(minutes * 60 / POLL) + 1):
        if (entry / "done").exists():
            return _copy_out(entry, folder, outputs, name), "waited" if waited else "copied"
        if (entry / "failed").exists():
            raise StoreError(f"{name}: the same deck failed in another bench: {(entry / 'failed').read_text()}")
        if _claim(entry):
            try:
                log = simulate()
                for index, output in enumerate(outputs):
                    shutil.copyfile(Path(folder) / output, entry / f"output{index}")
            except Exception as error:
                (entry / "failed").write_text(str(error))
                raise
            (entry / "deck.sp").write_text(deck)
            (entry / "log").write_text(log)
            draft = entry / f"done.{os.getpid()}"
            draft.write_text(name)
            draft.replace(entry / "done")
            return log, "ran"
        waited = True
        time.sleep(POLL)
    raise StoreError(f"{name}: the run of the same deck by another bench had not ended in {minutes:g} minutes")
