# ==============================================================================
# equations.py  --  Vbe, dVbe and the PTAT current against temperature
# ==============================================================================

import functools
import math
import re
from pathlib import Path

k = 1.380649e-23         # J/K
q = 1.602176634e-19      # C
T_nom = 300.15           # K, the card's tnom of 27 C

# ------------------------------------------------------------------------------
# npn13G2 card, per instance of Nx = 1 (the card's Nx*0.25)
# ------------------------------------------------------------------------------
# Typed in from the kit's VBIC card. Each term is (I at tnom, emission
# coefficient, temperature exponent X, activation energy E_a in eV).
n_f0  = 1.018
t_nf  = 1.5e-4           # 1/K

TRANSFER = (4.81e-17 * 0.25, n_f0, 2.30, 1.056)     # is, nf, xis, ea

# A compensation unit in deep saturation (emitter and collector tied) draws
# every forward base current of the card and the parasitic pnp's transfer
# current into the substrate; the npn's own transfer current circulates
# between its tied terminals.
UNIT_BASE = {
    "ibei":  (1.9e-19 * 0.25, 1.066, 3.30, 1.056),
    "iben":  (4.0e-16 * 0.25, 2.00, 3.30, 1.12),
    "ibci":  (1.5e-20 * 0.25, 1.103, 3.30, 1.12),   # nci, xii, eaic
    "ibcn":  (1.0e-15 * 0.25, 1.96, 3.30, 1.12),    # ncn, xin, eanc
    "ibeip": (4.0e-19 * 0.25, 1.103, 3.30, 1.12),   # nci, xii, eaic
    "ibenp": (2.0e-14 * 0.25, 1.96, 3.30, 1.12),    # ncn, xin, eanc
    "isp":   (4.0e-20 * 0.25, 1.04, 2.30, 1.12),    # nfp, xis, eais
}

# Q0 is diode-connected (Vbc = 0), so only its base-emitter diodes add.
Q0_BASE = {name: UNIT_BASE[name] for name in ("ibei", "iben")}

# Reverse leakage of the collector-substrate junction, per instance: (I at
# tnom for Nx = 1 and its exponent of Nx*0.25, emission coefficient, X, E_a).
# It loads Q0's base node through Q0's own collector and through every unit
# group that is switched out, whose floating tie node it pulls down.
SUBSTRATE = {
    "ibcip": (2.0e-15, 0.7, 1.00, 3.30, 1.12),      # ncip, xii, eais
    "ibcnp": (5.0e-15, 1.0, 1.50, 3.30, 1.12),      # ncnp, xin, eans
}

# Forward Early effect of the transfer current through the base-emitter
# depletion charge: ver, pe, me of the card.
V_ER = 5.3
P_E  = 0.92
M_E  = 0.12
E_AIE = 1.056            # the card's eaie, which also maps pe

# ------------------------------------------------------------------------------
# Composite R of the PTAT loop
# ------------------------------------------------------------------------------
# The rppd body, rsil and rhigh of kw_bias are sized for no first-order TC;
# what is left is the second-order term of the composite.
R_tc1 = 0.0              # 1/K
R_tc2 = 0.52e-6          # 1/K^2

LN_24 = math.log(24)     # density ratio of the loop: Qb 128 emitters at 1 unit, Qa 16 at 3
LN_3 = math.log(3)       # current density ratio of Q2 and Q1


def kelvin(t):
    return t + 273.15


def V_T(T):
    return k * T / q


def n_f(T):
    """The card's emission coefficient, nf (1 + tnf (T - tnom))."""
    return n_f0 * (1 + t_nf * (T - T_nom))


# The saturation currents and pe depend on T alone, and every Vbe solve
# calls them at each step of its bisection, so they are kept.
@functools.lru_cache(maxsize=None)
def I_sat(term, T, factor=1.0):
    """A saturation current of the card at T (VBIC law)."""
    I_nom, n, X, E_a = term
    r = T / T_nom
    return factor * I_nom * r ** (X / n) * math.exp(-E_a * (1 - r) / (n * V_T(T)))


def diode(term, V, T, factor=1.0):
    """I_s (exp(V / n VT) - 1); the -1 counts for the n = 2 terms hot."""
    n = n_f(T) if term is TRANSFER else term[1]
    return I_sat(term, T, factor) * math.expm1(V / (n * V_T(T)))


@functools.lru_cache(maxsize=None)
def P_E_at(T):
    """The card's built-in potential pe at T (VBIC mapping)."""
    r = T / T_nom
    V_t = V_T(T)
    psi_0 = 2 * (V_t / r) * math.log(math.exp(0.5 * P_E * r / V_t) - math.exp(-0.5 * P_E * r / V_t))
    psi = psi_0 * r - 3 * V_t * math.log(r) - E_AIE * (r - 1)
    return psi + 2 * V_t * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-psi / V_t))))


