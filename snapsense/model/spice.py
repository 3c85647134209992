# ----------------------------------------------------------------------------
# spice.py
# Model decks run through the sign-off header
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from snapsense.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent / "decks"
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


# ----------------------------------------------------------------------------
# Deck values
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(rf"([-+]?{NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def param_value(text, name, known=None):
    """The value of .param NAME in a deck, with its expression worked out
    from the deck's other .params and the known values. Only numbers, names
    and + - * / ( ) may appear."""
    known = dict(known or {})
    expressions = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if match:
            expressions[match.group(1).lower()] = match.group(2).strip("{} ")

    def value(word, chain):
        word = word.lower()
        if word in known:
            return known[word]
        if word not in expressions or word in chain:
            raise SimulationError(f"no value for {word}")
        expression = expressions[word]

        def number(match):
            return repr(spice_number(match.group(0)))

        def reference(match):
            return repr(value(match.group(0), chain | {word}))

        worked = re.sub(rf"(?<![\w.]){NUMBER}(?:meg|[fpnumkg])?[a-z]*", number, expression,
                        flags=re.IGNORECASE)
        worked = re.sub(r"\b[a-zA-Z_]\w*\b", reference, worked)
        if not re.fullmatch(r"[\d.eE+\-*/() ]+", worked):
            raise SimulationError(f"{word} = {expression} is not arithmetic")
        known[word] = float(eval(worked, {"__builtins__": {}}))
        return known[word]

    return value(name, frozenset())


# ----------------------------------------------------------------------------
# Deck bodies
# ----------------------------------------------------------------------------

def cell_library(header_text):
    """The kit's standard-cell netlist, beside the models that the header
    includes."""
    for line in header_text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)/libs\.tech/", line, re.IGNORECASE)
        if match:
            path = Path(match.group(1)) / CELL_LIBRARY
            if path.exists():
                return path
    raise SimulationError(f"no {CELL_LIBRARY} beside the header's models")


def body(name, **fields):
    """decks/NAME.sp with each @FIELD@ filled in, every one of which must
    be given."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise SimulationError(f"{name}.sp: {', '.join(sorted(set(left)))} not filled")
    return text


# ----------------------------------------------------------------------------
# Runs and tables
# ----------------------------------------------------------------------------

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


def covers(values, low, high, tolerance=1e-3):
    """True when values reach down to low and up to high. Each bound is
    allowed a small fraction of itself, or of the other bound where it is 0,
    so that a log sweep is judged at each end on its own scale."""
    slack_low = tolerance * abs(low if low else high)
    slack_high = tolerance * abs(high if high else low)
    return bool(np.min(values) <= low + slack_low and np.max(values) >= high - slack_high)


def read_swept(path, names, spans):
    """A wrdata table whose columns in spans each run from low to high. A
    cut sweep or transient fails here rather than give a figure from part of
    its range."""
    path = Path(path)
    try:
        header, data = read_table(path, list(names))
    except WaveformError as error:
        raise SimulationError(str(error)) from error
    for name, (low, high) in spans.items():
        if name.lower() not in header:
            raise SimulationError(f"{path.name}: no column {name}")
        values = data[:, header.index(name.lower())]
        if not covers(values, low, high):
            raise SimulationError(f"{path.name}: {name} covers {np.min(values):.4g} to "
                                  f"{np.max(values):.4g}, expected {low:.4g} to {high:.4g}")
    return header, data


def table(corner, filename, names, spans):
    return read_swept(corner.directory / filename, names, spans)


def read_ramp(path, vdd, names):
    """A bitline ramp from vdd to 0 and back, which must end where it began."""
    header, data = read_swept(path, ["time", "level"] + names, {"level": (0.0, vdd)})
    level = data[:, header.index("level")]
    for name, value in (("starts", level[0]), ("ends", level[-1])):
        if abs(value - vdd) > 0.01 * vdd:
            raise SimulationError(f"{Path(path).name}: the ramp {name} at {value:.4g} V")
    return data[:, header.index("time")], level, {name: data[:, header.index(name)] for name in names}
