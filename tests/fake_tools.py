"""Fake outside tools for the failure-path tests of the gates that start a tool (OpenSTA `sta`,
`yosys`, `ngspice`): put first on PATH, each fails in one way:
  hang   runs past the gate's time-out (it sleeps 60 s; the tests set the time-out to 1 s, and the
         gate stops it there);
  crash  kills itself with SIGSEGV (what a segmentation fault does);
  silent prints nothing and exits 0.
`ngspice -v` (its version, read before any deck runs) answers as ngspice 45 in every mode, so
that the deck run is the one that fails; version_mode puts the failure there instead."""
import inspect
import os

MODES = ("hang", "crash", "silent")
BODIES = {"hang": "exec sleep 60\n", "crash": "kill -SEGV $$\n", "silent": "exit 0\n"}
SHORT_TIMEOUT_S = 1


def fake_tool(tmp_path, name, mode, version_mode=None):
    """A folder holding an executable `name` that fails in `mode`; returns the folder."""
    d = tmp_path / f"fake_{name}_{mode}"
    d.mkdir(exist_ok=True)
    f = d / name
    head = "#!/bin/sh\n"
    if name == "ngspice":
        v = BODIES[version_mode] if version_mode else "echo '** ngspice-45 : fake'; exit 0\n"
        head += f'if [ "$1" = -v ]; then\n{v}fi\n'
    f.write_text(head + BODIES[mode])
    f.chmod(0o755)
    return d


def put_first_on_path(monkeypatch, d):
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")


def short_reference_timeout(monkeypatch, seconds=SHORT_TIMEOUT_S):
    """The reference's ngspice time-out (icmil.reference.sim.RUN_TIMEOUT_S) set to `seconds`.
    run_deck's `timeout` parameter has RUN_TIMEOUT_S as its default, which Python binds when the
    function is defined: where the default is a number, run_deck is wrapped to pass `seconds`
    when a caller gives no time-out (the reference's code is not changed)."""
    from icmil.reference import sim
    monkeypatch.setattr(sim, "RUN_TIMEOUT_S", seconds)
    p = inspect.signature(sim.run_deck).parameters.get("timeout")
    if p is not None and isinstance(p.default, (int, float)):
        real = sim.run_deck

        def run_deck(*a, **k):
            if "timeout" not in k and len(a) < list(inspect.signature(real).parameters).index("timeout") + 1:
                k["timeout"] = seconds
            return real(*a, **k)
        monkeypatch.setattr(sim, "run_deck", run_deck)
