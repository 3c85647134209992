# ----------------------------------------------------------------------------
# spice.py
# Model decks run through the sign-off header
# ----------------------------------------------------------------------------

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from snapsense.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[2]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    bin_bias: float
    header: Path
    netlist: Path
    directory: Path


def corner_from_environment(environ=None):
    """The corner that signoff hands a command bench."""
    environ = os.environ if environ is None else environ
    try:
        return Corner(
            name=environ["SIGNOFF_CORNER"],
            process=environ["SIGNOFF_PROCESS"],
            vdd=float(environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            bin_bias=float(environ["SIGNOFF_BIN_BIAS"]),
            header=Path(environ["SIGNOFF_HEADER"]),
            netlist=Path(environ["SIGNOFF_NETLIST"]),
            directory=Path(environ["SIGNOFF_DIR"]),
        )
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set") from error


def deck_text(title, corner, body, header=None):
    header = corner.header if header is None else header
    return "\n".join([
        title,
        f".include {header}",
        f".include {corner.netlist}",
        f".param vdd = {corner.vdd}",
        f".param bin_bias = {corner.bin_bias}",
        body,
        ".end",
        "",
    ])


def run(corner, name, title, body, header=None):
    """Write NAME.sp in the corner's folder, run ngspice on it, and fail on
    a non-zero exit or an error line in its log."""
    deck = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    deck.write_text(deck_text(title, corner, body, header))
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=corner.directory,
                            env=environment, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{deck.name}: {detail}")
    return log


def table(corner, filename, names):
    try:
        return read_table(corner.directory / filename, names)
    except WaveformError as error:
        raise SimulationError(str(error)) from error
