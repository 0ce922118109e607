"""Generates the wave_tune_*.txt and wave_kvco_*.txt cases of test_tuning.py."""

import numpy as np

VDD = 1.2
EDGE = 30e-12
RAMP = 50e-12


def record(name, steps, start=0.7e-9):
    """Write a stepped record; steps are (band code, vctrl, MHz, duration in s)."""
    p0 = [(0.0, 0.0)]
    controls = {key: [(0.0, None)] for key in ("vctrl", "band0", "band1", "band2")}
    time = 0.0
    for number, (code, vctrl, mhz, duration) in enumerate(steps):
        levels = {"vctrl": vctrl, "band0": VDD * (code & 1), "band1": VDD * (code >> 1 & 1),
                  "band2": VDD * (code >> 2 & 1)}
        for key, points in controls.items():
            if number == 0:
                points[0] = (0.0, levels[key])
            else:
                points += [(time, points[-1][1]), (time + RAMP, levels[key])]

        # Pulses of one eighth of a period, the first one 0.7 ns into the step
        period = 1 / (mhz * 1e6)
        rise = time + start
        while rise + period / 8 + EDGE < time + duration:
            p0 += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + period / 8 - EDGE / 2, VDD), (rise + period / 8 + EDGE / 2, 0.0)]
            rise += period
        time += duration
    stop = time
    columns = [p0] + list(controls.values())
    times = np.unique(np.concatenate([[t for t, _ in points] for points in columns] + [[stop]]))
    data = [times] + [np.interp(times, *zip(*points)) for points in columns]
    with open(name, "w") as file:
        file.write(" time v(p0) v(vctrl) v(band0) v(band1) v(band2)\n")
        np.savetxt(file, np.column_stack(data), fmt="%.9e")


def tune(low, high, order=range(8)):
    steps = []
    for code in order:
        steps += [(code, 0.2, low(code), 12e-9), (code, 1.0, high(code), 10e-9)]
    return steps


# Full cover, band ranges overlapping
record("wave_tune_cover.txt", tune(lambda b: 380.0 + 80 * b, lambda b: 1.7 * (380.0 + 80 * b)))

# Bands 440 + 70 b to 540 + 70 b cover 440 to 960 MHz, 96.296 % of 420 to 960
gap = (lambda b: 440.0 + 70 * b, lambda b: 540.0 + 70 * b)
record("wave_tune_gap.txt", tune(*gap))
record("wave_tune_gap_reversed.txt", tune(*gap, order=range(7, -1, -1)))

# Band 3 read too early, fewer than three settled periods
short = tune(lambda b: 380.0 + 80 * b, lambda b: 1.7 * (380.0 + 80 * b))
short[6] = (3, 0.2, 620.0, 5.5e-9)
record("wave_tune_short.txt", short)

# kvco, five control steps in band 2
volts = [0.2, 0.4, 0.6, 0.8, 1.0]
rising = [500.0, 560.0, 630.0, 700.0, 760.0]
record("wave_kvco_rising.txt", [(2, v, f, 10e-9) for v, f in zip(volts, rising)])
record("wave_kvco_downward.txt", [(2, v, f, 10e-9) for v, f in zip(volts[::-1], rising[::-1])])
dip = [500.0, 560.0, 555.0, 700.0, 760.0]
record("wave_kvco_dip.txt", [(2, v, f, 10e-9) for v, f in zip(volts, dip)])
