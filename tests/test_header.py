"""The written libraries of every corner declare that corner's shipped header values, grids and
limits (Icmil specification, [header] read_and_matched), the corners match the shipped headers,
the characteriser reads each corner's grids and limits from that corner's own shipped file, and
the specification's corners resolve to Corner objects (icmil.spec.corner)."""
import gzip
import re

import pytest

from icmil import IcmilError, kit, liberty_io, spec
from icmil.characterise import TABLE_KEYS, header_and_grid
from icmil.unmet import DEFAULT_CELLS

SCALARS = [k for k in spec.load()["header"]["read_and_matched"] if " " not in k]
CORNERS = spec.corner_names()
NAND2 = "NAND2xp5_ASAP7_75t_R"


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("corner", CORNERS)
def test_written_header_matches_shipped(fresh_libs, corner, kind):
    lib = liberty_io.read_file(fresh_libs[corner, kind])
    assert lib["cells"], "no cell written"
    c = spec.corner(corner)
    assert lib["header"]["nom_voltage"] == pytest.approx(c.vdd_V, abs=1e-9)
    assert lib["header"]["nom_temperature"] == pytest.approx(c.temperature_C, abs=1e-9)
    for name, cell in lib["cells"].items():
        sh_header, shipped, path = liberty_io.shipped_cell(name, corner)
        assert f"_{corner}_nldm_" in path.name
        for k in SCALARS:
            assert k in lib["header"], f"{k} not written"
            assert lib["header"][k] == sh_header[k], k
        for arc in cell["arcs"]:
            sarc = next(a for a in shipped["arcs"] if a["related_pin"] == arc["related_pin"])
            for t in TABLE_KEYS:
                assert arc["tables"][t]["index_1"] == sarc["tables"][t]["index_1"]
                assert arc["tables"][t]["index_2"] == sarc["tables"][t]["index_2"]
        for pin, p in cell["pins"].items():
            sp = shipped["pins"][pin]
            assert p["direction"] == sp["direction"]
            key = "max_transition" if p["direction"] == "input" else "max_capacitance"
            assert p[key] == sp[key]


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_corner_supply_and_temperature_equal_the_shipped_header(corner, cell):
    """Each built cell's shipped file of the corner (the one the characteriser reads) declares
    the corner's supply and temperature."""
    c = spec.corner(corner)
    h, _, path = liberty_io.shipped_cell(cell, corner)
    assert f"_{corner}_nldm_" in path.name
    assert h["nom_voltage"] == pytest.approx(c["vdd_V"], abs=1e-9)
    assert h["nom_temperature"] == pytest.approx(c["temperature_C"], abs=1e-9)


# ---------------------------------------------------------------------------- each corner's own file

def _shipped_nand2(corner):
    """Header and the NAND2xp5 cell of the real shipped file of the corner, as one text."""
    return liberty_io.slice_text(kit._read_text(kit.shipped_liberty_path(NAND2, corner)), [NAND2])


def _fake_kit(tmp_path, monkeypatch, edit=None):
    """$FLOW_HOME with a shipped-Liberty folder holding the NAND2xp5 cell of each corner's real
    file, the text of corner `c` changed by edit[c](text)."""
    d = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    d.mkdir(parents=True)
    for corner in CORNERS:
        text = _shipped_nand2(corner)
        if edit and corner in edit:
            text = edit[corner](text)
        with gzip.open(d / f"asap7sc7p5t_SIMPLE_RVT_{corner}_nldm_test.lib.gz", "wt") as f:
            f.write(text)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))


OLD_I1, NEW_I1 = 'index_1 ("5, 10, 20, 40, 80, 160, 320")', 'index_1 ("6, 12, 24, 48, 96, 192, 384")'
OLD_I2, NEW_I2 = ('index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04")',
                  'index_2 ("0.4, 0.8, 1.6, 3.2, 6.4, 12.8, 25.6")')


def _other_grid(text):
    assert OLD_I1 in text and OLD_I2 in text and "max_capacitance : 23.04;" in text
    assert re.search(r"max_transition : 320;", text)
    return (text.replace(OLD_I1, NEW_I1).replace(OLD_I2, NEW_I2)
            .replace("max_capacitance : 23.04;", "max_capacitance : 25.6;")
            .replace("max_transition : 320;", "max_transition : 384;"))


