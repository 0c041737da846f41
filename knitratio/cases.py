"""Runs a bench deck once per case, each in an ngspice process of its own, then extracts the bench's figure.

python3 -m knitratio.cases BENCH, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import ramps

ROOT = Path(__file__).resolve().parent.parent

# Icarus runs once in a process, so every transient with the sequencer needs an ngspice of its own.
CASES = {
    "linearity": ("benches/convert.sp", [
        ("2p", {"csensor": "2p", "tstop": "32u"}),
        ("4p", {"csensor": "4p", "tstop": "35u"}),
        ("6p", {"csensor": "6p", "tstop": "38u"}),
        ("8p", {"csensor": "8p", "tstop": "40u"}),
        ("10p", {"csensor": "10p", "tstop": "43u"}),
        ("12p", {"csensor": "12p", "tstop": "46u"}),
    ]),
    "supply": ("benches/convert.sp", [
        ("2p_1v08", {"csensor": "2p", "tstop": "32u", "vdd": "1.08"}),
        ("2p_1v32", {"csensor": "2p", "tstop": "32u", "vdd": "1.32"}),
        ("12p_1v08", {"csensor": "12p", "tstop": "46u", "vdd": "1.08"}),
        ("12p_1v32", {"csensor": "12p", "tstop": "46u", "vdd": "1.32"}),
    ]),
    "temperature": ("benches/convert.sp", [
        ("2p_0c", {"csensor": "2p", "tstop": "32u", "temp": "0"}),
        ("2p_70c", {"csensor": "2p", "tstop": "32u", "temp": "70"}),
        ("12p_0c", {"csensor": "12p", "tstop": "46u", "temp": "0"}),
        ("12p_70c", {"csensor": "12p", "tstop": "46u", "temp": "70"}),
    ]),
    "startup": ("benches/startup.sp", [
        ("rise_10u", {"rise": "10u", "held": "0", "tstop": "90u"}),
        ("held", {"rise": "1n", "held": "1", "tstop": "70u"}),
        ("rise_1m", {"rise": "1m", "held": "0", "tstop": "1.06m"}),
    ]),
}

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|can not be reused|"
                     r"mismatched|unable to open|no such vector|is not a valid|undefined parameter|too (few|many) parameters",
                     re.I | re.M)
SECONDS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    number, unit = re.fullmatch(r"([\d.e+-]+)([fpnum]?)", text).groups()
    return float(number) * SECONDS[unit]


def expand(path):
    """The lines of a deck with the project's own .include files read in."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        included = (path.parent / match[1]) if match else None
        if included is not None and included.is_file():
            lines += [f"* from {included.name}", *expand(included.resolve())]
        else:
            lines.append(line.replace("$ROOT/build/rtl/knitratio_cosim.vvp", "./cosim.vvp"))
    return lines


def deck(template, case, settings, folder):
    """The template with the tool's header and cells first and the case's settings last."""
    title, *body = expand(template)
    body = [line for line in body if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in settings.items() if name != "temp"]
    if "temp" in settings:
        overrides.append(f".temp {settings['temp']}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = [f"{title} ({case})", f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end"]
    (folder / "cosim.vvp").unlink(missing_ok=True)
    (folder / "cosim.vvp").symlink_to(ROOT / "build/rtl/knitratio_cosim.vvp")
    return "\n".join(text) + "\n"


def run(bench, out):
    template, cases = CASES[bench]
    template = ROOT / template
    for case, settings in cases:
        folder = out / case
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "case.sp").write_text(deck(template, case, settings, folder))
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
        log = done.stdout + done.stderr
        (folder / "case.log").write_text(log)
        if done.returncode != 0 or FAILURE.search(log):
            found = FAILURE.search(log)
            raise RuntimeError(f"case {case}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / 'case.log'}")
        (out / f"ramps_{case}.txt").write_bytes((folder / "ramps.txt").read_bytes())
        if bench == "startup":
            t0 = 0.0 if settings["held"] == "1" else seconds(settings["rise"]) * 1.08 / float(os.environ["SIGNOFF_VDD"])
            (out / f"t0_{case}.txt").write_text(f"t0 = {t0:.9e}\n")
    return [case for case, _ in cases]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in CASES:
        print(f"usage: python3 -m knitratio.cases {{{','.join(CASES)}}}", file=sys.stderr)
        return 2
    out = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names = run(argv[0], out)
    except (RuntimeError, KeyError, OSError) as error:
        print(f"knitratio.cases: {error}", file=sys.stderr)
        return 1
    return ramps.main([argv[0], str(out), "--cases", *names])


if __name__ == "__main__":
    sys.exit(main())
