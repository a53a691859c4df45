"""One run folder per run: icmil.fe.sim.run runs every deck in its own fresh folder
(runs/<hash>.tmp-<pid>-<uuid>) and publishes it as runs/<hash> in one rename, so that processes
running the same deck at once never share a folder (a fresh `make fe-study` crashed with
"Directory not empty" when two workers removed and refilled the one shared folder)."""
import multiprocessing
import os
from pathlib import Path

import numpy as np
import pytest

from icmil import IcmilError, ngspice
from icmil.fe import sim

# A tiny RC deck written like the fe templates (wrdata of the requested vectors into out.txt). The
# largest step of 20 fs makes ngspice take about a second over the 5 ns (0.9 s when run by hand),
# while `.options interp` keeps the written waveform at the 101 points of the 50 ps grid.
VECTORS = ["v(in)", "v(out)"]
DECK = """* Icmil test: RC step (tests/test_run_folders.py)
V1 in 0 PWL(0 0 1n 0.7)
R1 in out 1k
C1 out 0 1p
.options interp
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 50p 5n 0 20f
wrdata out.txt v(in) v(out)
quit
.endc
.end
"""
PROCESSES = 4


def _child(barrier, queue, marks):
    """One process: wait for the others, then run the deck; counts its own ngspice runs in
    `marks` (a file per run) and sends back its waveforms or its error."""
    orig = sim.ngspice.run

    def counted(d, *a, **k):
        (Path(marks) / f"ran-{os.getpid()}").touch()
        return orig(d, *a, **k)

    sim.ngspice.run = counted            # in this child process only
    try:
        barrier.wait(timeout=60)
        queue.put(("ok", sim.run(DECK, "", VECTORS)))
    except BaseException as e:           # sent to the test, which fails on it
        queue.put(("error", f"{type(e).__name__}: {e}"))


def _folders(build):
    root = build / "fe" / "runs"
    return sorted(p.name for p in root.iterdir()) if root.is_dir() else []


def test_four_processes_running_the_same_deck_share_no_folder(tmp_path, monkeypatch):
    build = tmp_path / "build"
    marks = tmp_path / "marks"
    marks.mkdir()
    monkeypatch.setenv("ICMIL_BUILD", str(build))
    ctx = multiprocessing.get_context("spawn")
    barrier, queue = ctx.Barrier(PROCESSES), ctx.Queue()
    procs = [ctx.Process(target=_child, args=(barrier, queue, str(marks))) for _ in range(PROCESSES)]
    for p in procs:
        p.start()
    got = [queue.get(timeout=300) for _ in procs]
    for p in procs:
        p.join(timeout=60)
    errors = [m for kind, m in got if kind == "error"]
    assert not errors, errors
    waves = [w for _, w in got]
    for w in waves[1:]:
        assert list(w) == list(waves[0]) == ["scale"] + VECTORS
        for k in w:
            assert np.array_equal(w[k], waves[0][k])
    assert len(waves[0]["scale"]) > 10
    # every process ran ngspice (none found the result published yet): the race was run
    assert len(list(marks.iterdir())) == PROCESSES
    names = _folders(build)
    assert len(names) == 1 and "." not in names[0], names      # one runs/<hash>, no tmp folder left
    final = build / "fe" / "runs" / names[0]
    assert (final / "ok").is_file() and (final / "waves.npz").is_file()
    assert not (final / "out.txt").exists()


def test_a_published_run_is_read_and_an_incomplete_one_replaced(tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setenv("ICMIL_BUILD", str(build))
    w = sim.run(DECK, "", VECTORS)
    name, = _folders(build)
    final = build / "fe" / "runs" / name

    def no_run(*a, **k):
        raise AssertionError("ngspice ran although the result was published")

    monkeypatch.setattr(ngspice, "run", no_run)
    again = sim.run(DECK, "", VECTORS)
    assert all(np.array_equal(again[k], w[k]) for k in w)
    monkeypatch.undo()
    monkeypatch.setenv("ICMIL_BUILD", str(build))
    # an incomplete runs/<hash> (no `ok`, as an interrupted run leaves it) is not read but replaced
    (final / "ok").unlink()
    (final / "waves.npz").write_bytes(b"not a waveform")
    third = sim.run(DECK, "", VECTORS)
    assert all(np.array_equal(third[k], w[k]) for k in w)
    assert _folders(build) == [name] and (final / "ok").is_file()


def test_a_failed_run_keeps_its_own_folder_and_publishes_nothing(tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setenv("ICMIL_BUILD", str(build))
    with pytest.raises(IcmilError, match=r"ngspice wrote no waveform in .*\.tmp-"):
        sim.run(DECK.replace("wrdata out.txt v(in) v(out)\n", ""), "", VECTORS)
    names = _folders(build)
    assert len(names) == 1 and ".tmp-" in names[0], names
