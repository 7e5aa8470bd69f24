"""Characterisations kept in build/characterised, one entry a key, so that the benches of a tree make each once."""

import fcntl
import hashlib
import json
import os
import pickle
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from bigslope import characterise as characterisation
from bigslope import spice

STORE = spice.ROOT / "build" / "characterised"
SOURCES = ("bigslope/**/*.py", "circuits/*.sp", "channel/*.sp", "rtl/pvt_map.sv", "signoff/bigslope.limits.toml")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNER_FIELDS = ("name", "process", "vdd", "vddq", "temp", "seed")
RESULT = "result.pickle"
MARKER = "done.json"
RECORD = "store.txt"
INCLUDED = re.compile(r"^\s*(?:\.lib|\.include|osdi)\s+[\"']?([^\s\"']+)", re.I | re.M)


class StoreError(characterisation.CharacteriseError):
    """A store entry that can't be read, or an input of the key that can't be found."""


@dataclass
class Found:
    params: dict
    entry: Path
    made: bool
    waited_s: float = 0.0

    @property
    def origin(self):
        return "characterised in this run" if self.made else f"read from the store, {shown(self.entry)}"


class Kept:
    """The corner as its store entry holds it. The header and netlist are copies in the entry, so the entry's
    decks stay readable after signoff empties the bench's run folder."""

    def __init__(self, corner, texts, entry):
        entry = Path(entry)
        self.header = entry / "header.spice"
        self.netlist = entry / "cells.spice"
        self.header.write_text(texts["header"])
        self.netlist.write_text(texts["netlist"])
        self.folder = entry
        for name in CORNER_FIELDS:
            setattr(self, name, getattr(corner, name))


# KEY

def deck_text(text):
    """A deck's text without its whole-line comments. signoff titles each bench's netlist with the bench's own
    name, and ngspice ignores the line, so it must not split the lane's key from bench model's."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def inputs(corner, home=None):
    """The texts that the decks take in: header, netlist and the .spiceinit that ngspice reads from $HOME, where
    signoff puts its simulator options and compiled models."""
    spiceinit = Path(os.path.expanduser("~") if home is None else home) / ".spiceinit"
    try:
        return {"header": Path(corner.header).read_text(), "netlist": Path(corner.netlist).read_text(),
                "spiceinit": spiceinit.read_text() if spiceinit.is_file() else ""}
    except OSError as error:
        raise StoreError(f"can't read the corner's decks: {error}") from None


def source_files(root):
    root = Path(root)
    found = {path for pattern in SOURCES for path in root.glob(pattern) if path.is_file()
             and "__pycache__" not in path.parts}
    if not any(path.suffix == ".py" for path in found):
        raise StoreError(f"no package source under {root}")
    return sorted(found)


def kit_files(texts, pdk_root):
    """Every file beside a file that the header, netlist or .spiceinit names, because the kit's corner files
    include their neighbours, and the kit's cell netlist that the testbenches include."""
    named = [Path(os.path.expandvars(match)) for text in texts.values() for match in INCLUDED.findall(text)]
    missing = [str(path) for path in named if not path.is_file()]
    if missing:
        raise StoreError(f"included files not found: {', '.join(missing)}")
    found = {path for folder in {path.parent for path in named} for path in folder.iterdir() if path.is_file()}
    cells = Path(pdk_root) / KIT_CELLS
    if cells.is_file():
        found.add(cells)
    return sorted(found)


