"""Share of each device group in the mismatch spread of pulse spacing and duty at tt."""

import argparse
import fnmatch
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mismatch
from mismatch import ROOT, RunError

# Groups of ip/ devices, as file and instance-name pattern
GROUPS = {
    "ring": [("delay_cell", "XMP*"), ("delay_cell", "XMN*")],
    "latch": [("delay_cell", "XLP*"), ("delay_cell", "XLN*")],
    "headers": [("delay_cell", "XHP*"), ("delay_cell", "XLH*")],
    "footers": [("delay_cell", "XFN*"), ("delay_cell", "XLF*")],
    "taps": [("delay_cell", "XT*"), ("core", "XCK*"), ("core", "XLT*"), ("core", "XD*")],
    "preset": [("delay_cell", "XPU*"), ("delay_cell", "XPD*")],
    "nand": [("nand2", "*")],
    "buffers": [("outbuf", "*")],
    "bias": [("bias", "*"), ("enable", "*")],
}
ALL = "all"
OUTSIDE = "outside"
SPLIT = ROOT / "build" / "split"
UNTOUCHED = "the mixer loads (benches/loads.spice) and the kit flip-flops draw their mismatch in every row"


# Devices of ip/

class Device:
    def __init__(self, path, subckt, name, line, end):
        self.path, self.subckt, self.name, self.line, self.end = path, subckt, name, line, end
        self.group = None


def _code(line):
    return re.split(r"\s\$(?:\s|$)|;", line, maxsplit=1)[0]


def ip_texts(root):
    """The circuit files, read once so that every copy is made from the same text."""
    texts = {path: path.read_text() for path in sorted((root / "ip").glob("*.spice"))}
    if not texts:
        raise RunError(f"no circuit files in {root / 'ip'}")
    return texts


def ip_devices(texts):
    """Every kit MOSFET and rppd instance in the circuit files, with the place after its model name."""
    found = []
    for path, text in texts.items():
        subckt = ""
        for number, line in enumerate(text.splitlines()):
            code = _code(line)
            words = code.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif words[0][0] in "xX" and mismatch.device_kind(words):
                if any(word.lower().startswith("mm_ok=") for word in words):
                    raise RunError(f"{path.name}:{number + 1}: {words[0]} sets mm_ok already")
                named = [index for index, word in enumerate(words) if "=" in word]
                model = (named[0] if named else len(words)) - 1
                end = [match.end() for match in re.finditer(r"\S+", code)][model]
                found.append(Device(path, subckt, words[0].upper(), number, end))
    if not found:
        raise RunError("no kit devices in the circuit files")
    return found


def assign(devices):
    """Puts each device in its group. A device in no group or in two, or a pattern that matches none, is an error."""
    used = {(group, file, pattern): 0 for group, rows in GROUPS.items() for file, pattern in rows}
    problems = []
    for device in devices:
        groups = set()
        for group, file, pattern in used:
            if device.path.stem == file and fnmatch.fnmatchcase(device.name, pattern.upper()):
                groups.add(group)
                used[group, file, pattern] += 1
        if len(groups) != 1:
            where = ", ".join(sorted(groups)) or "no group"
            problems.append(f"{device.path.name}: {device.name} is in {where}")
        else:
            device.group = groups.pop()
    problems += [f"{file}.spice {pattern} of {group} matches no device"
                 for (group, file, pattern), count in used.items() if count == 0]
    if problems:
        raise RunError("the group table does not fit ip/: " + "; ".join(problems))


# Copies

def _ignore(folder, names):
    skipped = {"__pycache__", ".pytest_cache"}
    if Path(folder) == ROOT:
        skipped |= {"build", ".git"}
    return [name for name in names if name in skipped]


def make_copy(row, texts, devices):
    """A copy of the project in which only row's devices draw mismatch."""
    copy = SPLIT / row
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=_ignore, symlinks=True)
    off = [device for device in devices if row != ALL and device.group != row]
    for path, text in texts.items():
        lines = text.splitlines(keepends=True)
        for device in (device for device in off if device.path == path):
            line = lines[device.line]
            lines[device.line] = line[:device.end] + " mm_ok=0" + line[device.end:]
        (copy / "ip" / path.name).write_text("".join(lines))
    schematic_core(copy / mismatch.CONFIG)
    return copy, {(device.subckt, device.name) for device in off}


