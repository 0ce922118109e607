"""The model bench: fits the real-number model at one corner and checks it against the transistors."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

import model_fit
from edges import MeasureError, read_waves
from tuning import CONTROLS, frequency, step_frequencies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "rtl", "octophase_model.sv")
PROBE = os.path.join(ROOT, "benches", "model_probe.sv")
STEPS = os.path.join(ROOT, "benches", "steps.spice")

# Settings as (band code, share of the control range from 0.2 V to VDD - 0.2 V,
# used by the fit), in one stepped transient. The fit's points run from band 0
# at 0.44 V (tt) to the top of band 7, and the check points lie between them,
# every band having one or the other. They come in order of VCTRL, because the
# bias drifts for some 20 ns after a large control step, and a reading that
# settle.spice takes as settled can then still be 1 % off.
SETTINGS = [
    (4, 0.05, False), (3, 0.15, True), (1, 0.25, False), (0, 0.3, True), (6, 0.3, False), (7, 0.4, False),
    (2, 0.6, True), (0, 0.8, False), (5, 0.85, True), (2, 0.95, False), (7, 1.0, True),
]
PULSE_TARGET_MHZ = 930.0
FOOTER_DRAIN = 0.5
DC_STEP = 0.01
RING_START = 5e-9
RING_STOP = 400e-9
PULSE_SETTLED = 10e-9
PULSE_PERIODS = 4
MODEL_EDGES = 12
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error")
EXPECTED_ERROR = re.compile(r"Error: measure\s+step_edge\b")


class BenchError(Exception):
    """A simulation or fit of the bench that failed."""


def control_voltage(share, vdd):
    return 0.2 + share * (vdd - 0.4)


def band_bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


# Decks

def top_level(header, netlist):
    """Include lines and the top-level wiring around the cells signoff gives."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    stdcells = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = [f".include {header}", f".include {netlist}", f".include {stdcells}"]
    # The cells come from the netlist, so the wiring files lose their includes.
    for name in ("ip/octophase.spice", "benches/drive.spice", "benches/loads.spice"):
        with open(os.path.join(ROOT, name), encoding="utf-8") as file:
            lines += [line for line in file.read().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines)


def bias_deck(header, netlist):
    return f"""* model_bias: footer current of the bias block against VCTRL at every band code
.include {header}
.include {netlist}

* inputs through the bench's source impedances, RUN held high
VDD vdd 0 {{vdd}}
Vrun run_src 0 {{vdd}}
Rrun run_src run 100
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Vctrl ctrl_src 0 0
Rctrl ctrl_src vctrl 1k
Ibias 0 ibias_src 20u
Rbias ibias_src 0 1meg
Vbias_meter ibias_src ibias 0
Xbias vdd 0 vctrl ibias band0 band1 band2 run vbp vbn bias

* one main footer on VBN, its drain held at {FOOTER_DRAIN} of the supply
XFN foot vbn 0 0 sg13_lv_nmos w=30u l=0.4u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
Vfoot foot 0 {{{FOOTER_DRAIN}*vdd}}
.csparam vdd_c = {{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let code = 0
while code < 8
  alter vband0 dc = (code - 2*floor(code/2))*vdd_c
  alter vband1 dc = (floor(code/2) - 2*floor(code/4))*vdd_c
  alter vband2 dc = floor(code/4)*vdd_c
  dc vctrl 0 $&vdd_c {DC_STEP}
  wrdata bias_dc.txt i(vfoot) v(band0) v(band1) v(band2)
  set appendwrite
  let code = code + 1
end
unset appendwrite
.endc
.end
"""


def ring_deck(top, settings, vdd, name):
    first_code, first_vctrl = settings[0]
    bits = band_bits(first_code, vdd)
    lets = [f"let step_code = vector({len(settings)})", f"let step_vc = vector({len(settings)})"]
    for index, (code, vctrl) in enumerate(settings):
        lets += [f"let step_code[{index}] = {code}", f"let step_vc[{index}] = {vctrl:.6f}"]
    lets = "\n".join(lets)
    return f"""* {name}: ring frequency at each setting, one stepped transient
{top}

.csparam vdd_c = {{vdd}}
VDD vdd 0 {{vdd}}
Ven en_src 0 PWL(0 0 50p {{vdd}})
Vband0 band0_src 0 {bits[0]}
Vband1 band1_src 0 {bits[1]}
Vband2 band2_src 0 {bits[2]}
Vctrl ctrl_src 0 {first_vctrl:.6f}

* frequency only, so a 3 ps step; the stop time only bounds the run
.csparam record_start = {RING_START}
.csparam record_stop = {RING_STOP}
.option klu
.tran 3p {RING_STOP} {RING_START} 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
set bench_name = {name}
{lets}
.include {STEPS}
wrdata {name}.txt v(xdut.ck) v(vctrl) v(band0) v(band1) v(band2)
.endc
.end
"""


