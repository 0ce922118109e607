"""Generates the budget_*.csv sweep tables in this folder."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUTS = 8
HEADER = (
    ["freq_mhz", "band", "vctrl_v", "period_ps"]
    + [f"rise{k}_ps" for k in range(OUTPUTS)]
    + [f"width{k}_ps" for k in range(OUTPUTS)]
)

# Sweep for the plot
# Fixed offsets in ps, so the error in degrees grows with frequency. The
# band and control voltage columns are placeholders.
SWEEP_DELAY_PS = [0.0, 0.8, -0.5, 1.6, 0.3, -1.2, 0.4, -0.6]
SWEEP_WIDTH_PS = [0.5, -0.3, 0.9, 0.0, -0.7, 0.4, 1.1, -0.2]


def row(freq_mhz, band=1, vctrl=0.6, delay_deg=None, width_pct=None, delay_ps=None, width_ps=None):
    """Pulse k at k/8 of the period plus its delay, 12.5 % wide plus its width error."""
    period = 1e6 / freq_mhz
    delay = [0.0] * OUTPUTS
    extra = [0.0] * OUTPUTS
    for k, degrees in (delay_deg or {}).items():
        delay[k] += degrees / 360 * period
    for k, percent in (width_pct or {}).items():
        extra[k] += percent / 100 * period
    for k, value in enumerate(delay_ps or []):
        delay[k] += value
    for k, value in enumerate(width_ps or []):
        extra[k] += value
    rises = [k / OUTPUTS * period + delay[k] - delay[0] for k in range(OUTPUTS)]
    widths = [period / OUTPUTS + extra[k] for k in range(OUTPUTS)]
    return [freq_mhz, band, vctrl, period] + rises + widths


def write(name, rows, header=HEADER):
    lines = [",".join(header)] + [",".join(repr(value) if isinstance(value, float) else str(value)
                                           for value in values) for values in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def known_rows():
    return [
        row(930.0),
        row(930.0, delay_deg={3: 1.0}),
        row(930.0, width_pct={6: 0.5}),
        row(465.0, band=0, vctrl=0.45, delay_deg={3: 1.0}),
    ]


def bad_tables():
    rows = known_rows()

    missing = HEADER.index("rise5_ps")
    write("budget_missing_column.csv", [r[:missing] + r[missing + 1:] for r in rows],
          HEADER[:missing] + HEADER[missing + 1:])

    # Pulse 5's rise left empty on line 3
    write("budget_missing_phase.csv", rows)
    replace_field("budget_missing_phase.csv", 3, missing, "")

    write("budget_nan.csv", rows)
    replace_field("budget_nan.csv", 4, HEADER.index("width2_ps"), "nan")

    write("budget_non_numeric.csv", rows)
    replace_field("budget_non_numeric.csv", 2, HEADER.index("rise6_ps"), "806.45ps")

    period = rows[1][HEADER.index("period_ps")]
    write("budget_width_zero.csv", rows)
    replace_field("budget_width_zero.csv", 3, HEADER.index("width4_ps"), "0.0")
    write("budget_width_period.csv", rows)
    replace_field("budget_width_period.csv", 3, HEADER.index("width4_ps"), repr(period))

    # Pulses 3 and 4 swapped on line 2
    swapped = [list(r) for r in rows]
    three, four = HEADER.index("rise3_ps"), HEADER.index("rise4_ps")
    swapped[0][three], swapped[0][four] = swapped[0][four], swapped[0][three]
    write("budget_swapped_rises.csv", swapped)

    write("budget_no_rows.csv", [])

    write("budget_short_row.csv", rows)
    lines = (HERE / "budget_short_row.csv").read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0]
    (HERE / "budget_short_row.csv").write_text("\n".join(lines) + "\n")


def replace_field(name, line, column, text):
    path = HERE / name
    lines = path.read_text().splitlines()
    fields = lines[line - 1].split(",")
    fields[column] = text
    lines[line - 1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("budget_known.csv", known_rows())
    sweep = [row(float(freq), band=(freq - 420) // 70, vctrl=0.6, delay_ps=SWEEP_DELAY_PS,
                 width_ps=SWEEP_WIDTH_PS) for freq in range(420, 961, 60)]
    write("budget_sweep.csv", sweep)
    bad_tables()
