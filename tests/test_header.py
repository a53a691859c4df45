"""The written libraries declare the shipped TT header values, grids and limits (Icmil
specification, [header] read_and_matched), and the corners match the shipped headers."""
import pytest

from icmil import liberty_io, spec
from icmil.characterise import TABLE_KEYS

SCALARS = [k for k in spec.load()["header"]["read_and_matched"] if " " not in k]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_written_header_matches_shipped(fresh_libs, kind):
    lib = liberty_io.read_file(fresh_libs[kind])
    assert lib["cells"], "no cell written"
    for name, cell in lib["cells"].items():
        sh_header, shipped, _ = liberty_io.shipped_cell(name, "TT")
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


@pytest.mark.parametrize("corner", list(spec.load()["corners"]))
def test_corner_supply_and_temperature_equal_the_shipped_header(corner):
    c = spec.corner(corner)
    h, _, _ = liberty_io.shipped_cell("NAND2xp5_ASAP7_75t_R", corner)
    assert h["nom_voltage"] == pytest.approx(c["vdd_V"], abs=1e-9)
    assert h["nom_temperature"] == pytest.approx(c["temperature_C"], abs=1e-9)


def test_spec_copy_equals_shared():
    from icmil import REPO
    shared = REPO.parent / "shared" / "spec" / "icmil-spec.toml"
    assert shared.is_file(), f"shared specification missing: {shared}"
    assert (REPO / "spec" / "icmil-spec.toml").read_bytes() == shared.read_bytes()
