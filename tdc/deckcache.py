"""Results of block decks, kept by the circuit that each deck simulates.

Several runs simulate the same block deck on the same circuit: the convert bench's
five inputs at a corner share their block figures, and the trim and model benches
run the same CCO-pair batch on the same mismatch sample. A deck's key is what
ngspice reads: its own lines, the lines of the files that it includes, and the
subcircuits that it reaches, each without comments. Folder names, subcircuits that
no instance reaches and the converter's input parameter, which no block deck reads,
are left out, so two runs of one circuit share a key and a change to anything that
the simulation reads gives a new one. The first run of a key simulates it and keeps
every file that the simulation wrote; a run of the same key waits for it and links
those files into its own folder.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from tdc.blocks.common import _logical_lines as _lines, call_words

ROOT = Path(__file__).resolve().parents[1]
# the parameter that signoff sets for each input of the convert bench
INPUT_PARAMETERS = ("tin",)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def _assigns(parameter):
    return re.compile(rf"^\.param\s+{parameter}\s*=", re.IGNORECASE)


class CacheError(RuntimeError):
    pass


def folder():
    """Where the kept results lie: DECK_CACHE, else build/deck_cache in the project."""
    text = os.environ.get("DECK_CACHE", "").strip()
    return Path(text) if text else ROOT / "build" / "deck_cache"


def _split(lines):
    """(lines outside any subcircuit, {name: lines of its first definition})."""
    outside, subckts = [], {}
    name = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CacheError(f"subcircuit without a name: {line}")
            name = words[1].lower()
            body = [line]
            continue
        if name is not None:
            body.append(line)
            if head == ".ends":
                # ngspice keeps the first definition and ignores the others
                subckts.setdefault(name, body)
                name = None
            continue
        outside.append(line)
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return outside, subckts


def _called(lines):
    """Subcircuit names that the X lines among lines call."""
    names = set()
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x"):
            positional = call_words(words)
            if positional:
                names.add(positional[-1])
    return names


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise CacheError(f"included file {path} cannot be read: {error}") from error


def _kit_file(path):
    """A file of the process kit, which stays the same on one machine."""
    kit = os.environ.get("PDK_ROOT", "").strip()
    text = str(path)
    return (bool(kit) and text.startswith(kit.rstrip("/") + "/")) or "/libs.tech/" in text


def _gather(text, base, seen):
    """Lines of text with each project include replaced by the lines it holds.

    Includes of the kit's model files stay as lines: the kit is the machine's.
    """
    lines = []
    for line in _lines(text):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1))
        if not path.is_absolute():
            path = Path(base) / path
        if _kit_file(path):
            lines.append(line)
            continue
        content = _read(path)
        resolved = path.resolve()
        if resolved in seen:
            continue
        seen.add(resolved)
        lines.extend(_gather(content, path.parent, seen))
    return lines


@lru_cache(maxsize=1)
def _simulator():
    """ngspice's version line, so that kept results never outlive the simulator."""
    try:
        proc = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CacheError(f"ngspice cannot be asked its version: {error}") from error
    lines = [line for line in proc.stdout.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise CacheError("ngspice printed no version")
    return lines[0].strip()


def key(deck, spiceinit="", simulator=None):
    """The key of the deck file deck, run with the given .spiceinit text."""
    deck = Path(deck)
    lines = _gather(deck.read_text(), deck.parent, set())
    outside, subckts = _split(lines)
    # every subcircuit that the top level reaches, through any depth
    reached, todo = set(), _called(outside)
    while todo:
        name = todo.pop()
        if name in reached or name not in subckts:
            continue
        reached.add(name)
        todo |= _called(subckts[name][1:])
    kept = outside + [line for name in sorted(reached) for line in subckts[name]]
    for parameter in INPUT_PARAMETERS:
        assigns = _assigns(parameter)
        reads = re.compile(rf"\b{parameter}\b", re.IGNORECASE)
        others = [line for line in kept if not assigns.match(line)]
        if not any(reads.search(line) for line in others):
            kept = others
    digest = hashlib.sha256()
    for part in [simulator if simulator is not None else _simulator(), *_lines(spiceinit),
                 *kept]:
        digest.update(part.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def _files(work):
    return {path.name: path.stat().st_mtime_ns for path in Path(work).iterdir()
            if path.is_file()}


def _place(source, target):
    """Hard-link source to target (a copy where links fail)."""
    if target.exists():
        target.unlink()
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


def run(deck, work, simulate, spiceinit="", store=None):
    """Run simulate(), or place the kept files of the same deck in work.

    simulate writes its files into work. Returns (simulate's result, or the kept log
    text where it did not run, and True where the kept files were used).
    """
    work = Path(work)
    store = Path(store) if store else folder()
    name = key(deck, spiceinit)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / name
    log_name = Path(deck).stem + ".log"
    with open(store / f"{name}.lock", "w") as lock:
        # a run of the same deck elsewhere finishes first
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = entry / "done"
        if done.is_file():
            kept = [line for line in done.read_text().splitlines() if line]
            if log_name not in kept or any(not (entry / f).is_file() for f in kept):
                raise CacheError(f"kept results {entry} lack files that they list")
            for file in kept:
                _place(entry / file, work / file)
            return (work / log_name).read_text(), True
        before = _files(work)
        result = simulate()
        written = sorted(f for f, stamp in _files(work).items()
                         if before.get(f) != stamp and f != Path(deck).name)
        if log_name not in written:
            raise CacheError(f"the run of {deck} wrote no {log_name}")
        partial = store / f"{name}.partial"
        if partial.exists():
            shutil.rmtree(partial)
        partial.mkdir()
        for file in written:
            _place(work / file, partial / file)
        (partial / "done").write_text("\n".join(written) + "\n")
        if entry.exists():
            shutil.rmtree(entry)
        partial.rename(entry)
        return result, False


def claim(label, store=None):
    """A lock on label if no other run holds it (else None); close it to let go."""
    store = Path(store) if store else folder()
    store.mkdir(parents=True, exist_ok=True)
    handle = open(store / f"claim-{label}.lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def corner_label(env):
    """A label for the circuit of a run at one corner and sample, whatever its input."""
    text = Path(env["SIGNOFF_HEADER"]).read_text() + Path(env["SIGNOFF_NETLIST"]).read_text()
    lines = []
    for line in _lines(text):
        if any(_assigns(p).match(line) for p in INPUT_PARAMETERS):
            continue
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:24]
