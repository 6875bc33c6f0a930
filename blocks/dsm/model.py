"""Behavioural model of SOMNI's second-order single-bit switched-capacitor
delta-sigma loop (numpy / plain python).

Structure (default ``"ciff"``): second-order CIFF with input feed-in
("low-distortion" feed-forward, Silva-Steensgaard)::

    x1[n+1] = x1[n] + (Cs1*u[n] - Cd1*v[n]) / Ci1          (integrator 1, DAC into it)
    x2[n+1] = x2[n] + Cs2*x1[n] / Ci2                       (integrator 2)
    y[n]    = (Cf0*u[n] + Cf1*x1[n] + Cf2*x2[n]) / (Cf0+Cf1+Cf2)   (passive cap summer)
    v[n]    = vref * sign(y[n] - offset + hyst/2 * sign(v[n-1]))

With a1 = Cs1/Ci1 (= Cd1/Ci1), a2 = Cs2/Ci2 the NTF is (1 - z^-1)^2 when
Cf1*a1 : Cf2*a1*a2 = 2 : 1 (any overall scale: the 1-bit quantiser has no
fixed gain).  Because the input is fed forward to the quantiser, the
integrators process only shaped quantisation error, so their swings are
small and independent of the input amplitude to first order -- which is
what a 0.6 V inverter integrator needs.  ``"cifb"`` (Boser-Wooley: DAC into
both integrators, y = x2) is included for comparison only.

All voltages are relative to mid-rail (VDD/2).  Single-ended, VDD/GND DAC
levels: vref = VDD/2 = 0.3 V, full scale = +-vref.

Non-idealities (class :class:`Nonideal`):
* finite, output-dependent integrator gain  A(x) = A0 / (1 + (x/vknee)^4):
  flat near mid-rail, falling fast as the inverter's devices leave
  saturation near the rails.  An SC integrator with gain A and input cap
  Cin updates as  x' = (Ci*(1+1/A)*x + q) / (Ci*(1+1/A) + Cin/A)  (leaky,
  and with gain error), evaluated with A at the present output;
* output clip at +-vclip;
* kT/C noise: each cycle a sampling cap C is charged in one phase and
  discharged into the virtual ground in the other, each phase leaving kT*C
  of charge variance, so the charge dumped on Ci has variance 2*k*T*C per
  sampling cap (times ``noise_factor`` for the switch/inverter excess);
  the comparator summer adds kT/(Cf0+Cf1+Cf2) of voltage variance;
* comparator offset and hysteresis;
* capacitor-ratio errors: perturb the cap values (:func:`perturb_caps`).

Also: :func:`read_caps` takes the cap values from a SPICE netlist.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict, replace
from pathlib import Path

import numpy as np

from somni.sim import spice_number

K_B = 1.380649e-23

# sky130 MiM (cap_mim_m3_1), typical values from the kit's
# libs.tech/combined/continuous/parameters_cap_nom.spice + models_capacitors.spice:
#   C = Ca * (W + dw) * (L + dw) ,  Ca = 2.0e-15 F/um^2 (sw_cap_mim_ca), dw = 0.15 um (sw_cap_mim_dw)
# (the older libs.tech/combined/rescap/res_typical__cap_typical__lin.spice gives
#  C = Ca*W*L + Cp*2*(W+L), camimc = 2.00 fF/um^2, cpmimc = 0.19 fF/um; selectable.)
MIM_CA = 2.0e-15
MIM_DW = 0.15
MIM_CP = 0.19e-15
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Caps:
    """Loop capacitors in farads.  cd1 = DAC cap of integrator 1 (None: Cs1 is
    shared for input and DAC, the usual single-bit arrangement); cd2 = DAC cap
    of integrator 2 (CIFB only)."""
    cs1: float
    ci1: float
    cs2: float
    ci2: float
    cf0: float = 0.0
    cf1: float = 0.0
    cf2: float = 0.0
    cd1: float | None = None
    cd2: float = 0.0

    def scaled(self, **factors) -> "Caps":
        return replace(self, **{k: getattr(self, k) * f for k, f in factors.items()})

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class Nonideal:
    a0: float = math.inf        # integrator DC gain (V/V)
    vknee: float = 0.2          # gain halves at |x| = vknee (V from mid-rail)
    vclip: float = math.inf     # hard output limit (V from mid-rail)
    temp: float = 300.0         # K; kT/C noise on when thermal=True
    thermal: bool = False
    noise_factor: float = 1.0   # excess over 2kT/C per sampling cap (power)
    comp_offset: float = 0.0    # V at the comparator input y
    comp_hyst: float = 0.0      # V, full width
    comp_noise: float = 0.0     # V rms at the comparator input


IDEAL = Nonideal()


@dataclass
class SimResult:
    bits: np.ndarray            # +-1, int8
    x1: np.ndarray
    x2: np.ndarray
    vref: float

    @property
    def v(self) -> np.ndarray:
        return self.bits * self.vref

    def swing(self, q: float = 100.0) -> tuple[float, float]:
        """Peak |x1|, |x2| (q = percentile of |x|, 100 = maximum)."""
        return (float(np.percentile(np.abs(self.x1), q)), float(np.percentile(np.abs(self.x2), q)))


def ciff_caps(a1: float, a2: float, g: float = 1.0, cs1: float = 1e-12, cs2: float = 0.25e-12,
              cf0: float = 50e-15) -> Caps:
    """CIFF caps for integrator gains a1, a2 with NTF (1-z^-1)^2 scaled by g
    (g sets the feed-forward weight relative to the input feed-in Cf0)."""
    return Caps(cs1=cs1, ci1=cs1 / a1, cs2=cs2, ci2=cs2 / a2,
                cf0=cf0, cf1=cf0 * 2.0 * g / a1, cf2=cf0 * g / (a1 * a2))


def boser_wooley_caps(cs1: float = 1e-12, cs2: float = 0.25e-12) -> Caps:
    """CIFB reference: a1 = a2 = 0.5, second DAC = Cs2 (NTF (1-z^-1)^2 for quantiser gain 4)."""
    return Caps(cs1=cs1, ci1=2 * cs1, cs2=cs2, ci2=2 * cs2, cd2=cs2)


def simulate(u, caps: Caps, vref: float = 0.3, ni: Nonideal = IDEAL, seed: int = 0,
             structure: str = "ciff") -> SimResult:
    """Run the loop on input samples u (V from mid-rail). Returns bits and states."""
    u = np.asarray(u, dtype=float)
    n = u.size
    cs1, ci1, cs2, ci2 = caps.cs1, caps.ci1, caps.cs2, caps.ci2
    cd1 = cs1 if caps.cd1 is None else caps.cd1
    cd2 = caps.cd2
    # charge each integrator sees at its virtual ground (for the finite-gain update)
    cin1 = cs1 + (0.0 if caps.cd1 is None else cd1)
    cin2 = cs2 + (cd2 if structure == "cifb" else 0.0)
    csum = caps.cf0 + caps.cf1 + caps.cf2
    rng = np.random.default_rng(seed)
    if ni.thermal:
        kt = K_B * ni.temp * ni.noise_factor
        q1 = math.sqrt(2 * kt * cin1)            # charge rms into Ci1 per cycle
        q2 = math.sqrt(2 * kt * cin2)
        vs = math.sqrt(K_B * ni.temp / csum) if structure == "ciff" and csum > 0 else 0.0
        n1 = (rng.standard_normal(n) * q1).tolist()
        n2 = (rng.standard_normal(n) * q2).tolist()
        ny = rng.standard_normal(n) * math.hypot(vs, ni.comp_noise)
    else:
        n1 = n2 = [0.0] * n
        ny = rng.standard_normal(n) * ni.comp_noise if ni.comp_noise > 0 else np.zeros(n)
    ny = ny.tolist()
    uq1 = (u * cs1).tolist()
    ul = u.tolist()
    a0 = ni.a0
    finite = math.isfinite(a0)
    vk4 = ni.vknee ** 4
    vc = ni.vclip
    off, hh = ni.comp_offset, ni.comp_hyst / 2
    if structure == "ciff":
        w0, w1, w2 = caps.cf0 / csum, caps.cf1 / csum, caps.cf2 / csum
    elif structure == "cifb":
        w0, w1, w2 = 0.0, 0.0, 1.0
    else:
        raise ValueError(structure)
    bits = np.empty(n, dtype=np.int8)
    x1o = np.empty(n)
    x2o = np.empty(n)
    x1 = x2 = 0.0
    vp = 1.0
    d1 = cd1 * vref
    d2 = cd2 * vref
    cifb = structure == "cifb"
    out_b = [0] * n
    out1 = [0.0] * n
    out2 = [0.0] * n
    for i in range(n):
        y = w0 * ul[i] + w1 * x1 + w2 * x2 + ny[i]
        vp = 1.0 if (y - off + hh * vp) >= 0.0 else -1.0
        out_b[i] = vp
        out1[i] = x1
        out2[i] = x2
        qa = uq1[i] - vp * d1 + n1[i]
        qb = cs2 * x1 + n2[i] - (vp * d2 if cifb else 0.0)
        if finite:
            ga = a0 / (1.0 + x1 * x1 * x1 * x1 / vk4)
            gb = a0 / (1.0 + x2 * x2 * x2 * x2 / vk4)
            ca = ci1 * (1.0 + 1.0 / ga)
            cb = ci2 * (1.0 + 1.0 / gb)
            x1n = (ca * x1 + qa) / (ca + cin1 / ga)
            x2n = (cb * x2 + qb) / (cb + cin2 / gb)
        else:
            x1n = x1 + qa / ci1
            x2n = x2 + qb / ci2
        x1 = vc if x1n > vc else (-vc if x1n < -vc else x1n)
        x2 = vc if x2n > vc else (-vc if x2n < -vc else x2n)
    bits[:] = out_b
    x1o[:] = out1
    x2o[:] = out2
    return SimResult(bits=bits, x1=x1o, x2=x2o, vref=vref)


def perturb_caps(caps: Caps, sigma_rel: float, rng: np.random.Generator) -> Caps:
    """Independent relative errors (std sigma_rel) on every cap: ratio errors."""
    d = {}
    for k, v in caps.as_dict().items():
        if v is None or v == 0:
            continue
        d[k] = v * (1.0 + sigma_rel * rng.standard_normal())
    return replace(caps, **d)


# ---------------------------------------------------------------- netlist ---
def mim_cap(w: float, l: float, m: float = 1.0, model: str = "combined") -> float:
    """cap_mim_m3_1 capacitance (F) for W, L in um.  model='combined'
    (kit's current model, Ca*(W+dw)*(L+dw)) or 'rescap' (Ca*W*L + 2*Cp*(W+L))."""
    if model == "combined":
        return m * MIM_CA * (w + MIM_DW) * (l + MIM_DW)
    if model == "rescap":
        return m * (MIM_CA * w * l + 2 * MIM_CP * (w + l))
    raise ValueError(model)


def _logical_lines(text: str):
    buf = None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if buf is not None:
                buf += " " + line.lstrip()[1:]
            continue
        if buf is not None:
            yield buf
        buf = line.strip()
    if buf is not None:
        yield buf


def read_caps(netlist_path, names=None, model: str = "combined") -> dict[str, float]:
    """Capacitances (F) of cap instances in a SPICE netlist.

    Recognises ``X<name> a b sky130_fd_pr__cap_mim_m3_1 W=.. L=.. [MF=..] [m=..|mult=..]``
    (W, L in um; the xschem symbol writes both MF and m with the same value,
    so the multiplier is m, else mult, else MF, else 1) and plain
    ``C<name> a b <value>`` (or ``c=<value>``).  Keys are the instance names
    without the leading X, lower-case (``XCs1`` -> ``cs1``, ``Cci1`` ->
    ``cci1``).  When ``names`` is given, returns exactly those keys (case-
    insensitive) and raises KeyError for a missing one.
    """
    text = Path(netlist_path).read_text()
    out: dict[str, float] = {}
    for line in _logical_lines(text):
        if line.startswith("."):
            continue
        toks = line.split()
        inst = toks[0]
        params = {}
        pos = []
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                pos.append(t)
        head = inst[0].lower()
        if head == "x" and any(p.lower() == MIM_MODEL for p in pos):
            w = spice_number(params.get("w", "1"))
            l = spice_number(params.get("l", "1"))
            mult = 1.0
            for key in ("m", "mult", "mf"):
                if key in params:
                    mult = spice_number(params[key])
                    break
            out[inst[1:].lower()] = mim_cap(w, l, mult, model)
        elif head == "c":
            if "c" in params:
                val = spice_number(params["c"])
            elif len(pos) >= 3:
                val = spice_number(pos[2])
            else:
                continue
            mult = spice_number(params["m"]) if "m" in params else 1.0
            out[inst.lower()] = val * mult
    if names is None:
        return out
    res = {}
    for nm in names:
        key = nm.lower()
        if key not in out:
            raise KeyError(f"capacitor {nm!r} not in {netlist_path}")
        res[nm] = out[key]
    return res


def caps_from_netlist(netlist_path, mapping: dict[str, str], model: str = "combined") -> Caps:
    """Build :class:`Caps` from a netlist: mapping Caps-field -> instance name."""
    vals = read_caps(netlist_path, list(mapping.values()), model)
    return Caps(**{field_: vals[inst] for field_, inst in mapping.items()})
