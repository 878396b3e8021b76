#!/usr/bin/env python3
# ==============================================================================
# noise.py  --  threshold jitter and temperature noise from .noise
# ==============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNERS = {"typical": 27, "slow_cold": -40, "fast_hot": 125}
LABEL = "estimate from .noise"

# ------------------------------------------------------------------------------
# Read-out sensitivities, C per mV of Vbe and of dVbe
# ------------------------------------------------------------------------------
# 27 and 125 C: kilnwatch architecture, section 6 (Budgets), which gives 1 mV
# of Vbe as 1/(Vbe/T + |dVbe/dT|). That section has no -40 C figure, so -40 C
# uses the same expression with slow_cold figures of the core noise bench
# (Vbe 658.40 mV, and 660.24 and 656.56 mV at -41 and -39 C), and its dVbe
# sensitivity is the Vbe one times Vbe/dVbe (dVbe 22.34 mV).
SENSITIVITY_C_PER_MV = {
    27:  {"vbe": 0.27, "dvbe": 5.5},
    125: {"vbe": 0.36, "dvbe": 4.0},
    -40: {"vbe": 0.21, "dvbe": 6.3},
}

# poly resistor noise within this fraction of sqrt(4kTR)
RESISTOR_TOLERANCE = 0.03

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
NEEDED = {
    "noise_resistor": ("rppd_noise_ratio", "rsil_noise_ratio", "rhigh_noise_ratio"),
    "noise_core": ("vbe_noise_uv", "vbe1_noise_uv", "vbe2_noise_uv", "dvbe_noise_uv", "vbe1_slope_mv_k"),
    "noise_comparator": ("comparator_noise_uv",),
}


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def read_figures(text, bench):
    """The figures of one run log that the bench must print, as floats."""
    if re.search(r"^Note: Transient op started", text, re.M):
        raise NoiseError(f"{bench}: an operating point fell back to a transient one")
    if re.search(r"\bKLU\b", text):
        raise NoiseError(f"{bench}: KLU ran, which breaks .noise")
    if "Using SPARSE" not in text:
        raise NoiseError(f"{bench}: the log names no sparse solver")
    found = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in NEEDED[bench]:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise NoiseError(f"{bench}: unreadable line {line.strip()!r}")
        if name in found:
            raise NoiseError(f"{bench}: {name} is printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise NoiseError(f"{bench}: {name} is {value}")
        found[name] = value
    missing = [name for name in NEEDED[bench] if name not in found]
    if missing:
        raise NoiseError(f"{bench}: no {', '.join(missing)} in the log")
    return found


def run_log(folder, corner, bench):
    part = "core" if bench == "noise_core" else "blocks"
    path = Path(folder) / corner / part / "spec" / bench / corner / "run.log"
    try:
        return path.read_text()
    except OSError as error:
        raise NoiseError(f"no run log for {bench} at {corner}: {error}") from None


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------
def estimate(figures, temp):
    """Noise at the comparator input and at the ADC for one corner."""
    for name in ("rppd_noise_ratio", "rsil_noise_ratio", "rhigh_noise_ratio"):
        if abs(figures[name] - 1) > RESISTOR_TOLERANCE:
            raise NoiseError(f"{name} is {figures[name]:g}: the poly resistors' noise is not 4kTR")
    for name in ("vbe_noise_uv", "vbe1_noise_uv", "vbe2_noise_uv", "dvbe_noise_uv", "comparator_noise_uv"):
        if figures[name] <= 0:
            raise NoiseError(f"{name} is {figures[name]:g}, not a noise")
    slope_uv_k = abs(figures["vbe1_slope_mv_k"]) * 1e3
    if slope_uv_k == 0:
        raise NoiseError("dVbe1/dT is zero")
    try:
        sensitivity = SENSITIVITY_C_PER_MV[temp]
    except KeyError:
        raise NoiseError(f"no read-out sensitivity at {temp} C") from None

    jitter_uv = math.hypot(figures["comparator_noise_uv"], figures["vbe1_noise_uv"])
    jitter_mk = jitter_uv / slope_uv_k * 1e3
    # Vbe and dVbe are taken as separate ADC conversions, so their noise adds in power.
    vbe_mk = sensitivity["vbe"] * figures["vbe_noise_uv"]
    dvbe_mk = sensitivity["dvbe"] * figures["dvbe_noise_uv"]
    return {
        "vbe_uv": figures["vbe_noise_uv"],
        "vbe1_uv": figures["vbe1_noise_uv"],
        "vbe2_uv": figures["vbe2_noise_uv"],
        "dvbe_uv": figures["dvbe_noise_uv"],
        "comparator_uv": figures["comparator_noise_uv"],
        "jitter_uv": jitter_uv,
        "jitter_mk": jitter_mk,
        "temperature_mk": math.hypot(vbe_mk, dvbe_mk),
    }


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
ROWS = (
    ("vbe output noise", "vbe_uv", "uV rms"),
    ("vbe1 output noise", "vbe1_uv", "uV rms"),
    ("vbe2 output noise", "vbe2_uv", "uV rms"),
    ("dVbe output noise", "dvbe_uv", "uV rms"),
    ("comparator input noise", "comparator_uv", "uV rms"),
    ("threshold jitter", "jitter_uv", "uV rms"),
    ("threshold jitter", "jitter_mk", "mK rms"),
    ("temperature noise at the ADC", "temperature_mk", "mK rms"),
)


def table(results):
    corners = list(results)
    titles = [f"{corner}, {CORNERS[corner]} C" for corner in corners]
    lines = ["| Quantity | Unit | " + " | ".join(titles) + " | Source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for title, key, unit in ROWS:
        values = " | ".join(f"{results[corner][key]:.1f}" for corner in corners)
        lines.append(f"| {title} | {unit} | {values} | {LABEL} |")
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/noise"
    results = {}
    for corner, temp in CORNERS.items():
        figures = {}
        for bench in NEEDED:
            figures.update(read_figures(run_log(folder, corner, bench), bench))
        results[corner] = estimate(figures, temp)
    text = table(results)
    (folder / "noise.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NoiseError as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
