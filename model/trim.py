# ==============================================================================
# trim.py  --  one-point trim of Q0's Vbe and the trimmed read-out
# ==============================================================================

import itertools

from model import readout
from model.readout import D

# T_0 sits near the middle of -40 to 125 C, so the parts of the error that
# are not PTAT grow about equally towards both ends, and 20 C inside the mid
# range, so the controller's range at T_0 is never in doubt. At 27 C, 3 C
# under vth1, the 125 C end takes most of the error, and moving T_0 across
# 25 to 35 C moves the 125 C error by about 0.4 C.
T_0 = 50.0                          # C
T_0_ERROR = 0.1                     # C, how well the test floor must know T_0
READS = 36                          # reads averaged at T_0, whole rotations

# Noise of one read, (dVbe, Vbe) in V rms: estimates from .noise, datasheet
# section 4.4 (make noise on commit 1b2389f, the 16:128 bias pair), each at
# its corner's own temperature and used at T_0.
NOISE = {
    "typical":   (58.8e-6, 51.1e-6),
    "slow_cold": (51.4e-6, 42.0e-6),
    "fast_hot":  (71.7e-6, 62.5e-6),
}

SIGMA_DV_BE_SCHEMATIC = 0.0196e-3   # V, schematic core_match, 20 samples, typical, commit 4381bd7


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def check_T_0(T_0):
    if not readout.T_LOW <= T_0 <= readout.T_HIGH:
        raise ValueError(f"trim temperature {T_0} C is outside {readout.T_LOW:g} to {readout.T_HIGH:g} C")
    if T_0 not in readout.grid():
        raise ValueError(f"trim temperature {T_0} C is not a point of the read-out grid")
    return T_0


def row_at(rows, temp):
    for row in rows:
        if row["temp"] == temp:
            return row
    raise ValueError(f"the record holds no row at {temp} C")


def check_record(rows):
    """Every row must hold what the trim reads."""
    keys = {"temp", "V_be1", "dV_be", "V_be_off"} | {f"V_be_{name}" for name in readout.UNITS}
    for row in rows:
        missing = keys - set(row)
        if missing:
            raise ValueError(f"the record's row at {row.get('temp')} C lacks {', '.join(sorted(missing))}")
    return rows


def V_be(row, name, compensation):
    """Q0's Vbe in range name, or with no units when the compensation is off."""
    key = f"V_be_{name}" if compensation else "V_be_off"
    if key not in row or "dV_be" not in row:
        raise ValueError(f"the record's row at {row.get('temp')} C holds no {key} or dV_be")
    return row[key]


def frozen_noise(corner, reads=READS):
    """3 sigma of the trim's dVbe and Vbe averages over reads, (n_dV, n_V) in V."""
    if corner not in NOISE:
        raise ValueError(f"no noise estimate for corner {corner}")
    if not (isinstance(reads, int) and reads >= 1):
        raise ValueError(f"{reads} reads at T_0")
    sigma_dV, sigma_V = NOISE[corner]
    return 3 * sigma_dV / reads ** 0.5, 3 * sigma_V / reads ** 0.5


# ------------------------------------------------------------------------------
# Trim at T_0
# ------------------------------------------------------------------------------
def X_at(temp, C, X_near):
    """The X that range coefficients C read as temp, the root of D nearest X_near."""
    C1, C2, C3 = C
    if C1 == 0:
        return (temp - C3) / C2
    discriminant = C2 ** 2 - 4 * C1 * (C3 - temp)
    if discriminant < 0:
        raise ValueError(f"coefficients {C} never read {temp} C")
    roots = [(-C2 + sign * discriminant ** 0.5) / (2 * C1) for sign in (1, -1)]
    return min(roots, key=lambda X: abs(X - X_near))


def delta_0(V_be_0, dV_be_0, T_0, C):
    """Vbe offset that makes C read T_0 from X_0 = dVbe_0 / (Vbe_0 - delta_0)."""
    X_0 = X_at(T_0, C, dV_be_0 / V_be_0)
    return V_be_0 - dV_be_0 / X_0


def X_trimmed(row, name, delta_0, dV_be_0, compensation):
    """X of a later read with Vbe - delta_0 dVbe / dVbe_0 in place of Vbe."""
    dV_be = row["dV_be"]
    return dV_be / (V_be(row, name, compensation) - delta_0 * dV_be / dV_be_0)


