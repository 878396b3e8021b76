# ==============================================================================
# readout.py  --  model parameters, temperature read-out and its error
# ==============================================================================

import json
import math
from pathlib import Path

from model import equations as eq

T_STEP   = 1.0                      # C, grid of the read-out
T_LOW    = -40.0
T_HIGH   = 125.0

# range: units switched in, as the controller sets them
UNITS = {"cold": 6, "mid": 5, "hot": 4}
GROUPS = {4: ("4",), 5: ("4", "5"), 6: ("4", "5", "6")}

NOM = 27                            # C, the point the parameters come from
Q1_UNITS = 2                        # mirror units into Q1, one for each of its groups


# ------------------------------------------------------------------------------
# Parameters from the operating points
# ------------------------------------------------------------------------------
def _rotation_mean(points, temp, probe):
    return sum(points[temp, setting][probe] for setting in ("u6", "u6p1", "u6p2")) / 3


def _dvbe(points, temp):
    return sum(points[temp, s]["v(vbe2)"] - points[temp, s]["v(vbe1)"] for s in ("u6", "u6p1", "u6p2")) / 3


def _quadratic_through(xs, ys):
    """(c0, c1, c2) of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    c2 = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    c1 = (y1 - y0) / (x1 - x0) - c2 * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0 ** 2
    return c0, c1, c2


def parameters(points, corner):
    """The model's parameters: magnitudes at 27 C and the loop's own error at each temperature.

    Q0's unit current I_nom, the effective R_nom that carries it, Q0's and the
    unit groups' size a (in Nx = 1 instances of the card), Q1's Vbe and the
    density ratio error rho of the rotated pair, all at 27 C. The loop voltage
    across R, nf VT ln 24 (1 + delta), from the bias block at each temperature.
    """
    T = eq.kelvin(NOM)
    off = points[NOM, "off"]
    six = points[NOM, "u6"]

    I_nom = off["i(vq0)"]
    leakage = sum(off[f"i(vt{group})"] for group in ("4", "5", "6"))
    a_Q0 = (I_nom - leakage) / eq.I_Q0(off["v(vbe)"], T, 1.0, corner)
    # The tie ammeters read all of a unit's base current but the parasitic
    # pnp's share, which leaves through the substrate.
    a_group = {group: six[f"i(vt{group})"] / eq.I_unit(six["v(vbe)"], T, corner, to_tie=True)
               for group in ("4", "5", "6")}

    dT, d = [], []
    for temp in sorted({t for t, _ in points}):
        values = points[temp, "off"]
        T_point = eq.kelvin(temp)
        dT.append(T_point - eq.T_nom)
        d.append((values["v(ib)"] - values["v(xbias.xleaf.nqb)"]) / (eq.n_f(T_point) * eq.V_T(T_point) * eq.LN_24) - 1)
    delta = _quadratic_through(dT, d)
    R_nom = eq.dV_R(T, delta) / I_nom

    rho = math.exp(_dvbe(points, NOM) / (eq.n_f(T) * eq.V_T(T))) / 3

    # Q1 is the two groups that carry one unit each, twice Q0's unit current.
    V_be1_nom = _rotation_mean(points, NOM, "v(vbe1)")
    a_Q1 = Q1_UNITS * I_nom / eq.I_Q0(V_be1_nom, T, 1.0, corner)
    return {
        "corner": corner, "I_nom": I_nom, "R_nom": R_nom, "delta": list(delta),
        "a_Q0": a_Q0, "a_group": a_group, "rho": rho,
        "a_Q1": a_Q1,
    }


# ------------------------------------------------------------------------------
# Model at one temperature
# ------------------------------------------------------------------------------
def V_be_at(T, I, units, fitted):
    """Q0's Vbe at T (K) with units switched in and I from the mirror."""
    on = GROUPS.get(units, ())
    a_units = sum(fitted["a_group"][group] for group in on)
    # leakage of Q0's collector and of the groups switched out (Nx = 8 instances)
    I_off = eq.I_leak(T, 1, fitted["a_Q0"])
    I_off += sum(eq.I_leak(T, 8, fitted["a_group"][group] / 8) for group in fitted["a_group"] if group not in on)
    return eq.V_be(T, I, fitted["a_Q0"], a_units, fitted["corner"], I_off)


def model_at(temp, units, fitted):
    """Vbe of Q0 with units switched in, dVbe and Q1's Vbe at temp (C)."""
    T = eq.kelvin(temp)
    I = eq.I_PTAT(T, fitted["R_nom"], fitted["delta"])
    return {
        "V_be": V_be_at(T, I, units, fitted),
        "dV_be": eq.dV_be(T, fitted["rho"]),
        "V_be1": eq.V_be1(T, Q1_UNITS * I, fitted["a_Q1"], fitted["corner"]),
        "I": I,
    }


