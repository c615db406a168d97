#!/usr/bin/env python3
"""Writes tests/cases/logic_{tt,ss,ff}.params, the hand-written band tables of the logic bench."""
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

# figures of the dco and dtc benches as the README gives them
CORNERS = {
    "tt": dict(corner="tt_0p70v_25c", fmin=3.05e9, fmax=9.37e9, step=0.0129, kfine=41.3e3, lsb=0.72e-12),
    "ss": dict(corner="ss_0p665v_125c", fmin=1.94e9, fmax=7.21e9, step=0.0160, kfine=43.5e3, lsb=1.01e-12),
    "ff": dict(corner="ff_0p735v_m40c", fmin=4.70e9, fmax=11.60e9, step=0.0096, kfine=39.2e3, lsb=0.52e-12),
}

CENTRE_HZ = 5.5e9
BANDS = 128
FINE_CENTRE = 8192
FINE_POINTS = list(range(0, 16384, 1024)) + [16383]
# relative change of the fine slope over 4096 codes, as on the 13-bit bank
CURVATURE = 0.12
CURVATURE_CODES = 4096


def band_curve(fmin, fmax, step):
    """Bands from fmin to fmax, ln f piecewise linear in band, with the band step `step` from 4.6 to 6.6 GHz."""
    slope = math.log(1 + step)
    low = max(4.6e9, fmin)
    middle = round(math.log(6.6e9 / low) / slope)
    high = low * math.exp(middle * slope)
    below_log, above_log = math.log(low / fmin), math.log(fmax / high)
    rest = BANDS - 1 - middle
    below = round(rest * below_log / (below_log + above_log))
    above = rest - below
    curve = []
    for b in range(BANDS):
        if b <= below:
            level = math.log(fmin) + (below_log * b / below if below else 0)
        elif b <= below + middle:
            level = math.log(low) + slope * (b - below)
        else:
            level = math.log(high) + above_log * (b - below - middle) / above
        curve.append(math.exp(level))
    return curve


def fine_frequency(centre, kfine, fine):
    # the fine LSB scales with f^2 from 5.5 GHz, and its slope changes by 12% over 4096 codes either side
    gain = kfine * (centre / CENTRE_HZ) ** 2
    u = fine - FINE_CENTRE
    return centre + gain * (u + CURVATURE * u * u / (2 * CURVATURE_CODES))


def write(name, figures):
    centres = band_curve(figures["fmin"], figures["fmax"], figures["step"])
    band = min(range(BANDS), key=lambda b: abs(centres[b] - CENTRE_HZ))
    steps = [centres[b + 1] / centres[b] - 1 for b in range(BANDS - 1)]
    near = [s for b, s in enumerate(steps) if 5.0e9 <= centres[b] <= 6.0e9]
    lines = [
        f"# Hand-written test input for the logic bench at {figures['corner']}, not a measurement. Made by "
        "tests/logic/make_tables.py from the dco and dtc bench figures in the README:",
        f"# fmin {figures['fmin'] / 1e9:.2f} GHz, fmax {figures['fmax'] / 1e9:.2f} GHz, band step "
        f"{100 * figures['step']:.2f}% at 5.5 GHz, K_fine {figures['kfine'] / 1e3:.1f} kHz at 5.5 GHz, "
        f"DTC LSB {figures['lsb'] * 1e12:.2f} ps.",
        "# ln f is piecewise linear in band (the band step above from 4.6 to 6.6 GHz, smaller outside), the fine LSB scales with f^2 and its slope changes by 12% for every "
        "4096 codes from the centre code (24% at either end of the 14-bit bank).",
        f"# Band steps between 5 and 6 GHz: {100 * min(near):.2f} to {100 * max(near):.2f}%; over all bands "
        f"{100 * min(steps):.2f} to {100 * max(steps):.2f}%.",
        "# Supply and temperature sensitivities, sampler and noise figures are those of the model's sample input.",
        f"corner {figures['corner']}",
        "wire_cap 1.5e-16",
        "max_step_s 1e-12",
        "fcw 22",
        "reference_hz 250e6",
        f"dco_band {band}",
        f"dco_prop_step_hz {figures['kfine'] / 16:.1f}",
        "dco_skew_s 0",
        "dco_kvdd_hz_per_v 3.0e9",
        "dco_ktemp_hz_per_k -1.5e6",
        "sampler_offset_s 0",
        "sampler_noise_rms_s 0.3e-12",
        "sampler_metastable_s 0.05e-12",
        "dco_white_dbc_hz_1mhz -95",
        "dco_flicker_corner_hz 1e6",
        "dtc_noise_rms_s 0.2e-12",
        "reference_floor_dbc_hz -150",
    ]
    for b in range(BANDS):
        for fine in FINE_POINTS:
            lines.append(f"dco_point {b} {fine} {fine_frequency(centres[b], figures['kfine'], fine):.6e}")
    for code in range(512):
        lines.append(f"dtc_delay {code} {40e-12 + code * figures['lsb']:.6e}")
    path = ROOT / "tests" / "cases" / f"logic_{name}.params"
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for name, figures in CORNERS.items():
        write(name, figures)
