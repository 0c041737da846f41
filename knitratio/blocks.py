"""Block simulations that give the converter model its parameters, at the corner that signoff sets."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/model"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|failed!|"
                     r"unable to open|no such vector|is not a valid|undefined parameter|too (few|many) parameters",
                     re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+\d.eE]+)", re.I | re.M)


class BlockError(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"([-+\d.e]+)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise BlockError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[match[2]]


def simulate(deck, folder, case, settings=None):
    """Run one deck of benches/model with the tool's header and cells and the case's .param overrides.
    Returns the log, in which every measure must have run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this as a signoff command bench")
    title, *body = (DECKS / deck).read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in (settings or {}).items()]
    text = "\n".join([f"{title} ({case})", f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end"]) + "\n"
    folder = Path(folder) / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {done.returncode}"
        raise BlockError(f"{deck} ({case}): ngspice failed ({reason}); see {folder / 'run.log'}")
    return folder, log


def values(log, names, where):
    """The last value printed under each name, all of them finite."""
    found = {}
    for name, value in VALUE.findall(log):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BlockError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, columns):
    """A wrdata file as an array of rows, with the number of columns expected."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: expected {columns} finite columns and several rows, found shape {data.shape}")
    return data
