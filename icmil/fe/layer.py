"""The netlist transform of the ferroelectric study: one Landau-Khalatnikov layer
(templates/fe_layer.sp) in series with the gate of every transistor of a cell.

Each transistor `N<name> d g s b model l=L nfin=NFIN` of the cell's subckt becomes
`N<name> d fe_<name> s b model ...` with `X<name>_fe g fe_<name> icmil_fe t=.. a=.. zeta=..`
in front of it. The layer's area is the device's gate area over its fins:
A = nfin * (2*HFIN + TFIN) * L, with HFIN and TFIN from the device's own .model in the corner's
model card and L, nfin from the instance (one fin of l=20n: 1.41e-15 m^2).
"""
import math
import re
from functools import lru_cache
from pathlib import Path

from .. import REPO, IcmilError
from ..netlist import _spice_number
from . import params, thickness_m

LAYER_TEMPLATE = REPO / "templates" / "fe_layer.sp"
LAYER_SUBCKT = "icmil_fe"


def layer_text():
    """The layer's subckt definition (templates/fe_layer.sp)."""
    if not LAYER_TEMPLATE.is_file():
        raise IcmilError(f"ferroelectric layer template missing: {LAYER_TEMPLATE}")
    return LAYER_TEMPLATE.read_text()


@lru_cache(maxsize=None)
def fin_geometry(model_card, model):
    """(HFIN, TFIN) in metres of `.model <model>` in the model card file."""
    text = Path(model_card).read_text()
    m = re.search(rf"^\.model\s+{re.escape(model)}\s+(.*?)(?=^\.model\s|\Z)", text, re.I | re.M | re.S)
    if not m:
        raise IcmilError(f"{model_card}: no .model {model}")
    body = m.group(1)
    out = []
    for key in ("hfin", "tfin"):
        k = re.search(rf"(?<![a-z0-9_]){key}\s*=\s*([-+0-9.eE]+)", body, re.I)
        if not k:
            raise IcmilError(f"{model_card}: .model {model} has no {key}")
        out.append(float(k.group(1)))
    return tuple(out)


def layer_area_m2(l_m, nfin, hfin_m, tfin_m):
    """The layer's area over the device's fins: nfin * (2*HFIN + TFIN) * L (m^2)."""
    if not (l_m > 0 and nfin > 0 and hfin_m > 0 and tfin_m > 0):
        raise IcmilError(f"layer area: L={l_m}, nfin={nfin}, HFIN={hfin_m}, TFIN={tfin_m} must be positive")
    return nfin * (2 * hfin_m + tfin_m) * l_m


def _params_of(toks):
    out = {}
    for t in toks:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v
    return out


def insert(subckt_text, cell, model_card, t_nm, zeta):
    """subckt_text with one layer in front of the gate of every transistor of subckt `cell`
    (thickness t_nm in nm, damping zeta in Ohm*m); returns (text, [(device, area m^2)])."""
    t_m = thickness_m(t_nm)
    p = params()
    out, areas, inside = [], [], False
    for line in subckt_text.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside = s.split()[1] == cell
        elif low.startswith(".ends"):
            inside = False
        elif inside and s[:1] in ("N", "n"):
            toks = s.split()
            if len(toks) < 6:
                raise IcmilError(f"{cell}: transistor line does not parse: {s!r}")
            name, d, g, src, b, model = toks[:6]
            kv = _params_of(toks[6:])
            l_m = _spice_number(kv.get("l", ""))
            nfin = _spice_number(kv.get("nfin", ""))
            if l_m is None or nfin is None:
                raise IcmilError(f"{cell}: transistor {name} without l= or nfin=: {s!r}")
            hfin, tfin = fin_geometry(str(model_card), model)
            area = layer_area_m2(l_m, nfin, hfin, tfin)
            gi = f"fe_{name}"
            out.append(f"X{name}_fe {g} {gi} {LAYER_SUBCKT} t={t_m:.6e} a={area:.6e} zeta={zeta:.6e} "
                       f"alpha={p.alpha:.6e} beta={p.beta:.6e}")
            out.append(" ".join([name, d, gi, src, b, model] + toks[6:]))
            areas.append((name, area))
            continue
        out.append(line)
    if not areas:
        raise IcmilError(f"{cell}: no transistor found to put a ferroelectric layer in front of")
    return "\n".join(out) + "\n", areas


def scaled_nfin(nfin, s):
    """The n-device fin count scaled by s ("NCFET to Rescue Technology Scaling: Opportunities and
    Challenges", Section IV-B1: each n-device's own fin count times s, fins being whole): rounded
    to the nearest whole fin, halves up, floor(s * nfin + 0.5), and at least one fin."""
    s = float(s)
    if not s > 0:
        raise IcmilError(f"fin scale s {s!r} is not positive")
    n = int(nfin)
    if n != nfin or n < 1:
        raise IcmilError(f"nfin {nfin!r} is not a positive whole number")
    return max(1, int(math.floor(s * n + 0.5)))


def scale_n_fins(subckt_text, cell, s):
    """subckt_text with the fins of every n-device (model name starting with 'nmos') of subckt
    `cell` scaled by s (scaled_nfin; a w= on the line scales with the fins); p-devices untouched.
    Returns (text, [(device, nfin before, nfin after)])."""
    out, changed, inside = [], [], False
    for line in subckt_text.splitlines():
        s_ = line.strip()
        low = s_.lower()
        if low.startswith(".subckt"):
            inside = s_.split()[1] == cell
        elif low.startswith(".ends"):
            inside = False
        elif inside and s_[:1] in ("N", "n"):
            toks = s_.split()
            if len(toks) < 6:
                raise IcmilError(f"{cell}: transistor line does not parse: {s_!r}")
            if toks[5].lower().startswith("nmos"):
                kv = _params_of(toks[6:])
                nfin = _spice_number(kv.get("nfin", ""))
                if nfin is None:
                    raise IcmilError(f"{cell}: transistor {toks[0]} without nfin=: {s_!r}")
                new = scaled_nfin(nfin, s)
                if new == nfin:
                    out.append(line)
                    continue
                rest = []
                for t in toks[6:]:
                    k = t.split("=", 1)[0].lower()
                    if k == "nfin":
                        rest.append(f"nfin={new}")
                    elif k == "w":
                        w = _spice_number(t.split("=", 1)[1])
                        rest.append(f"w={w * new / nfin:.6e}")
                    else:
                        rest.append(t)
                changed.append((toks[0], int(nfin), new))
                out.append(" ".join(toks[:6] + rest))
                continue
        out.append(line)
    if not changed and not any(l.strip()[:1] in ("N", "n") for l in subckt_text.splitlines()):
        raise IcmilError(f"{cell}: no transistor found to scale")
    return "\n".join(out) + "\n", changed