def trims(rows, coefficients, compensation=True, T_0=T_0, n_dV=0.0, n_V=0.0, T_0_error=0.0):
    """(trim range, delta_0, dVbe_0) for each range the controller can choose at T_0.

    The reads at T_0 carry the offsets n_dV and n_V, and the test floor's
    temperature is T_0 while T_0 + T_0_error is taken for it.
    """
    row_0 = row_at(check_record(rows), check_T_0(T_0))
    result = []
    for name in readout.candidate_ranges(row_0["V_be1"], coefficients):
        V_be_0 = V_be(row_0, name, compensation) + n_V
        dV_be_0 = row_0["dV_be"] + n_dV
        C = coefficients["ranges"][name]["C"]
        result.append((name, delta_0(V_be_0, dV_be_0, T_0 + T_0_error, C), dV_be_0))
    return result


# ------------------------------------------------------------------------------
# Trimmed read-out
# ------------------------------------------------------------------------------
def errors(rows, coefficients, compensation=True, **offsets):
    """(error, temp, read range, trim range) at every grid point and candidate range."""
    result = []
    for trim_range, delta, dV_be_0 in trims(rows, coefficients, compensation, **offsets):
        for row in rows:
            for name in readout.candidate_ranges(row["V_be1"], coefficients):
                X = X_trimmed(row, name, delta, dV_be_0, compensation)
                result.append((D(X, coefficients["ranges"][name]["C"]) - row["temp"], row["temp"], name, trim_range))
    return result


def temperature_error(rows, coefficients, compensation=True, **offsets):
    """Signed error of largest magnitude over the grid, the candidate ranges of
    each read and the candidate ranges of the trim."""
    found = errors(rows, coefficients, compensation, **offsets)
    worst = readout.worst_magnitude([error for error, _, _, _ in found])
    _, at, name, trim_range = next(item for item in found if item[0] == worst)
    return {"worst_c": worst, "worst_at_c": at, "worst_range": name, "trim_range": trim_range}


def shifts(rows, coefficients, compensation=True, T_0=T_0, **offsets):
    """Change of the trimmed read-out that offsets of the trim reads cause, by
    (temp, read range, trim range)."""
    plain = {(at, name, trim_range): error for error, at, name, trim_range
             in errors(rows, coefficients, compensation, T_0=T_0)}
    return {(at, name, trim_range): error - plain[at, name, trim_range] for error, at, name, trim_range
            in errors(rows, coefficients, compensation, T_0=T_0, **offsets)}


def shift(rows, coefficients, compensation=True, T_0=T_0, **offsets):
    """Largest change of the trimmed read-out over the grid, every candidate
    range of the read and of the trim, that offsets of the trim reads cause."""
    return max(abs(change) for change in shifts(rows, coefficients, compensation, T_0, **offsets).values())


def constant_terms(rows, coefficients, corner, compensation=True, reads=READS, T_0=T_0):
    """Bound of the read-out's shift at each (temp, read range, trim range)
    from the trim's frozen noise and T_0's error, at their bounds and in
    the worst signs."""
    n_dV, n_V = frozen_noise(corner, reads)
    bound = {}
    for s_dV, s_V, s_T in itertools.product((1, -1), repeat=3):
        found = shifts(rows, coefficients, compensation, T_0=T_0,
                       n_dV=s_dV * n_dV, n_V=s_V * n_V, T_0_error=s_T * T_0_ERROR)
        for key, change in found.items():
            bound[key] = max(bound.get(key, 0.0), abs(change))
    return bound


def worst_case(rows, coefficients, corner, compensation=True, reads=READS, T_0=T_0):
    """The trimmed error with the frozen noise and T_0's error added.

    Both are fixed for a part once it is trimmed, so they are taken at their
    bounds (noise at 3 sigma) and in the worst signs, and the largest shift
    they cause anywhere is added to the sample's worst error with that
    error's own sign. The figure's magnitude then bounds every read of the
    sample, and the row's mean +- 3 sigma over the samples carries the two
    terms linearly on top of the mismatch's 3 sigma, never less than adding
    them in power. Taking the sign from each bounded read instead would flip
    it between samples whose high and low extremes are close, and widen the
    row's sigma for no physical reason.
    """
    term = max(constant_terms(rows, coefficients, corner, compensation, reads, T_0).values())
    plain = temperature_error(rows, coefficients, compensation, T_0=T_0)
    worst = plain["worst_c"] + (term if plain["worst_c"] >= 0 else -term)
    return dict(plain, worst_c=worst, noiseless_c=plain["worst_c"], constant_term_c=term)