def pulse_deck(top, code, vctrl, vdd, stop):
    bits = band_bits(code, vdd)
    return f"""* model_pulse: the eight loaded pulses from a start at EN, 2 ps steps
{top}

VDD vdd 0 {{vdd}}
Ven en_src 0 PWL(0 0 50p {{vdd}})
Vband0 band0_src 0 {bits[0]}
Vband1 band1_src 0 {bits[1]}
Vband2 band2_src 0 {bits[2]}
Vctrl ctrl_src 0 {vctrl:.6f}
.option klu
.tran 2p {stop:.4e} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
run
wrdata model_pulse.txt v(xdut.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
"""


# Runs

def start_ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as file:
        file.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish_ngspice(folder, job, output):
    name, process, log = job
    status = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log"), encoding="utf-8", errors="replace") as file:
        errors = [line for line in file if ERROR_LINE.search(line) and not EXPECTED_ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {name}.log")
    if not os.path.isfile(os.path.join(folder, output)):
        raise BenchError(f"{name}: ngspice wrote no {output}, see {name}.log")


def read_bias(path, vdd):
    """{code: (vctrl, footer current in uA)} from the appended .dc blocks."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    blocks = []
    for fields in lines:
        if fields[0].lower() == "v-sweep":
            if fields[1:] != ["i(vfoot)", "v(band0)", "v(band1)", "v(band2)"]:
                raise MeasureError(f"{path}: unexpected columns {fields}")
            blocks.append([])
        elif not blocks:
            raise MeasureError(f"{path}: data before the first header")
        else:
            try:
                blocks[-1].append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}: non-numeric row {fields}") from None
    sweeps = {}
    for block in blocks:
        data = np.array(block)
        if data.ndim != 2 or data.shape[1] != 5 or len(data) < 20:
            raise MeasureError(f"{path}: a sweep has too few or ragged rows")
        bits = data[:, 2:5] > vdd / 2
        if not (bits == bits[0]).all():
            raise MeasureError(f"{path}: the band code changes within a sweep")
        code = int(sum(int(bit) << k for k, bit in enumerate(bits[0])))
        if code in sweeps:
            raise MeasureError(f"{path}: band code {code} swept twice")
        sweeps[code] = (data[:, 0], -data[:, 1] * 1e6)
    return sweeps


def ring_frequencies(path, settings, vdd):
    """Frequency in MHz at each setting, in order, from a stepped record."""
    t, (ck, *controls) = read_waves(path, ["v(xdut.ck)"] + CONTROLS)
    measured = step_frequencies(t, ck, controls[0], controls[1:], vdd)
    if len(measured) != len(settings):
        raise MeasureError(f"{path}: {len(measured)} settings found, {len(settings)} applied")
    for (code, vctrl, _, _), (want_code, want_vctrl) in zip(measured, settings):
        if code != want_code or abs(vctrl - want_vctrl) > 0.01:
            raise MeasureError(f"{path}: setting band {code} at {vctrl:.3f} V, expected band {want_code} at {want_vctrl:.3f} V")
    return [mhz for _, _, mhz, _ in measured]


def pick_pulse_setting(p, vdd, target=PULSE_TARGET_MHZ):
    """Band and VCTRL for the target, picked on the model.

    The band is the one whose control voltage for the target lies nearest the
    middle of the range; the voltage comes from bisection on the model.
    """
    low, high = 0.2, vdd - 0.2
    best = None
    for code in range(model_fit.CODES):
        f_low = model_fit.model_frequency(low, code, p)
        f_high = model_fit.model_frequency(high, code, p)
        if not f_low <= target <= f_high:
            continue
        a, b = low, high
        for _ in range(60):
            middle = (a + b) / 2
            if model_fit.model_frequency(middle, code, p) < target:
                a = middle
            else:
                b = middle
        vctrl = (a + b) / 2
        if best is None or abs(vctrl - vdd / 2) < abs(best[1] - vdd / 2):
            best = (code, vctrl)
    if best is None:
        raise BenchError(f"no band reaches {target:.0f} MHz within the control range in the fitted model")
    return best


def model_frequencies(folder, parameters, settings, edges=MODEL_EDGES):
    """Frequency in MHz of the model in Icarus at each setting, from its last three CK periods."""
    with open(os.path.join(folder, "model_settings.txt"), "w", encoding="utf-8") as file:
        file.write("".join(f"{code} {vctrl:.6f}\n" for code, vctrl in settings))
    binary = os.path.join(folder, "model_probe.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, PROBE], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(
        ["vvp", "-n", binary, f"+octophase_params={parameters}", "+settings=model_settings.txt", f"+edges={edges}"],
        cwd=folder, capture_output=True, text=True,
    )
    with open(os.path.join(folder, "model_probe.log"), "w", encoding="utf-8") as file:
        file.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError("the model run in Icarus failed, see model_probe.log")
    return frequencies_from_log(ran.stdout, len(settings))


def frequencies_from_log(text, count):
    edges = {index: [] for index in range(count)}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "ck":
            if len(fields) != 3:
                raise MeasureError(f"model output line not understood: {line!r}")
            edges[int(fields[1])].append(float(fields[2]) * 1e-12)
    result = []
    for index in range(count):
        rising = np.array(edges[index])
        if rising.size < 4:
            raise MeasureError(f"model setting {index} gave {rising.size} CK edges, 4 needed")
        result.append(frequency(rising, rising[0] - 1.0, rising[-1] + 1e-15)[0] / 1e6)
    return result


def worst_error_pct(model_mhz, spice_mhz):
    model_mhz = np.asarray(model_mhz, dtype=float)
    spice_mhz = np.asarray(spice_mhz, dtype=float)
    if model_mhz.shape != spice_mhz.shape or model_mhz.size == 0:
        raise MeasureError("need one model and one transistor frequency at each setting")
    return float(np.abs(model_mhz / spice_mhz - 1).max() * 100)


# Command line

def run(folder, header, netlist, vdd, corner):
    say = lambda text: print(text, file=sys.stderr, flush=True)
    top = top_level(header, netlist)
    settings = [(code, control_voltage(share, vdd)) for code, share, _ in SETTINGS]
    fitted = np.array([used for _, _, used in SETTINGS])

    # bias sweep, then every ring point in one stepped transient
    bias = start_ngspice(folder, "model_bias", bias_deck(header, netlist))
    finish_ngspice(folder, bias, "bias_dc.txt")
    ring = start_ngspice(folder, "model_ring", ring_deck(top, settings, vdd, "model_ring"))
    p, bias_error = model_fit.fit_bias(read_bias(os.path.join(folder, "bias_dc.txt"), vdd), vdd)
    finish_ngspice(folder, ring, "model_ring.txt")
    spice_mhz = np.array(ring_frequencies(os.path.join(folder, "model_ring.txt"), settings, vdd))

    # ring fit on its own points
    currents = np.array([float(model_fit.control_current(vctrl, code, p)) for code, vctrl in settings])
    ring, ring_error = model_fit.fit_ring(currents[fitted], spice_mhz[fitted])
    p.update(ring)

    # pulses near 930 MHz, from a start at EN
    pulse_code, pulse_vctrl = pick_pulse_setting(p, vdd)
    period = 1 / (float(model_fit.model_frequency(pulse_vctrl, pulse_code, p)) * 1e6)
    stop = PULSE_SETTLED + (PULSE_PERIODS + 1.5) * period
    pulse = start_ngspice(folder, "model_pulse", pulse_deck(top, pulse_code, pulse_vctrl, vdd, stop))
    finish_ngspice(folder, pulse, "model_pulse.txt")
    names = ["v(xdut.ck)"] + [f"v(p{k})" for k in range(model_fit.OUTPUTS)]
    t, (ck, *pulses) = read_waves(os.path.join(folder, "model_pulse.txt"), names)
    p.update(model_fit.pulse_figures(t, pulses, ck, vdd, PULSE_PERIODS))
    p["start_delay_ps"] = model_fit.start_delay(t, ck, vdd, p["pulse_period_ps"] * 1e-12, enable_at=25e-12)
    parameters = os.path.join(folder, "octophase_params.txt")
    model_fit.write_parameters(
        parameters, p, f"octophase_model parameters, corner {corner}, fitted by meas/model_bench.py in {folder}"
    )

    # model against the transistors at the settings the fit did not use
    check_settings = [setting for setting, used in zip(settings, fitted) if not used]
    model_mhz = model_frequencies(folder, parameters, check_settings)
    for (code, vctrl), spice, model in zip(check_settings, spice_mhz[~fitted], model_mhz):
        say(f"check band {code} at {vctrl:.3f} V: transistors {spice:.2f} MHz, model {model:.2f} MHz, {100 * (model / spice - 1):+.2f} %")
    for (code, vctrl), spice, current in zip(np.array(settings)[fitted], spice_mhz[fitted], currents[fitted]):
        model = float(model_fit.ring_frequency(current, p))
        say(f"fit band {int(code)} at {vctrl:.3f} V: transistors {spice:.2f} MHz, law {model:.2f} MHz, {100 * (model / spice - 1):+.2f} %")
    pulse_mhz = 1e6 / p["pulse_period_ps"]
    model = float(model_fit.model_frequency(pulse_vctrl, pulse_code, p))
    say(f"pulse run at band {pulse_code} and {pulse_vctrl:.3f} V: transistors {pulse_mhz:.2f} MHz from the start at EN, "
        f"model {model:.2f} MHz, {100 * (model / pulse_mhz - 1):+.2f} %")
    return {
        "f_err_pct": worst_error_pct(model_mhz, spice_mhz[~fitted]),
        "bias_fit_err_pct": bias_error,
        "ring_fit_err_pct": ring_error,
        "fullon_fit_mhz": p["ring_fullon_mhz"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py", description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"model_bench.py: error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    started = time.time()
    try:
        figures = run(folder, header, netlist, vdd, corner)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
