"""Generates the edges_*.csv and wave_*.txt cases in this folder."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 1 / 930e6
VDD = 1.2
SLOPE = VDD / 40e-12
CYCLES = 11
START = 0.5e-9
ENABLE = 1e-9

# Third-harmonic mode
# Node k sits at 3 * 45 degrees from node k - 1, so the outputs rise in the
# order below. The switch-over to the right order lands at 5.3 ns.
H3_ORDER = [0, 3, 6, 1, 4, 7, 2, 5]
H3_PERIOD = 0.8e-9
H3_START = 2e-9
SWITCH = 5.3e-9


# Edge sets

def ring(cycles=CYCLES, period=PERIOD, start=START, delay=None, width=None):
    """Rise and fall times of P0..P7, Pk delayed by delay(j, k) degrees in cycle j."""
    delay = delay or (lambda j, k: 0.0)
    width = width or (lambda j, k: 1 / 8)
    edges = []
    for k in range(8):
        rise = [start + (j + k / 8 + delay(j, k) / 360) * period for j in range(cycles)]
        fall = [time + width(j, k) * period for j, time in enumerate(rise)]
        edges.append((rise, fall))
    return edges


def third_harmonic(cycles, start=H3_START):
    edges = [([], []) for _ in range(8)]
    for j in range(cycles):
        for place, k in enumerate(H3_ORDER):
            time = start + (j + place / 8) * H3_PERIOD
            edges[k][0].append(time)
            edges[k][1].append(time + H3_PERIOD / 8)
    return edges


def joined(*parts):
    return [
        (sum((part[k][0] for part in parts), []), sum((part[k][1] for part in parts), []))
        for k in range(8)
    ]


def write_edges(name, edges, reverse=False):
    rows = [
        (time, k, kind)
        for k, (rise, fall) in enumerate(edges)
        for kind, times in (("rise", rise), ("fall", fall))
        for time in times
    ]
    rows.sort(reverse=reverse)
    with open(HERE / name, "w") as file:
        file.write("output,edge,time_s\n")
        for time, k, kind in rows:
            file.write(f"{k},{kind},{time!r}\n")


# Waveforms

def sample_times(stop, seed):
    # Steps stay below 15 ps so that both samples around a 50 % crossing lie
    # on the same linear ramp, which makes interpolation exact.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 15e-12, size=int(stop / 3e-12) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.array([float(f"{time:.9e}") for time in times[times <= stop]])


def trace(times, rise, fall, high=None):
    """Trapezoid pulses whose VDD/2 crossings fall exactly at rise and fall."""
    high = high or (lambda j: VDD)
    v = np.zeros_like(times)
    for j, (up, down) in enumerate(zip(rise, fall)):
        ramp = np.minimum(VDD / 2 + SLOPE * (times - up), VDD / 2 + SLOPE * (down - times))
        v = np.maximum(v, np.clip(ramp, 0.0, high(j)))
    return v


def shaped(times, rise, fall, top):
    """Pulses with the edges of trace and a top that follows top(t, up, down) in between."""
    v = np.zeros_like(times)
    for up, down in zip(rise, fall):
        ramp = np.minimum(VDD / 2 + SLOPE * (times - up), VDD / 2 + SLOPE * (down - times))
        v = np.maximum(v, np.clip(np.minimum(ramp, top(times, up, down)), 0.0, None))
    return v


def flat(level):
    return lambda t, up, down: np.full_like(t, level)


def kicked(plateau, kick=0.1 * VDD):
    # The kick ramps up over 15 ps from 50 ps before the 50 % fall, so its
    # first 16 ps lie inside the middle half of a 134 ps pulse.
    def top(t, up, down):
        return plateau + kick * np.clip((t - (down - 50e-12)) / 15e-12, 0.0, 1.0)
    return top


def sloped(t, up, down):
    # Rises from half to 80 % of VDD across the pulse, 65 % at its middle
    return VDD / 2 + 0.3 * VDD * (t - up) / (down - up)


def write_wave(name, times, columns):
    names = ["time"] + [column for column, _ in columns]
    with open(HERE / name, "w") as file:
        file.write(" ".join(f"{column:>15}" for column in names) + "\n")
        for i, time in enumerate(times):
            values = "".join(f" {v[i]: .8e}" for _, v in columns)
            file.write(f"{time: .9e}{values}\n")


def wave(edges, stop, seed, high=None, names=None):
    high = high or (lambda j, k: VDD)
    names = names or [f"v(p{k})" for k in range(8)]
    times = sample_times(stop, seed)
    columns = [
        (names[k], trace(times, rise, fall, lambda j, k=k: high(j, k)))
        for k, (rise, fall) in enumerate(edges)
    ]
    return times, columns


def record_end(cycles, period=PERIOD, start=START):
    return start + (cycles + 0.5) * period


# Skews

def skew_p3(j, k):
    return 2.0 if k == 3 else 0.0


def skews_ab(j, k):
    # Pair 1 reads +2.0 in every cycle, pair 5 reads -3.0 in cycle 4 only
    return (2.0 if k >= 2 else 0.0) - (3.0 if j == 4 and k >= 6 else 0.0)


def skews_ba(j, k):
    # Pair 1 reads -3.0 in cycle 4 only, pair 5 reads +2.0 in every cycle
    return (2.0 if k >= 6 else 0.0) - (3.0 if j == 4 and k >= 2 else 0.0)


def duty_p5(j, k):
    if (j, k) == (6, 5):
        return 0.133
    if (j, k) == (4, 2):
        return 0.119
    return 1 / 8


def skew_width(j, k):
    return 0.133 if (j, k) == (6, 6) else 1 / 8


def skew_high(j, k):
    # Cycle 0 lies outside the measured periods, cycle 5 inside
    if k == 4 and j == 0:
        return 1.08
    if k == 4 and j == 5:
        return 1.14
    return VDD


def edge_cases():
    write_edges("edges_skew_p3.csv", ring(delay=skew_p3))
    write_edges("edges_skew_p3_465mhz.csv", ring(period=2 * PERIOD, delay=skew_p3))
    write_edges("edges_two_skews_ab.csv", ring(delay=skews_ab))
    write_edges("edges_two_skews_ba.csv", ring(delay=skews_ba), reverse=True)
    write_edges("edges_duty_p5.csv", ring(width=duty_p5))

    double_rate = ring()
    double_rate[0] = ring(cycles=2 * CYCLES, period=PERIOD / 2)[0]
    write_edges("edges_p0_double_rate.csv", double_rate)

    # P5 notched low in the middle of its cycle 6 pulse, so it pulses twice
    notched = ring()
    notch = START + (6 + 5.5 / 8) * PERIOD
    notched[5] = (sorted(notched[5][0] + [notch + 0.05 * PERIOD / 8]),
                  sorted(notched[5][1] + [notch - 0.05 * PERIOD / 8]))
    write_edges("edges_double_p5.csv", notched)

    # P0 notched the same way in cycle 6
    notched = ring()
    notch = START + (6 + 0.5 / 8) * PERIOD
    notched[0] = (sorted(notched[0][0] + [notch + 0.05 * PERIOD / 8]),
                  sorted(notched[0][1] + [notch - 0.05 * PERIOD / 8]))
    write_edges("edges_double_p0.csv", notched)

    unmatched = ring()
    del unmatched[2][1][6]
    write_edges("edges_missing_fall_p2.csv", unmatched)

    # Record stops just after P0 rises in cycle 11, before P7 of cycle 10 falls
    stop = START + (11 + 0.0025) * PERIOD
    cut = ring(cycles=12, width=lambda j, k: 0.13)
    cut = [([t for t in rise if t < stop], [t for t in fall if t < stop]) for rise, fall in cut]
    write_edges("edges_end_in_p7_pulse.csv", cut)

    swapped = ring()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    write_edges("edges_swap_p3_p4.csv", swapped)

    # At 10 % duty the swapped rise of P3 stays before the rise of P4
    inverted = ring(width=lambda j, k: 0.10)
    inverted[3] = (inverted[3][1], inverted[3][0])
    write_edges("edges_swap_rise_fall_p3.csv", inverted)

    dead = ring(delay=lambda j, k: 1.0 if k == 6 else 0.0)
    dead[3] = ([], [])
    write_edges("edges_dead_p3.csv", dead)

    even = ring()
    for k in (1, 3, 5, 7):
        even[k] = ([], [])
    write_edges("edges_even_only.csv", even)


def startup_cases():
    settled = ring(cycles=5, start=SWITCH)
    write_edges("edges_startup_h3.csv", joined(third_harmonic(4), settled))
    write_edges("edges_startup_never.csv", third_harmonic(14))

    # Stall of half a period before cycle 5
    stall = ring(cycles=10, start=2e-9, delay=lambda j, k: 180.0 if j >= 5 else 0.0)
    write_edges("edges_startup_stall.csv", stall)

    # Stall of one and a half periods before cycle 5
    long_stall = ring(cycles=10, start=2e-9, delay=lambda j, k: 540.0 if j >= 5 else 0.0)
    write_edges("edges_startup_long_stall.csv", long_stall)

    # Extra P4 pulse between P5 and P6 of cycle 3
    double = ring(cycles=10, start=2e-9)
    extra = 2e-9 + (3 + 5.5 / 8) * PERIOD
    double[4] = (sorted(double[4][0] + [extra]), sorted(double[4][1] + [extra + PERIOD / 16]))
    write_edges("edges_startup_double.csv", double)

    # Period falling from 1.5 T to T over six cycles, as the bias settles, in order throughout
    ramp = [([], []) for _ in range(8)]
    time = 2e-9
    for j in range(12):
        period = PERIOD * max(1.0, 1.5 - 0.1 * j)
        for k in range(8):
            ramp[k][0].append(time + k / 8 * period)
            ramp[k][1].append(time + (k + 1) / 8 * period)
        time += period
    write_edges("edges_startup_ramp.csv", ramp)


def wave_cases():
    times, columns = wave(ring(delay=skew_p3, width=skew_width), record_end(CYCLES), 1, skew_high)
    write_wave("wave_skew_p3.txt", times, columns + [("v(vdd)", np.full_like(times, VDD))])

    times, columns = wave(ring(cycles=7, delay=skews_ab), record_end(7), 2)
    write_wave("wave_two_skews_ab.txt", times, columns)

    # Columns in reverse order, names in capitals and a supply current first
    names = [f"V(P{k})" for k in range(8)]
    times, columns = wave(ring(cycles=7, delay=skews_ba), record_end(7), 3, names=names)
    current = ("i(vsupply)", np.full_like(times, -1.5e-3))
    write_wave("wave_two_skews_ba.txt", times, [current] + columns[::-1])

    settled = ring(cycles=5, start=SWITCH)
    stop = SWITCH + 5.5 * PERIOD
    times, columns = wave(joined(third_harmonic(4), settled), stop, 4)
    enable = ("v(en)", np.where(times >= ENABLE, VDD, 0.0))
    write_wave("wave_startup.txt", times, columns + [enable])

    # Two more third-harmonic cycles, so the switch-over lands 1.6 ns later
    late = SWITCH + 2 * H3_PERIOD
    settled = ring(cycles=5, start=late)
    times, columns = wave(joined(third_harmonic(6), settled), late + 5.5 * PERIOD, 6)
    write_wave("wave_startup_late.txt", times, columns)

    even = ring(cycles=4)
    for k in (1, 3, 5, 7):
        even[k] = ([], [])
    times, columns = wave(even, record_end(4), 5)
    write_wave("wave_even_only.txt", times, columns)

    dead = ring(cycles=4)
    dead[0] = ([], [])
    times, columns = wave(dead, record_end(4), 6)
    write_wave("wave_p0_dead.txt", times, columns)

    # One late and one wide output, for the harmonic rejection
    times, columns = wave(ring(cycles=6, delay=lambda j, k: 1.0 if k == 3 else 0.0), record_end(6), 9)
    write_wave("wave_late_p3.txt", times, columns)
    times, columns = wave(ring(cycles=6, width=lambda j, k: 0.13 if k == 6 else 1 / 8), record_end(6), 10)
    write_wave("wave_wide_p6.txt", times, columns)
    dead = ring(cycles=6)
    dead[5] = ([], [])
    times, columns = wave(dead, record_end(6), 11)
    write_wave("wave_dead_p5.txt", times, columns)

    high_cases()
    bad_inputs(*wave(ring(cycles=1), 0.3e-9, 7))


def high_cases():
    # P2 and P6 hold 80 % and 85 % of VDD, each with a 10 % kick before its fall
    pulses = ring(cycles=7)
    times = sample_times(record_end(7), 8)
    for name, low, high in (("wave_high_kick_ab.txt", 2, 6), ("wave_high_kick_ba.txt", 6, 2)):
        tops = {low: kicked(0.80 * VDD), high: kicked(0.85 * VDD)}
        columns = [
            (f"v(p{k})", shaped(times, rise, fall, tops.get(k, flat(VDD))))
            for k, (rise, fall) in enumerate(pulses)
        ]
        write_wave(name, times, columns)

    columns = [
        (f"v(p{k})", shaped(times, rise, fall, flat(0.93 * VDD))) for k, (rise, fall) in enumerate(pulses)
    ]
    write_wave("wave_high_clean.txt", times, columns)

    columns = [(f"v(p{k})", shaped(times, rise, fall, sloped)) for k, (rise, fall) in enumerate(pulses)]
    write_wave("wave_high_sloped.txt", times, columns)


def bad_inputs(times, columns):
    times, columns = times[:20], [(name, v[:20]) for name, v in columns]
    write_wave("wave_missing_column.txt", times, [c for c in columns if c[0] != "v(p5)"])

    write_wave("wave_truncated_row.txt", times, columns)
    text = (HERE / "wave_truncated_row.txt").read_text()
    (HERE / "wave_truncated_row.txt").write_text(text[:-60] + "\n")

    write_wave("wave_non_numeric.txt", times, columns)
    replace_field("wave_non_numeric.txt", line=12, column=3, text="0.00000000e+00V")

    write_wave("wave_nan.txt", times, columns)
    replace_field("wave_nan.txt", line=9, column=1, text="nan")

    write_wave("wave_time_backwards.txt", times, columns)
    replace_field("wave_time_backwards.txt", line=15, column=0, text=f"{times[5]: .9e}")


def replace_field(name, line, column, text):
    path = HERE / name
    lines = path.read_text().splitlines()
    fields = lines[line - 1].split()
    fields[column] = text
    lines[line - 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    edge_cases()
    startup_cases()
    wave_cases()
