"""Running ngspice in batch mode, one run folder per run, one model-evaluation thread."""
import os
import shutil
import signal
import subprocess
import time
from functools import lru_cache
from pathlib import Path

from . import IcmilError
from . import kit

# A guard against a hung simulator only; work is bounded by the deck's point count.
HANG_GUARD_S = 3600
VERSION_TIMEOUT_S = 60      # `ngspice -v` prints its version and exits


def spiceinit_text():
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {kit.osdi()}\n"


def binary():
    exe = shutil.which("ngspice")
    if not exe:
        raise IcmilError("ngspice not found on PATH")
    return exe


@lru_cache(maxsize=None)
def version():
    exe = binary()
    try:
        out = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=VERSION_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise IcmilError(f"ngspice -v did not finish within {VERSION_TIMEOUT_S} s") from e
    if out.returncode != 0:
        raise IcmilError(f"ngspice -v {exit_text(out.returncode)}: "
                         f"{first_error(out.stdout + out.stderr)}")
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise IcmilError(f"ngspice -v gave no version: {out.stdout[:200]!r} {out.stderr[:200]!r}")


def prepare(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    return run_dir


def run(run_dir, deck_name="deck.sp"):
    """Run one deck; returns (stdout, stderr). Raises IcmilError when ngspice fails to run."""
    stdout, stderr, _ = run_timed(run_dir, deck_name)
    return stdout, stderr


def run_timed(run_dir, deck_name="deck.sp"):
    """Run one deck; returns (stdout, stderr, wall seconds of the ngspice process). Raises
    IcmilError when ngspice fails to run."""
    exe = binary()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.perf_counter()
    try:
        p = subprocess.run([exe, "-b", deck_name], cwd=run_dir, capture_output=True, text=True,
                           timeout=HANG_GUARD_S, env=env)
    except subprocess.TimeoutExpired as e:
        raise IcmilError(f"ngspice did not finish {Path(run_dir) / deck_name} "
                         f"within the hang guard of {HANG_GUARD_S} s") from e
    wall = time.perf_counter() - t0
    (Path(run_dir) / "ngspice.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise IcmilError(f"ngspice failed on {Path(run_dir) / deck_name} (exit {p.returncode}; it "
                         f"{exit_text(p.returncode)}): {first_error(p.stdout + p.stderr)}")
    return p.stdout, p.stderr, wall


def run_fresh(run_dir, deck, netlist_text):
    """Run one deck (deck.sp, including cell.sp) in a fresh run folder with its .spiceinit;
    returns (stdout, wall seconds of the ngspice process)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    prepare(run_dir)
    (run_dir / "cell.sp").write_text(netlist_text)
    (run_dir / "deck.sp").write_text(deck)
    stdout, _, wall = run_timed(run_dir)
    if not stdout.strip():
        raise IcmilError(f"ngspice printed nothing on {run_dir / 'deck.sp'} and exited 0: the "
                         f"deck's results are read from its output, so there is none")
    return stdout, wall


def exit_text(returncode):
    """How ngspice ended, in words (a negative code: killed by that signal)."""
    if returncode < 0:
        try:
            name = signal.Signals(-returncode).name
        except ValueError:
            name = "unknown signal"
        return f"was killed by signal {-returncode} ({name}): it crashed"
    return f"exited with status {returncode}"


def first_error(text):
    for line in text.splitlines():
        low = line.lower()
        if "error" in low or "too small" in low or "fail" in low or "singular" in low:
            return line.strip()
    tail = [l for l in text.splitlines() if l.strip()][-3:]
    return " | ".join(tail) if tail else "(no output)"
