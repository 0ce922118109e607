"""Mismatch runs of the pulse930 bench and their per-sample errors."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

import edges  # noqa: E402
import runs  # noqa: E402

CONFIG = "signoff/octophase.toml"
BENCH = "pulse930"
CORNER = "tt"
DEVICE_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


class RunError(Exception):
    """A run that failed or left no readable record."""


@dataclass(frozen=True)
class Sample:
    """One run's errors. A sample whose outputs could not all be measured holds NaN."""

    name: str
    outputs_ok: int
    spacing_deg: np.ndarray
    duty_pct: np.ndarray
    period: float
    spacing_worst_deg: float
    duty_worst_pct: float
    note: str = ""
    post_fails: bool = False

    @property
    def measured(self):
        return self.outputs_ok == edges.OUTPUTS


def failed_sample(name, outputs_ok, note, post_fails=False):
    empty = np.full(edges.OUTPUTS, np.nan)
    return Sample(name, outputs_ok, empty, empty, np.nan, np.nan, np.nan, note, post_fails)


# Settings of the bench

def periods_of(root):
    """Periods that the bench's post command measures."""
    try:
        return runs.post_periods(BENCH, Path(root) / CONFIG)
    except runs.RecordError as error:
        raise RunError(str(error)) from None


def supply_of(folder):
    try:
        return runs.supply(folder)
    except runs.RecordError as error:
        raise RunError(str(error)) from None


# Runs

def simulate(root, samples, cores, log, out=None):
    """Runs the bench at tt on samples fixed seeds, and returns signoff's output."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(samples),
               "-j", str(cores)]
    if out is not None:
        command += ["--out", str(out)]
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        done = subprocess.run(command, cwd=root, stdout=stream, stderr=subprocess.STDOUT, text=True)
    # signoff exits 1 when a row misses its limit, which the mismatch rows do
    # today. Whether each run worked is judged from its folder below.
    if done.returncode not in (0, 1):
        raise RunError(f"signoff sim exited {done.returncode} in {root}; see {log}")
    return Path(log).read_text()


def run_folder(out, sample=None):
    name = CORNER if sample is None else f"{CORNER}_sample_{sample}"
    return out / "spec" / BENCH / name


def read_sample(folder, periods):
    """Errors of one run, from its pulses.txt.

    A record that reads but whose outputs do not pulse in order gives a
    failed sample. A missing or garbled record raises RunError.
    """
    path = folder / "pulses.txt"
    if not path.is_file():
        raise RunError(f"{folder.name}: no pulses.txt, the run did not finish; see {folder / 'run.log'}")
    vdd = supply_of(folder)
    try:
        t, waves = edges.read_waves(path)
    except edges.MeasureError as error:
        raise RunError(f"{folder.name}: unreadable record: {error}") from None
    found = edges.edges_from_waves(t, waves, vdd / 2)
    try:
        figures = edges.pulse_figures(found, periods)
        errors = edges.pulse_errors(found, periods)
        edges.high_pct(t, waves, vdd, figures.window)
    except edges.TooFewPairsError as error:
        return failed_sample(folder.name, error.outputs_ok, str(error), post_fails=True)
    except edges.MeasureError as error:
        return failed_sample(folder.name, 0, str(error), post_fails=True)
    if errors.outputs_ok < edges.OUTPUTS:
        return failed_sample(folder.name, errors.outputs_ok, f"{errors.outputs_ok} outputs ok")
    return Sample(folder.name, errors.outputs_ok, errors.spacing_deg, errors.duty_pct, errors.period,
                  figures.spacing_err_deg, figures.duty_err_pct)


def _faults(output, label):
    """Runs that signoff counts as failed on the summary line of label."""
    for line in output.splitlines():
        if line.startswith(f"{BENCH} {label}: "):
            summary = line.split(": ", 1)[1]
            counted = re.match(r"(\d+) of (\d+) runs failed", summary)
            if counted:
                return int(counted[1])
            return 0 if "outputs_ok=" in summary else 1
    raise RunError(f"signoff printed no summary for {BENCH} {label}")


def collect(out, samples, periods, output):
    """The nominal run and the samples, checked against signoff's own count of failed runs."""
    nominal = read_sample(run_folder(out), periods)
    if not nominal.measured or _faults(output, CORNER):
        raise RunError(f"the nominal run at {CORNER} failed; see {run_folder(out) / 'run.log'}")
    found = [read_sample(run_folder(out, sample), periods) for sample in range(1, samples + 1)]

    # A post command that fails on a sample's outputs is a fault to signoff,
    # and so is any ngspice error. Only the first kind may stand as a failed
    # sample, so the two counts must agree.
    measured_faults = sum(1 for sample in found if sample.post_fails)
    counted = _faults(output, f"{CORNER} mismatch")
    if counted != measured_faults:
        raise RunError(
            f"signoff counts {counted} failed runs and {measured_faults} samples fail to measure; "
            f"see the run logs under {out / 'spec' / BENCH}"
        )
    return nominal, found


def netlist_devices(folder):
    """(subcircuit, instance, has mm_ok) of every kit device line in a run's netlists."""
    found = []
    for name in ("run.sp", "cells.spice"):
        inside = ""
        for line in (folder / name).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1].lower()
            elif words[0].lower() == ".ends":
                inside = ""
            elif words[0][0] in "xX":
                kind = device_kind(words)
                if kind:
                    has = any(word.lower().startswith("mm_ok=") for word in words)
                    found.append((inside, words[0].upper(), has))
    return found


def device_kind(words):
    """The kit device kind of an instance's words, or None."""
    named = [index for index, word in enumerate(words) if "=" in word]
    model = words[(named[0] if named else len(words)) - 1].lower()
    return model if model in DEVICE_KINDS else None


# Statistics

def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise ValueError("rms needs finite values")
    return float(np.sqrt(np.mean(values**2)))


def commit(root):
    """Short commit of root, and whether its tree holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git cannot name the commit of {root}: {error}") from None
    return head + " with uncommitted changes" * bool(status.strip())