def vbe_match(points, fitted):
    """Model against transistors: Vbe at every point with phase 0, dVbe over the rotation."""
    rows = []
    for (temp, setting), values in sorted(points.items()):
        units = {"u4": 4, "u5": 5, "u6": 6}.get(setting)
        if units is None:
            continue
        model = model_at(temp, units, fitted)
        rows.append({"temp": temp, "units": units, "transistors_mv": values["v(vbe)"] * 1e3,
                     "model_mv": model["V_be"] * 1e3, "error_mv": (model["V_be"] - values["v(vbe)"]) * 1e3})
    dvbe_rows = []
    for temp in sorted({t for t, setting in points if setting == "u6p2"}):
        model = model_at(temp, 6, fitted)
        measured = _dvbe(points, temp)
        dvbe_rows.append({"temp": temp, "transistors_mv": measured * 1e3, "model_mv": model["dV_be"] * 1e3,
                          "error_mv": (model["dV_be"] - measured) * 1e3})
    return {
        "vbe": rows, "dvbe": dvbe_rows,
        "vbe_error_mv": worst_magnitude([row["error_mv"] for row in rows]),
        "dvbe_error_mv": worst_magnitude([row["error_mv"] for row in dvbe_rows]),
    }


def match_table(match):
    lines = ["  T C  units  transistors mV  model mV  error mV"]
    for row in match["vbe"]:
        lines.append(f"{row['temp']:5d}  {row['units']:5d}  {row['transistors_mv']:14.3f}  {row['model_mv']:8.3f}"
                     f"  {row['error_mv']:+8.3f}")
    for row in match["dvbe"]:
        lines.append(f"{row['temp']:5d}  dVbe   {row['transistors_mv']:14.3f}  {row['model_mv']:8.3f}"
                     f"  {row['error_mv']:+8.3f}")
    return lines


def worst_magnitude(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise ValueError("no values to take the worst of")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


# ------------------------------------------------------------------------------
# Read-out over temperature
# ------------------------------------------------------------------------------
def grid():
    count = int(round((T_HIGH - T_LOW) / T_STEP))
    return [T_LOW + index * T_STEP for index in range(count + 1)]


def record(fitted):
    """The model over -40 to 125 C: Q0's Vbe in each range and with no units
    (off), dVbe, X = dVbe / Vbe of each range, and Q1's Vbe."""
    rows = []
    for temp in grid():
        T = eq.kelvin(temp)
        I = eq.I_PTAT(T, fitted["R_nom"], fitted["delta"])
        dV_be = eq.dV_be(T, fitted["rho"])
        row = {"temp": temp, "dV_be": dV_be}
        for name, units in UNITS.items():
            row[f"V_be_{name}"] = V_be_at(T, I, units, fitted)
            row[f"X_{name}"] = dV_be / row[f"V_be_{name}"]
        row["V_be_off"] = V_be_at(T, I, 0, fitted)
        row["V_be1"] = eq.V_be1(T, Q1_UNITS * I, fitted["a_Q1"], fitted["corner"])
        rows.append(row)
    return rows


def D(X, C):
    C1, C2, C3 = C
    return C1 * X ** 2 + C2 * X + C3


def load_coefficients(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"coefficients {path}: {error}") from None
    for name in UNITS:
        C = data.get("ranges", {}).get(name, {}).get("C")
        if not (isinstance(C, list) and len(C) == 3 and all(isinstance(c, (int, float)) for c in C)):
            raise ValueError(f"coefficients {path}: range {name} has no three numbers C")
    for key in ("vth1", "vth2", "window_v"):
        if not isinstance(data.get(key), (int, float)):
            raise ValueError(f"coefficients {path}: {key} is missing")
    return data


def candidate_ranges(V_be1, coefficients):
    """Ranges that the controller can choose at this Q1 Vbe.

    cmp1 is high above vth1 (cold) and cmp2 above vth2. Within window_v of a
    threshold, the residual offset and the hysteresis can put the decision
    either way, so both ranges are candidates there.
    """
    window = coefficients["window_v"]
    choices = set()
    for shift in (-window, 0.0, window):
        V = V_be1 + shift
        choices.add("cold" if V > coefficients["vth1"] else "mid" if V > coefficients["vth2"] else "hot")
    return sorted(choices, key=list(UNITS).index)


def temperature_error(rows, coefficients):
    """Signed error of largest magnitude over the grid, in the worse of the candidate ranges."""
    errors = []
    for row in rows:
        for name in candidate_ranges(row["V_be1"], coefficients):
            errors.append((D(row[f"X_{name}"], coefficients["ranges"][name]["C"]) - row["temp"], row["temp"], name))
    worst = worst_magnitude([error for error, _, _ in errors])
    _, at, name = next(item for item in errors if item[0] == worst)
    return {"worst_c": worst, "worst_at_c": at, "worst_range": name}