# ------------------------------------------------------------------------------
# Ratio error of the rotated pair
# ------------------------------------------------------------------------------
def with_gain(rows, gain):
    """The record with dVbe scaled by 1 + gain and X recomputed."""
    scaled = []
    for row in rows:
        new = dict(row, dV_be=row["dV_be"] * (1 + gain))
        for name in readout.UNITS:
            new[f"X_{name}"] = new["dV_be"] / new[f"V_be_{name}"]
        scaled.append(new)
    return scaled


def gain_term(rows, coefficients, gain, temp=readout.T_HIGH, T_0=T_0):
    """Change of the trimmed read-out at temp when dVbe carries the gain error,
    with the trim and the read in the same ranges; signed, largest magnitude."""
    before = {(name, trim_range): error for error, at, name, trim_range
              in errors(rows, coefficients, T_0=T_0) if at == temp}
    after = [error - before[name, trim_range] for error, at, name, trim_range
             in errors(with_gain(rows, gain), coefficients, T_0=T_0) if at == temp and (name, trim_range) in before]
    if not after:
        raise ValueError(f"no read at {temp} C")
    return readout.worst_magnitude(after)


def ratio_terms(rows, coefficients, T_0=T_0):
    """The sample's ratio term and the schematic's 3 sigma one, in C at 125 C.

    The sample's dVbe is compared with the typical samples' mean at 27 C,
    dV_be_nom of the trimmed coefficients.
    """
    dV_be_nom = coefficients.get("dV_be_nom")
    if not isinstance(dV_be_nom, (int, float)) or dV_be_nom <= 0:
        raise ValueError("the trimmed coefficients hold no dV_be_nom")
    epsilon = row_at(rows, readout.NOM)["dV_be"] / dV_be_nom - 1
    nominal = with_gain(rows, 1 / (1 + epsilon) - 1)
    sample = gain_term(nominal, coefficients, epsilon, T_0=T_0)
    schematic = gain_term(nominal, coefficients, 3 * SIGMA_DV_BE_SCHEMATIC / dV_be_nom, T_0=T_0)
    return sample, abs(schematic)


# ------------------------------------------------------------------------------
# Coefficients of the trimmed read-out
# ------------------------------------------------------------------------------
def load_coefficients(path, compensation):
    """Trimmed read-out coefficients, which must be fitted for this T_0 and compensation."""
    data = readout.load_coefficients(path)
    if data.get("T_0_c") != T_0:
        raise ValueError(f"coefficients {path} are fitted for T_0 = {data.get('T_0_c')}, not {T_0} C")
    if data.get("compensation") is not compensation:
        raise ValueError(f"coefficients {path} are not fitted with the compensation {'on' if compensation else 'off'}")
    if not isinstance(data.get("dV_be_nom"), (int, float)):
        raise ValueError(f"coefficients {path}: dV_be_nom is missing")
    return data


# ------------------------------------------------------------------------------
# Figures of one sample
# ------------------------------------------------------------------------------
def figures(rows, trimmed, trimmed_off, corner, reads=READS, T_0=T_0):
    """The trimmed errors with compensation on and off, the two constant
    terms alone (largest shift of the read-out, in C) and the ratio terms."""
    n_dV, n_V = frozen_noise(corner, reads)
    on = worst_case(rows, trimmed, corner, True, reads, T_0)
    off = worst_case(rows, trimmed_off, corner, False, reads, T_0)
    noise = max(shift(rows, trimmed, T_0=T_0, n_dV=s_dV * n_dV, n_V=s_V * n_V)
                for s_dV, s_V in itertools.product((1, -1), repeat=2))
    T_0_term = max(shift(rows, trimmed, T_0=T_0, T_0_error=sign * T_0_ERROR) for sign in (1, -1))
    ratio, ratio_schematic = ratio_terms(rows, trimmed, T_0)
    return {
        "trimmed": on, "trimmed_off": off, "noise_term_c": noise, "T_0_term_c": T_0_term,
        "ratio_term_c": ratio, "ratio_term_schematic_c": ratio_schematic,
    }
