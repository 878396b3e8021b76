# ==============================================================================
# fit.py  --  read-out coefficients from the typical-corner samples
# ==============================================================================
"""python3 -m model.fit RUNS FOLDER

RUNS holds the model bench's run folders of one signoff sim at the typical
corner; every folder named typical_sample_N must hold its model.json.
FOLDER receives the plain, trimmed and compensation-off trimmed coefficients.
"""

import json
import sys
from pathlib import Path

import numpy

from model import readout, trim

# Each range is fitted over its span widened past both thresholds, because
# the corners move Q1's Vbe by up to about 12 mV (6 C) and the controller's
# residual offset and hysteresis by 3.5 mV more.
THRESHOLDS_C = (30.0, 90.0)
WIDEN_C = 10.0
SPANS = {
    "cold": (readout.T_LOW, THRESHOLDS_C[0] + WIDEN_C),
    "mid":  (THRESHOLDS_C[0] - WIDEN_C, THRESHOLDS_C[1] + WIDEN_C),
    "hot":  (THRESHOLDS_C[1] - WIDEN_C, readout.T_HIGH),
}

# The comparator's offset after calibration may be up to 2.5 mV, and the
# hysteresis moves the trip point by one trim step, about 1 mV.
WINDOW_V = 3.5e-3

COMMAND = "make coefficients"

FILES = {
    "plain":        "coefficients.json",
    "trimmed":      "coefficients_trimmed.json",
    "trimmed_off":  "coefficients_trimmed_off.json",
}


def sample_folders(runs, corner):
    """The run folders CORNER_sample_N of one signoff sim, in the order of N."""
    return sorted(Path(runs).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))


def load_records(runs):
    folders = sample_folders(runs, "typical")
    if not folders:
        raise ValueError(f"{runs} holds no typical_sample_N run folders")
    records = []
    for folder in folders:
        path = folder / "model.json"
        try:
            record = json.loads(path.read_text())["record"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: {error}") from None
        if not isinstance(record, list) or not record:
            raise ValueError(f"{path} holds no record")
        records.append(record)
    return records


def fit_range(records, name, span, X_of=None):
    """C1, C2, C3 of D = C1 X^2 + C2 X + C3 by least squares over the span;
    X_of(row, index of the record) gives X, by default the record's X of the range."""
    low, high = span
    X, T = [], []
    for index, record in enumerate(records):
        for row in record:
            if low <= row["temp"] <= high:
                X.append(X_of(row, index) if X_of else row[f"X_{name}"])
                T.append(row["temp"])
    if len(set(T)) < 3:
        raise ValueError(f"range {name} has {len(set(T))} temperatures in {span}")
    C1, C2, C3 = numpy.polyfit(X, T, 2)
    return [float(C1), float(C2), float(C3)]


def threshold(records, temp):
    """Mean Q1 Vbe of the samples at temp: the threshold pin set for temp."""
    values = [row["V_be1"] for record in records for row in record if row["temp"] == temp]
    if len(values) != len(records):
        raise ValueError(f"not every record holds {temp} C")
    return sum(values) / len(values)


def coefficients(records):
    return {
        "generated": f"by {COMMAND} (python3 -m model.fit) from {len(records)} typical-corner samples "
                     "of the model bench; do not edit",
        "ranges": {name: {"units": readout.UNITS[name], "span_c": list(span), "C": fit_range(records, name, span)}
                   for name, span in SPANS.items()},
        "vth1": threshold(records, THRESHOLDS_C[0]),
        "vth2": threshold(records, THRESHOLDS_C[1]),
        "window_v": WINDOW_V,
    }


# ------------------------------------------------------------------------------
# Trimmed read-out
# ------------------------------------------------------------------------------
def plain_decision(V_be1, data):
    return "cold" if V_be1 > data["vth1"] else "mid" if V_be1 > data["vth2"] else "hot"


def trimmed_coefficients(records, compensation=True, T_0=trim.T_0):
    """Coefficients refitted to the trimmed X of the typical samples.

    Each sample is trimmed at T_0, in the range of the plain decision, to the
    samples' mean X there. A trim to the read-out's own T_0 would leave any
    PTAT offset common to all samples free between the trims and the fit.
    With the compensation off every range reads Q0's Vbe with no units,
    through its own quadratic.
    """
    trim.check_T_0(T_0)
    for record in records:
        trim.check_record(record)
    plain = coefficients(records)
    rows_0 = [trim.row_at(record, T_0) for record in records]
    X_0 = {name: sum(row["dV_be"] / trim.V_be(row, name, compensation) for row in rows_0) / len(rows_0)
           for name in readout.UNITS}

    trimmed = []
    for row in rows_0:
        name = plain_decision(row["V_be1"], plain)
        trimmed.append((trim.V_be(row, name, compensation) - row["dV_be"] / X_0[name], row["dV_be"]))

    def X_of(name):
        return lambda row, index: trim.X_trimmed(row, name, *trimmed[index], compensation)

    data = {key: plain[key] for key in ("vth1", "vth2", "window_v")}
    data["ranges"] = {name: {"units": readout.UNITS[name] if compensation else 0, "span_c": list(span),
                             "C": fit_range(records, name, span, X_of(name))}
                      for name, span in SPANS.items()}

    dV_be_nom = sum(trim.row_at(record, readout.NOM)["dV_be"] for record in records) / len(records)
    return {
        "generated": f"by {COMMAND} (python3 -m model.fit) from {len(records)} typical-corner samples "
                     f"of the model bench, trimmed at T_0, compensation {'on' if compensation else 'off'}; "
                     "do not edit",
        "T_0_c": T_0, "compensation": compensation, "dV_be_nom": dV_be_nom,
        **data,
    }


def main(arguments):
    if len(arguments) != 2:
        raise ValueError("usage: python3 -m model.fit RUNS FOLDER")
    runs, folder = arguments
    records = load_records(runs)
    sets = {
        "plain":       coefficients(records),
        "trimmed":     trimmed_coefficients(records, compensation=True),
        "trimmed_off": trimmed_coefficients(records, compensation=False),
    }
    for key, data in sets.items():
        Path(folder, FILES[key]).write_text(json.dumps(data, indent=1) + "\n")
        print(FILES[key])
        for name, values in data["ranges"].items():
            print(f"  {name:4}  units {values['units']}  span {values['span_c']}  C = {values['C']}")
    print(f"vth1 {sets['plain']['vth1'] * 1e3:.3f} mV, vth2 {sets['plain']['vth2'] * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"coefficient fit failed: {error}", file=sys.stderr)
        sys.exit(1)