def schematic_core(config):
    """Drops the drawn core's entry, so the copy simulates the schematic that the mm_ok switches act on."""
    text = config.read_text()
    entry = re.search(r'\n\[\[cell\]\]\nname = "core"\n(?:[a-z_]+ = .*\n)*', text)
    if entry is None:
        raise RunError(f"no [[cell]] entry for the core in {config}")
    config.write_text(text[:entry.start()] + "\n" + text[entry.end():])


def check_netlist(row, folder, devices, off):
    """Each ip device reached the simulated netlist with mm_ok=0 exactly where it should."""
    seen = set()
    ours = {(device.subckt, device.name) for device in devices}
    for subckt, name, has in mismatch.netlist_devices(folder):
        if (subckt, name) in ours:
            seen.add((subckt, name))
            if has != ((subckt, name) in off):
                raise RunError(f"{row}: {subckt} {name} reached the netlist with mm_ok {'set' if has else 'unset'}")
        elif has:
            raise RunError(f"{row}: {subckt} {name}, outside ip/, has mm_ok in the netlist")
    if missing := ours - seen:
        raise RunError(f"{row}: {len(missing)} ip devices are not in the netlist, such as {sorted(missing)[0]}")


def run_row(row, copy, off, devices, samples, cores, periods):
    out = copy / "build" / "signoff" / "octophase.sim.pulse930"
    output = mismatch.simulate(copy, samples, cores, copy / "build" / "split.log")
    check_netlist(row, mismatch.run_folder(out), devices, off)
    nominal, found = mismatch.collect(out, samples, periods, output)
    if failed := [sample for sample in found if not sample.measured]:
        raise RunError(f"{row}: {failed[0].name} does not measure: {failed[0].note}")
    return nominal, found


# Table

def spread(nominal, found):
    """Deviations from the nominal run, per pair and output over the samples."""
    spacing = np.array([sample.spacing_deg - nominal.spacing_deg for sample in found])
    spacing_ps = np.array([row / 360.0 * sample.period * 1e12 for row, sample in zip(spacing, found)])
    duty = np.array([sample.duty_pct - nominal.duty_pct for sample in found])
    return {
        "samples": len(found),
        "spacing": mismatch.rms(spacing),
        "spacing_ps": mismatch.rms(spacing_ps),
        "duty": mismatch.rms(duty),
        "spacing_worst": max(sample.spacing_worst_deg for sample in found),
        "duty_worst": max(sample.duty_worst_pct for sample in found),
    }


