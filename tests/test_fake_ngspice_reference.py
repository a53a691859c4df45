"""The reference's own ngspice runs (icmil.reference.sim.run_deck, used by the pincap, unseen and
timed-path gates; icmil.reference.fe.run_deck, used by the ferroelectric gates) with a fake
ngspice first on PATH (tests/fake_tools.py) that hangs past the time-out, crashes or prints
nothing: each run raises IcmilError with its message, which the gates turn into failing items
(tests/test_gate_pincap.py and tests/test_gate_timed_path.py run them through the gates). The
reference's code is read, not changed, here."""
import re

import pytest

from icmil import IcmilError
from icmil.reference import fe as rfe
from icmil.reference import sim

import fake_tools

DECK = "* a deck the fake never reads\n.options reltol=1e-3\n.end\n"

SIM_MESSAGES = {"hang": r"^ngspice timed out after 1 s in \S+/run$",
                "crash": r"^ngspice failed in \S+/run: exit code -11$",
                "silent": r"^ngspice wrote no out\.txt in \S+/run$"}
FE_MESSAGES = {"hang": r"^ngspice timed out after 1 s in \S+/ref_fe_t_\w+$",
               "crash": r"^ngspice failed in \S+/ref_fe_t_\w+: exit code -11$",
               "silent": r"^ngspice wrote no out\.txt in \S+/ref_fe_t_\w+$"}


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_reference_run_deck_fails_with_its_message(tmp_path, monkeypatch, mode):
    fake_tools.short_reference_timeout(monkeypatch)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "ngspice", mode))
    with pytest.raises(IcmilError) as e:
        sim.run_deck(DECK, tmp_path / "run", "out.txt", env=sim.env_for("TT"))
    # the retries with other solver options are for a failed operating point only: none here
    assert re.search(SIM_MESSAGES[mode], str(e.value)), str(e.value)


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_reference_fe_run_deck_fails_with_its_message(tmp_path, monkeypatch, mode):
    monkeypatch.setattr(rfe, "RUN_TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "ngspice", mode))
    with pytest.raises(IcmilError) as e:
        rfe.run_deck(DECK, "t", ["v(x)"])
    assert re.search(FE_MESSAGES[mode], str(e.value)), str(e.value)
