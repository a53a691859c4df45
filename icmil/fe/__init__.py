"""Phase 2 of Icmil: the ferroelectric (Landau-Khalatnikov) gate-layer study.

Every parameter comes from the Icmil specification, [ferroelectric]; this module reads it and
checks every thickness and damping constant a caller asks for. Thicknesses are given in nm (the
specification's unit) and converted to metres in one place only: thickness_m().
"""
from dataclasses import dataclass
from functools import lru_cache

from .. import IcmilError, spec

# The one conversion of the specification's nm into the SI metres of every deck.
M_PER_NM = 1e-9


def thickness_m(t_nm):
    """Thickness in metres of a thickness given in nm (the only nm -> m conversion of the study)."""
    return float(t_nm) * M_PER_NM


@dataclass(frozen=True)
class FeParams:
    alpha: float              # m/F
    beta: float               # m^5/F/C^2
    zeta_default: float       # Ohm*m
    zeta_sweep: tuple         # Ohm*m
    thickness_plan_nm: tuple  # nm
    hysteresis_limit_V: float
    fin_scale_s: tuple
    vdd_step_V: float
    iso_delay_rel: float
    power_toggle_rate_per_ns: float


@lru_cache(maxsize=None)
def params():
    """The specification's [ferroelectric] section, read and checked."""
    s = spec.load().get("ferroelectric")
    if not isinstance(s, dict):
        raise IcmilError("Icmil specification: no [ferroelectric] section")
    try:
        p = FeParams(
            alpha=float(s["alpha_m_per_F"]),
            beta=float(s["beta_m5_per_F_per_C2"]),
            zeta_default=float(s["zeta_default_ohm_m"]),
            zeta_sweep=tuple(float(z) for z in s["zeta_sweep_ohm_m"]),
            thickness_plan_nm=tuple(float(t) for t in s["thickness_plan_nm"]),
            hysteresis_limit_V=float(s["hysteresis_free_max_dVg_mV"]) * 1e-3,
            fin_scale_s=tuple(float(x) for x in s["fin_scale_s"]),
            vdd_step_V=float(s["vdd_step_V"]),
            iso_delay_rel=float(s["iso_delay_rel"]),
            power_toggle_rate_per_ns=float(s["power_toggle_rate_per_ns"]),
        )
    except (KeyError, TypeError, ValueError) as e:
        raise IcmilError(f"Icmil specification, [ferroelectric]: {e!r} does not read") from None
    if not p.zeta_sweep or not p.thickness_plan_nm:
        raise IcmilError("Icmil specification, [ferroelectric]: empty zeta sweep or thickness plan")
    return p


def check_thickness(t_nm):
    """t_nm as a float when it is a positive thickness of the specification's plan; IcmilError else."""
    try:
        t = float(t_nm)
    except (TypeError, ValueError):
        raise IcmilError(f"ferroelectric thickness {t_nm!r} is not a number (nm)") from None
    if not t > 0:
        raise IcmilError(f"ferroelectric thickness {t_nm!r} nm is not positive")
    plan = params().thickness_plan_nm
    if not any(abs(t - x) <= 1e-9 * max(1.0, x) for x in plan):
        raise IcmilError(f"ferroelectric thickness {t:g} nm is not in the Icmil specification's "
                         f"[ferroelectric] thickness_plan_nm ({', '.join(f'{x:g}' for x in plan)})")
    return t


def check_zeta(zeta):
    """zeta as a float when it is a positive damping constant (Ohm*m); IcmilError else."""
    try:
        z = float(zeta)
    except (TypeError, ValueError):
        raise IcmilError(f"damping constant zeta {zeta!r} is not a number (Ohm*m)") from None
    if not z > 0:
        raise IcmilError(f"damping constant zeta {zeta!r} Ohm*m is not positive")
    return z