def table(results):
    """Markdown table of rows name -> spread(). Shares are of the sum over the groups present."""
    groups = [name for name in results if name in GROUPS]
    spacing_sum = sum(results[name]["spacing"] ** 2 for name in groups)
    duty_sum = sum(results[name]["duty"] ** 2 for name in groups)
    lines = [
        "| Group | Samples | Spacing sigma (deg) | Spacing sigma (ps) | Share of spacing variance "
        "| Duty sigma (%) | Share of duty variance | Worst spacing (deg) | Worst duty (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, found in results.items():
        def share(value, total):
            return f"{100 * value**2 / total:.0f} %" if name in groups and total else ""

        lines.append(
            f"| {name} | {found['samples']} | {found['spacing']:.3f} | {found['spacing_ps']:.2f} "
            f"| {share(found['spacing'], spacing_sum)} | {found['duty']:.3f} | {share(found['duty'], duty_sum)} "
            f"| {found['spacing_worst']:.3f} | {found['duty_worst']:.3f} |"
        )
    if groups:
        lines.append(f"| sum of groups | | {np.sqrt(spacing_sum):.3f} | | | {np.sqrt(duty_sum):.3f} | | | |")
    return "\n".join(lines)


def notes(results, commit):
    lines = [
        "",
        f"Run on {commit}, pulse930 at tt. Sigma is the RMS over all pairs (outputs) and samples of the "
        "departure from the nominal run, and worst is the largest spacing_err_deg and duty_err_pct of a sample.",
        f"Each group row draws mismatch in that group's ip/ devices alone, {ALL} in every device, "
        f"and {OUTSIDE} in no ip/ device. {UNTOUCHED[0].upper() + UNTOUCHED[1:]}.",
    ]
    if ALL in results and any(name in GROUPS for name in results):
        groups = [name for name in results if name in GROUPS]
        total = np.sqrt(sum(results[name]["spacing"] ** 2 for name in groups))
        lines.append(
            f"The groups' spacing variances add up to a sigma of {total:.3f} deg against "
            f"{results[ALL]['spacing']:.3f} deg with all devices drawing."
        )
    return "\n".join(lines)


# Command line

def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def _parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=_count, default=4, help="mismatch seeds per group, at least 2")
    parser.add_argument("--groups", help=f"rows to run, with commas between them (default {ALL}, every group, {OUTSIDE})")
    parser.add_argument("--jobs", type=_count, default=3, help="ngspice runs at a time")
    parser.add_argument("--keep", action="store_true", help=f"keep the copies under {SPLIT.relative_to(ROOT)}")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    rows = [ALL, *GROUPS, OUTSIDE]
    if args.groups:
        chosen = [name.strip() for name in args.groups.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in rows]
        if unknown or not chosen:
            print(f"mismatch_split.py: --groups takes some of {', '.join(rows)}, got {args.groups!r}",
                  file=sys.stderr)
            return 2
        rows = [name for name in rows if name in chosen]
    if args.samples < 2:
        print("mismatch_split.py: --samples must be 2 or more, as signoff draws them", file=sys.stderr)
        return 2

    # Copies
    # All are made before any run, so that every row simulates the same tree.
    try:
        commit = mismatch.commit(ROOT)
        texts = ip_texts(ROOT)
        devices = ip_devices(texts)
        assign(devices)
        periods = mismatch.periods_of(ROOT)
        copies = {row: make_copy(row, texts, devices) for row in rows}
    except (RunError, OSError) as error:
        print(f"mismatch_split.py: {error}", file=sys.stderr)
        return 1

    # Runs
    # Each row is one signoff call. With fewer rows than jobs, a call gets
    # more cores, so that no more than --jobs ngspice runs go at once.
    workers = min(args.jobs, len(rows))
    cores = max(1, args.jobs // workers)
    print(f"{len(rows)} rows of {args.samples} samples and a nominal run, {workers} at a time on {cores} core(s) each; "
          f"{UNTOUCHED}", file=sys.stderr, flush=True)
    results, errors = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {row: pool.submit(run_row, row, *copies[row], devices, args.samples, cores, periods) for row in rows}
        for row, future in futures.items():
            try:
                results[row] = future.result()
                print(f"{row}: done", file=sys.stderr, flush=True)
            except (RunError, OSError) as error:
                errors.append(f"{row}: {error}")
    if errors:
        for error in errors:
            print(f"mismatch_split.py: {error}", file=sys.stderr)
        print(f"mismatch_split.py: copies kept under {SPLIT}", file=sys.stderr)
        return 1

    # The nominal run does not draw, so mm_ok must leave it as it is.
    nominal = results[rows[0]][0]
    for row, (other, _) in results.items():
        if not (np.allclose(other.spacing_deg, nominal.spacing_deg, atol=1e-6)
                and np.allclose(other.duty_pct, nominal.duty_pct, atol=1e-6)):
            print(f"mismatch_split.py: the nominal run of {row} differs from that of {rows[0]}; "
                  f"copies kept under {SPLIT}", file=sys.stderr)
            return 1

    found = {row: spread(*results[row]) for row in rows}
    print(table(found))
    print(notes(found, commit))
    if not args.keep:
        for row in rows:
            shutil.rmtree(SPLIT / row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