@pytest.mark.parametrize("changed", ["FF", "SS"])
def test_grids_and_limits_are_read_from_the_corners_own_file(tmp_path, monkeypatch, changed):
    """One corner's shipped file carries another grid and other limits; only that corner's
    characterisation reads them, every other corner keeps its own."""
    _fake_kit(tmp_path, monkeypatch, {changed: _other_grid})
    for corner in CORNERS:
        header, grid, pins, path = header_and_grid(NAND2, spec.corner(corner))
        assert f"_{corner}_nldm_test" in path
        assert header["nom_voltage"] == pytest.approx(spec.corner(corner).vdd_V, abs=1e-9)
        if corner == changed:
            assert grid == {"index_1": [6.0, 12.0, 24.0, 48.0, 96.0, 192.0, 384.0],
                            "index_2": [0.4, 0.8, 1.6, 3.2, 6.4, 12.8, 25.6]}
            assert pins["Y"]["max_capacitance"] == 25.6
            assert pins["A"]["max_transition"] == pins["B"]["max_transition"] == 384.0
        else:
            assert grid == {"index_1": [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
                            "index_2": [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]}
            assert pins["Y"]["max_capacitance"] == 23.04
            assert pins["A"]["max_transition"] == pins["B"]["max_transition"] == 320.0


@pytest.mark.parametrize("key,delta", [("nom_voltage", 1e-6), ("nom_voltage", -1e-6),
                                       ("nom_temperature", 1e-6), ("nom_temperature", -1e-6)])
@pytest.mark.parametrize("corner", CORNERS)
def test_shipped_header_just_off_the_corner_is_refused(tmp_path, monkeypatch, corner, key, delta):
    """A corner's shipped header a hair above or below the specification's supply or temperature
    of that corner stops its characterisation, naming the corner and the value; the other corners
    still read."""
    c = spec.corner(corner)
    want = c.vdd_V if key == "nom_voltage" else c.temperature_C

    def shift(text):
        pat = re.compile(rf"^(\s*{key}\s*:\s*)([^;]+);", re.M)
        assert float(pat.search(text).group(2)) == pytest.approx(want, abs=1e-9)
        return pat.sub(lambda m: f"{m.group(1)}{want + delta:.9g};", text, count=1)
    _fake_kit(tmp_path, monkeypatch, {corner: shift})
    with pytest.raises(IcmilError, match=rf"shipped {corner} Liberty {key}"):
        header_and_grid(NAND2, spec.corner(corner))
    for other in CORNERS:
        if other != corner:
            header_and_grid(NAND2, spec.corner(other))


# ---------------------------------------------------------------------------- corner objects

def test_corner_resolves_to_a_frozen_corner_with_its_model_card():
    for name in CORNERS:
        c = spec.corner(name)
        entry = spec.load()["corners"][name]
        assert isinstance(c, spec.Corner) and c.name == name
        assert (c.model, c.vdd_V, c.temperature_C, c.rc) == (
            entry["model"], entry["vdd_V"], entry["temperature_C"], entry["rc"])
        assert (c["model"], c["vdd_V"], c["temperature_C"], c["rc"], c["name"]) == (
            c.model, c.vdd_V, c.temperature_C, c.rc, name)
        assert c.model_card == kit.model_card(name) and c.model_card.name == entry["model"]
        with pytest.raises(Exception):
            c.vdd_V = 1.0
        with pytest.raises(KeyError):
            c["nom_voltage"]
    assert CORNERS == tuple(spec.load()["corners"])


@pytest.mark.parametrize("entry,match", [
    ({"model": "7nm_FF.pm", "vdd_V": "0.77", "temperature_C": 0, "rc": "platform_rc"}, "vdd_V"),
    ({"model": "7nm_FF.pm", "vdd_V": -0.77, "temperature_C": 0, "rc": "platform_rc"}, "vdd_V"),
    ({"model": "7nm_FF.pm", "vdd_V": 0.77, "temperature_C": True, "rc": "platform_rc"}, "temperature_C"),
    ({"model": "", "vdd_V": 0.77, "temperature_C": 0, "rc": "platform_rc"}, "model"),
    ({"model": "7nm_FF.pm", "vdd_V": 0.77, "temperature_C": 0}, "rc"),
])
def test_corner_entry_that_does_not_read_fails_naming_corner_and_key(monkeypatch, entry, match):
    s = dict(spec.load(), corners=dict(spec.load()["corners"], FF=entry))
    monkeypatch.setattr(spec, "load", lambda path=None: s)
    with pytest.raises(IcmilError, match=rf"\[corners\] FF: {match}"):
        spec.corner("FF")
    assert spec.corner("TT").vdd_V == s["corners"]["TT"]["vdd_V"]


def test_unknown_corner_and_missing_model_card_fail(tmp_path, monkeypatch):
    with pytest.raises(IcmilError, match="corner 'XX' is not in the Icmil specification"):
        spec.corner("XX")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IcmilError, match="model card for corner SS not found"):
        spec.corner("SS").model_card


def test_spec_copy_equals_shared():
    from icmil import REPO
    shared = REPO.parent / "shared" / "spec" / "icmil-spec.toml"
    assert shared.is_file(), f"shared specification missing: {shared}"
    assert (REPO / "spec" / "icmil-spec.toml").read_bytes() == shared.read_bytes()