def key(corner, texts, temp=None, trim_codes=characterisation.TRIM_CODES, workers=2, root=spice.ROOT,
        pdk_root=None):
    """sha256 over all that decides a characterisation. workers is part of it because it groups the step
    tables' codes into decks, and codes that share a deck share its time steps."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk") if pdk_root is None else pdk_root
    digest = hashlib.sha256()

    def add(label, data):
        data = data.encode() if isinstance(data, str) else data
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("header", deck_text(texts["header"]))
    add("netlist", deck_text(texts["netlist"]))
    add("spiceinit", texts["spiceinit"])
    add("corner", json.dumps({name: getattr(corner, name) for name in CORNER_FIELDS}, sort_keys=True))
    add("arguments", json.dumps({"temp": temp, "trim_codes": sorted(trim_codes), "workers": workers}))
    add("pdk_root", str(pdk_root))
    for path in source_files(root):
        add(path.relative_to(root).as_posix(), path.read_bytes())
    for path in kit_files(texts, pdk_root):
        add(str(path), path.read_bytes())
    return digest.hexdigest()


# ENTRIES

def read(entry, name):
    """The entry's set, or None when it has no marker. A marker whose result is missing or changed raises."""
    entry = Path(entry)
    marker = entry / MARKER
    if not marker.is_file():
        return None
    try:
        record = json.loads(marker.read_text())
        data = (entry / RESULT).read_bytes()
    except (OSError, ValueError) as error:
        raise StoreError(f"{shown(entry)}: {error}") from None
    if not isinstance(record, dict) or record.get("key") != name:
        raise StoreError(f"{shown(entry)}: marker is not this entry's")
    if hashlib.sha256(data).hexdigest() != record.get("sha256"):
        raise StoreError(f"{shown(entry)}: result does not match its marker")
    try:
        params = pickle.loads(data)
    except Exception as error:
        raise StoreError(f"{shown(entry)}: result unreadable ({type(error).__name__})") from None
    if not isinstance(params, dict):
        raise StoreError(f"{shown(entry)}: result is not a parameter set")
    return params


def written(path, data):
    """Write then rename, so a reader never sees half a file."""
    part = path.with_name(path.name + f".part{os.getpid()}")
    with open(part, "wb") as handle:
        handle.write(data)
        handle.flush()
        os.fsync(handle.fileno())
    os.replace(part, path)


def make_entry(corner, texts, entry, name, make, temp, trim_codes, workers):
    # A killed maker's ngspice runs may still write into the old folder, so it is moved aside before it goes.
    if entry.exists():
        aside = entry.with_name(f"{entry.name}.stale{os.getpid()}_{time.time_ns()}")
        os.replace(entry, aside)
        shutil.rmtree(aside, ignore_errors=True)
    entry.mkdir(parents=True)
    params = make(Kept(corner, texts, entry), entry, workers, temp, trim_codes)
    data = pickle.dumps(params)
    written(entry / RESULT, data)
    record = {"key": name, "sha256": hashlib.sha256(data).hexdigest(), "corner": corner.name, "temp": temp,
              "trim_codes": list(trim_codes), "workers": workers}
    written(entry / MARKER, (json.dumps(record, indent=1) + "\n").encode())
    return params


def characterised(corner, folder, temp=None, trim_codes=characterisation.TRIM_CODES, workers=2, store=None,
                  make=None):
    """The characterisation of the corner from the store, made under the key's lock when the store has none.
    A second caller at the same key waits on the lock and reads the first one's result. folder, the bench's
    own, gets a note naming the entry."""
    store = Path(STORE if store is None else store)
    make = characterisation.characterise if make is None else make
    texts = inputs(corner)
    name = key(corner, texts, temp, trim_codes, workers)
    entry = store / name
    label = corner.name if temp is None else f"{corner.name} at {temp:g} C"
    store.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    with open(store / f"{name}.lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"characterisation {label}: waiting for the process that makes {shown(entry)}", flush=True)
            fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.monotonic() - started
        try:
            params = read(entry, name)
        except StoreError as error:
            print(f"characterisation {label}: {error}, made again", flush=True)
            params = None
        found = Found(params, entry, False, waited)
        if params is None:
            found = Found(make_entry(corner, texts, entry, name, make, temp, trim_codes, workers), entry, True)

    if found.made:
        print(f"characterisation {label}: made by this process in {shown(entry)}", flush=True)
    else:
        print(f"characterisation {label}: read from the store, {shown(entry)}, after {waited:.0f} s of waiting; "
              "its CPU time was spent by the process that made it", flush=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RECORD).write_text(f"entry {entry}\nkey {name}\n{found.origin}\n")
    return found


def shown(path):
    path = Path(path)
    return str(path.relative_to(spice.ROOT)) if path.is_relative_to(spice.ROOT) else str(path)