def q_1(V, T):
    """Normalised base charge of the transfer current, 1 + q_je / ver."""
    P = P_E_at(T)
    q_je = P * (1 - (1 - V / P) ** (1 - M_E)) / (1 - M_E)
    return 1 + q_je / V_ER


def I_leak(T, Nx, instances):
    """Collector-substrate leakage of instances of size Nx at full reverse bias."""
    total = 0.0
    for I_unit_nom, exponent, n, X, E_a in SUBSTRATE.values():
        total += I_sat((I_unit_nom * (Nx * 0.25) ** exponent, n, X, E_a), T)
    return instances * total


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def I_Q0(V, T, a_Q0, corner):
    """Q0's current at Vbe = V: a_Q0 instances' worth of transfer and base current."""
    I = diode(TRANSFER, V, T, corner["vbic_is"]) / q_1(V, T)
    I += diode(Q0_BASE["ibei"], V, T, corner["vbic_ibei"]) + diode(Q0_BASE["iben"], V, T)
    return a_Q0 * I


def I_unit(V, T, corner, to_tie=False):
    """Base current of one saturated Nx = 1 instance with its base at V; with
    to_tie, only the part that returns through the tie node (all but the
    parasitic pnp's transfer current into the substrate)."""
    return sum(diode(term, V, T, corner["vbic_ibei"] if name == "ibei" else 1.0)
               for name, term in UNIT_BASE.items() if not (to_tie and name == "isp"))


def I_comp(V, T, a_units, corner):
    """Current of the compensation units switched in: a_units instances' worth."""
    return a_units * I_unit(V, T, corner)


# ------------------------------------------------------------------------------
# PTAT current
# ------------------------------------------------------------------------------
def R(T, R_nom):
    dT = T - T_nom
    return R_nom * (1 + R_tc1 * dT + R_tc2 * dT ** 2)


def dV_R(T, delta):
    """Loop voltage across R: nf(T) VT ln 24, with the loop's own error
    delta = (d0, d1, d2), a quadratic in T - tnom from the bias block."""
    d0, d1, d2 = delta
    dT = T - T_nom
    return n_f(T) * V_T(T) * LN_24 * (1 + d0 + d1 * dT + d2 * dT ** 2)


def I_PTAT(T, R_nom, delta):
    """Q0's mirror unit, dV_R / R, with R_nom the resistance that carries it at tnom."""
    return dV_R(T, delta) / R(T, R_nom)


# ------------------------------------------------------------------------------
# Vbe and dVbe
# ------------------------------------------------------------------------------
def V_be(T, I, a_Q0, a_units, corner, I_off=0.0):
    """Q0's Vbe where its own current, that of the units switched in and the
    leakage I_off drawn through Q0's collector and the units switched out add to I."""
    def excess(V):
        return I_Q0(V, T, a_Q0, corner) + I_comp(V, T, a_units, corner) + I_off - I

    # The card's depletion charge holds up to fc pe (fc = 0.8).
    low, high = 0.0, 0.8 * P_E_at(T)
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"no Vbe between {low} and {high} V carries {I:.4g} A at {T:.2f} K")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
        if high - low < 1e-10:
            break
    return 0.5 * (low + high)


def dV_be(T, rho):
    """dVbe averaged over the rotation, nf(T) VT ln(3 rho); rho is the
    sample's density ratio error."""
    return n_f(T) * V_T(T) * (LN_3 + math.log(rho))


def V_be1(T, I_1, a_Q1, corner):
    """Q1's Vbe: its two groups (a_Q1 instances) carry I_1 by the same law as
    Q0 with no units, and leak through their own collectors."""
    return V_be(T, I_1, a_Q1, 0.0, corner, I_leak(T, 1, a_Q1))


# ------------------------------------------------------------------------------
# Corner of the card
# ------------------------------------------------------------------------------
def corner_factors(header, kit=None):
    """vbic_is and vbic_ibei of the HBT corner that a simulation header loads."""
    text = Path(header).read_text()
    found = re.search(r"(?im)^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)\s*$", text)
    if not found:
        raise ValueError(f"{header} loads no HBT corner")
    library = Path(kit or found[1])
    section = re.search(rf"(?ims)^\.LIB\s+{re.escape(found[2])}\s*$(.*?)^\.ENDL", library.read_text())
    if not section:
        raise ValueError(f"{library} has no section {found[2]}")
    factors = dict(re.findall(r"(?im)^\.param\s+(vbic_is|vbic_ibei)\s*=\s*([-+.\deE]+)\s*$", section[1]))
    if set(factors) != {"vbic_is", "vbic_ibei"}:
        raise ValueError(f"section {found[2]} of {library} lacks vbic_is or vbic_ibei")
    return {name: float(value) for name, value in factors.items()}
