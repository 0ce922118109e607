"""Generates the model_*.txt cases of test_model.py."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "meas"))

import model_fit  # noqa: E402

VDD = 1.2
EDGE = 30e-12

# A parameter set near a tt fit, with unequal offsets and widths
KNOWN = {
    "vctrl_min_v": 0.0, "vctrl_max_v": 1.2,
    "floor_ua": 42.0,
    "pmos_threshold_v": -0.05, "pmos_slope_ua_per_v": 65.0, "pmos_max_ua": 60.0, "pmos_knee_v": 0.02,
    "nmos_threshold_v": 0.3, "nmos_slope_ua_per_v": 200.0, "nmos_max_ua": 62.0, "nmos_knee_v": 0.04,
    "residual_threshold_v": 0.6, "residual_slope_ua_per_v": 40.0, "residual_knee_v": 0.03,
    "band_gain_1": 1.43, "band_gain_2": 1.85, "band_gain_3": 2.25, "band_gain_4": 2.65,
    "band_gain_5": 3.03, "band_gain_6": 3.41, "band_gain_7": 3.78, "gain_slope_per_ua": 1.3e-4,
    "ring_fullon_mhz": 2100.0, "ring_k_mhz_per_ua": 4.3, "ring_order": 1.7,
    "pulse_delay_ps": 160.0, "pulse_period_ps": 1075.0, "start_delay_ps": 2500.0,
}
OFFSETS = [0.0, 1.5, -2.0, 4.0, -1.0, 0.5, 3.0, -2.5]
WIDTHS = [134.0, 131.0, 137.5, 133.0, 136.0, 130.0, 135.5, 132.5]
for _k in range(8):
    KNOWN[f"rise_offset_ps_{_k}"] = OFFSETS[_k]
    KNOWN[f"width_ps_{_k}"] = WIDTHS[_k]


def bias_sweeps(path, codes=range(8), garble=False):
    v = np.round(np.arange(0, VDD + 1e-9, 0.01), 6)
    lines = []
    for code in codes:
        lines.append(" v-sweep          i(vfoot)         v(band0)         v(band1)         v(band2)")
        current = model_fit.control_current(v, code, KNOWN)
        bits = [VDD * ((code >> bit) & 1) for bit in range(3)]
        for index, (volts, microamps) in enumerate(zip(v, current)):
            row = [volts, -microamps * 1e-6] + bits
            text = " ".join(f"{value: .9e}" for value in row)
            if garble and code == 3 and index == 40:
                text = text.replace(text.split()[1], "-4.1e-05x")
            lines.append(text)
    Path(path).write_text("\n".join(lines) + "\n")


def parameters(path, drop=None, garble=None):
    lines = ["# octophase_model parameters, known set of make_model_cases.py"]
    for name in model_fit.PARAMETER_NAMES:
        if name == drop:
            continue
        value = "1.2.3" if name == garble else f"{KNOWN[name]:.9g}"
        lines.append(f"{name} {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def pulses(path, swap=None):
    """CK and P0..P7 from EN at 0: the ring steps first at start_delay, then runs at the known period."""
    period = KNOWN["pulse_period_ps"] * 1e-12
    start = KNOWN["start_delay_ps"] * 1e-12
    step = 5e-12
    t = np.arange(0, start + 7 * period, step)
    phase0_rise = start - period / 8 + period * np.arange(0, 12)

    def high(at, width):
        return VDD * (np.clip((t - at) / EDGE + 0.5, 0, 1) - np.clip((t - at - width) / EDGE + 0.5, 0, 1))

    # CK is low through the preset and falls when phase 0 rises
    ck = high(start + 3 * period / 8, period / 2)
    for rise in phase0_rise[1:]:
        ck += high(rise + period / 2, period / 2)
    waves = []
    for k in range(8):
        wave = np.zeros_like(t)
        for rise in phase0_rise[1:]:
            at = rise + KNOWN["pulse_delay_ps"] * 1e-12 + k * period / 8 + OFFSETS[k] * 1e-12
            wave += high(at, WIDTHS[k] * 1e-12)
        waves.append(wave)
    if swap is not None:
        waves[swap], waves[swap + 1] = waves[swap + 1], waves[swap]
    names = ["time", "v(xdut.ck)"] + [f"v(p{k})" for k in range(8)]
    rows = [" ".join(names)]
    for index in range(t.size):
        rows.append(" ".join(f"{value:.6e}" for value in [t[index], ck[index]] + [w[index] for w in waves]))
    Path(path).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    bias_sweeps("model_bias_dc.txt")
    bias_sweeps("model_bias_dc_no_band_5.txt", codes=[0, 1, 2, 3, 4, 6, 7])
    bias_sweeps("model_bias_dc_garbled.txt", garble=True)
    parameters("model_params_known.txt")
    parameters("model_params_missing.txt", drop="width_ps_6")
    parameters("model_params_garbled.txt", garble="ring_order")
    pulses("model_pulses.txt")
    pulses("model_pulses_swap_p3_p4.txt", swap=3)
