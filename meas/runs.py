"""Run folders and limits of a sign-off configuration, as the plots read them."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "octophase.toml"


class RecordError(Exception):
    """A run folder or configuration that cannot be read."""


def supply(folder):
    """VDD of a run, from the .param line of its deck."""
    deck = Path(folder) / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise RecordError(f"{folder}: no deck: {error}") from None
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not found:
        raise RecordError(f"{deck}: no .param vdd line")
    return float(found[1])


def _tables(config):
    """The configuration and every file it includes, as parsed TOML."""
    config = Path(config)
    try:
        with open(config, "rb") as file:
            tables = [tomllib.load(file)]
        include = tables[0].get("include", [])
        for name in [include] if isinstance(include, str) else include:
            with open(ROOT / name, "rb") as file:
                tables.append(tomllib.load(file))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config} or its limits: {error}") from None
    return tables


def corners(config=CONFIG):
    """Corner names in the order the configuration gives them."""
    names = [corner["name"] for table in _tables(config) for corner in table.get("corner", [])]
    if not names:
        raise RecordError(f"{config}: no corners")
    return names


def limit(row, key, config=CONFIG):
    """The min or max of a spec row."""
    for table in _tables(config):
        for spec in table.get("spec", []):
            if spec.get("name") == row:
                if key not in spec:
                    raise RecordError(f"{config}: row {row} has no {key}")
                return float(spec[key])
    raise RecordError(f"{config}: no row {row}")


def post_periods(bench, config=CONFIG):
    """Periods that a bench's post command measures."""
    for table in _tables(config):
        for entry in table.get("bench", []):
            if entry.get("name") == bench:
                found = re.search(r"--periods\s+(\d+)", entry.get("post", ""))
                if not found:
                    raise RecordError(f"{config}: the post command of {bench} names no --periods")
                return int(found[1])
    raise RecordError(f"{config}: no bench {bench}")
