import json
import multiprocessing
import os
import signal
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from bigslope import store
from bigslope.store import StoreError

HEADER = "* typical\n.option seed=1\n.temp 25\n.param vdd=1.2\n.param vddq=0.4\n"
NETLIST = "* The cells of bench lane\n.subckt inv a y vdd vss\nm1 y a vss vss nmos w=1u l=0.13u\n.ends inv\n"
FORK = multiprocessing.get_context("fork")


def corner_at(folder, header=HEADER, netlist=NETLIST, **changes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    fields = dict(name="typical", process="tt", vdd=1.2, vddq=0.4, temp=25.0, seed="1",
                  header=folder / "header.spice", netlist=folder / "cells.spice")
    return SimpleNamespace(**(fields | changes))


def package(root, text="UI = 500e-12\n"):
    (root / "bigslope").mkdir(parents=True, exist_ok=True)
    (root / "bigslope" / "characterise.py").write_text(text)
    return root


def key_of(corner, root, temp=None, trim_codes=(1, 2, 4, 8, 16, 31), pdk_root="/nowhere", home=None):
    return store.key(corner, store.inputs(corner, home), temp, trim_codes, 2, root, pdk_root)


class Stub:
    """A characterisation that counts its runs in a file, takes delay seconds and then fails if asked."""

    def __init__(self, folder, delay=0.0, fails=False, value=20.5):
        self.count = Path(folder) / "runs.txt"
        self.started = Path(folder) / "started"
        self.delay, self.fails, self.value = delay, fails, value

    def __call__(self, corner, folder, workers, temp, trim_codes):
        with open(self.count, "a") as handle:
            handle.write(f"{os.getpid()} {Path(corner.header).read_text() == HEADER}\n")
        self.started.touch()
        time.sleep(self.delay)
        if self.fails:
            raise RuntimeError("stub characterisation failed")
        return {"corner": corner.name, "temp_c": corner.temp, "clk_delay0_ps": self.value,
                "steps": {"per_code": {7: {"edge_ps": 41.0}, 9: {"edge_ps": 35.0}}}}

    def runs(self):
        return self.count.read_text().splitlines() if self.count.is_file() else []


def call(corner, folder, stub, place, queue=None):
    found = store.characterised(corner, folder, store=place, make=stub)
    if queue is not None:
        queue.put((found.params, found.made, found.waited_s))
    return found


def wait_for(path, seconds=20.0):
    stop = time.monotonic() + seconds
    while not Path(path).exists():
        if time.monotonic() > stop:
            raise AssertionError(f"{path} never appeared")
        time.sleep(0.02)


# KEY

def test_key_follows_header_netlist_source_temp_and_codes(tmp_path):
    root = package(tmp_path / "tree")
    corner = corner_at(tmp_path / "a")
    base = key_of(corner, root)
    assert len(base) == 64 and base == key_of(corner_at(tmp_path / "b"), root)

    assert key_of(corner_at(tmp_path / "c", header=HEADER.replace("vdd=1.2", "vdd=1.26")), root) != base
    assert key_of(corner_at(tmp_path / "d", netlist=NETLIST.replace("w=1u", "w=2u")), root) != base
    assert key_of(corner, root, temp=105.0) != base
    assert key_of(corner, root, temp=-40.0) != key_of(corner, root, temp=105.0)
    assert key_of(corner, root, trim_codes=(1, 2, 4, 8, 16)) != base
    assert key_of(corner_at(tmp_path / "e", vdd=1.26), root) != base
    assert key_of(corner_at(tmp_path / "f", name="slow"), root) != base

    package(root, "UI = 400e-12\n")
    assert key_of(corner, root) != base


def test_key_leaves_out_the_netlist_title_and_comments(tmp_path):
    root = package(tmp_path / "tree")
    lane = key_of(corner_at(tmp_path / "lane"), root)
    model = key_of(corner_at(tmp_path / "model", netlist=NETLIST.replace("bench lane", "bench model")), root)
    assert lane == model


def test_key_follows_the_kit_files_and_spiceinit(tmp_path):
    root = package(tmp_path / "tree")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "corner.lib").write_text(".lib mos_tt\n.include mos.lib\n.endl\n")
    (kit / "mos.lib").write_text(".model nmos nmos level=1 vto=0.4\n")
    corner = corner_at(tmp_path / "a", header=HEADER + f".lib {kit / 'corner.lib'} mos_tt\n")
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=1\n")
    base = key_of(corner, root, home=home)
    (kit / "mos.lib").write_text(".model nmos nmos level=1 vto=0.45\n")
    moved = key_of(corner, root, home=home)
    assert moved != base
    (home / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    assert key_of(corner, root, home=home) != moved


def test_a_missing_included_file_fails(tmp_path):
    corner = corner_at(tmp_path / "a", header=HEADER + f".lib {tmp_path / 'gone.lib'} mos_tt\n")
    with pytest.raises(StoreError, match="not found"):
        key_of(corner, package(tmp_path / "tree"))


def test_a_tree_without_source_fails(tmp_path):
    with pytest.raises(StoreError, match="no package source"):
        key_of(corner_at(tmp_path / "a"), tmp_path / "empty")


# SHARING

def test_a_second_caller_waits_and_reads_the_first_ones_set(tmp_path):
    place = tmp_path / "store"
    stub = Stub(tmp_path, delay=1.5)
    queue = FORK.Queue()
    first = FORK.Process(target=call, args=(corner_at(tmp_path / "a"), tmp_path / "a" / "run", stub, place, queue))
    first.start()
    wait_for(stub.started)
    second = call(corner_at(tmp_path / "b", netlist=NETLIST.replace("bench lane", "bench model")),
                  tmp_path / "b" / "run", stub, place)
    params, made, _ = queue.get(timeout=20)
    first.join(20)
    assert first.exitcode == 0 and made
    assert not second.made and second.waited_s > 0.5
    assert len(stub.runs()) == 1 and stub.runs()[0].endswith("True")
    assert second.params == params and second.params["clk_delay0_ps"] == 20.5
    assert sorted(second.params["steps"]["per_code"]) == [7, 9]
    record = (tmp_path / "b" / "run" / store.RECORD).read_text().splitlines()
    assert record[0] == f"entry {second.entry}" and record[2].startswith("read from the store")
    assert (second.entry / store.MARKER).is_file() and (second.entry / "header.spice").read_text() == HEADER


def test_a_later_caller_reads_without_running(tmp_path, capsys):
    place = tmp_path / "store"
    stub = Stub(tmp_path)
    made = call(corner_at(tmp_path / "a"), tmp_path / "a" / "run", stub, place)
    read = call(corner_at(tmp_path / "b"), tmp_path / "b" / "run", stub, place)
    assert made.made and not read.made and len(stub.runs()) == 1
    assert made.origin == "characterised in this run"
    printed = capsys.readouterr().out
    assert "made by this process" in printed and "read from the store" in printed


def test_another_temperature_is_another_entry(tmp_path):
    place = tmp_path / "store"
    stub = Stub(tmp_path)
    corner = corner_at(tmp_path / "a")
    own = store.characterised(corner, tmp_path / "own", store=place, make=stub)
    cold = store.characterised(corner, tmp_path / "cold", temp=-40.0, store=place, make=stub)
    assert own.entry != cold.entry and cold.made and len(stub.runs()) == 2


# FAILURES

def test_a_failed_run_leaves_no_marker_and_the_next_caller_makes_the_set(tmp_path):
    place = tmp_path / "store"
    corner = corner_at(tmp_path / "a")
    with pytest.raises(RuntimeError, match="stub characterisation failed"):
        call(corner, tmp_path / "run", Stub(tmp_path, fails=True), place)
    entries = [path for path in place.iterdir() if path.is_dir()]
    assert len(entries) == 1 and not (entries[0] / store.MARKER).exists()
    again = call(corner, tmp_path / "run", Stub(tmp_path), place)
    assert again.made and again.params["clk_delay0_ps"] == 20.5 and (again.entry / store.MARKER).is_file()


def test_a_killed_maker_releases_its_lock_and_the_waiter_makes_the_set(tmp_path):
    place = tmp_path / "store"
    slow = Stub(tmp_path / "slow", delay=60.0)
    (tmp_path / "slow").mkdir()
    first = FORK.Process(target=call, args=(corner_at(tmp_path / "a"), tmp_path / "a" / "run", slow, place))
    first.start()
    wait_for(slow.started)
    entry = next(path for path in place.iterdir() if path.is_dir())
    (entry / "stale_wave.txt").write_text("half a run\n")
    os.kill(first.pid, signal.SIGKILL)
    first.join(20)
    assert first.exitcode == -signal.SIGKILL
    quick = Stub(tmp_path, value=31.0)
    found = call(corner_at(tmp_path / "b"), tmp_path / "b" / "run", quick, place)
    assert found.made and found.params["clk_delay0_ps"] == 31.0 and len(quick.runs()) == 1
    assert not (found.entry / "stale_wave.txt").exists()
    assert not list(place.glob("*.stale*"))


@pytest.mark.parametrize("damage", ["result", "marker", "other_key", "no_result"])
def test_a_garbled_entry_is_never_used(tmp_path, damage):
    place = tmp_path / "store"
    corner = corner_at(tmp_path / "a")
    entry = call(corner, tmp_path / "run", Stub(tmp_path, value=20.5), place).entry
    result, marker = entry / store.RESULT, entry / store.MARKER
    if damage == "result":
        data = bytearray(result.read_bytes())
        data[len(data) // 2] ^= 0x55
        result.write_bytes(bytes(data))
    elif damage == "marker":
        marker.write_text(marker.read_text()[:20])
    elif damage == "other_key":
        record = json.loads(marker.read_text())
        marker.write_text(json.dumps(record | {"key": "0" * 64}))
    else:
        result.unlink()
    with pytest.raises(StoreError):
        store.read(entry, entry.name)
    fresh = Stub(tmp_path / "fresh", value=44.0)
    (tmp_path / "fresh").mkdir()
    found = call(corner, tmp_path / "run", fresh, place)
    assert found.made and found.params["clk_delay0_ps"] == 44.0 and len(fresh.runs()) == 1
    assert store.read(entry, entry.name)["clk_delay0_ps"] == 44.0


def test_an_entry_without_a_marker_reads_as_none(tmp_path):
    entry = tmp_path / "entry"
    entry.mkdir()
    (entry / store.RESULT).write_bytes(b"not yet")
    assert store.read(entry, entry.name) is None
