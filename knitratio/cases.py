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

# Icarus runs once in a process, so every transient with the sequencer needs an ngspice of its own. The stop
# times hold the first frame and the sensor half of the next at ss_cold, the slowest corner.
CASES = {
    "linearity": ("benches/convert.sp", [
        ("2p", {"csensor": "2p", "tstop": "38u"}),
        ("4p", {"csensor": "4p", "tstop": "43u"}),
        ("6p", {"csensor": "6p", "tstop": "48u"}),
        ("8p", {"csensor": "8p", "tstop": "54u"}),
        ("10p", {"csensor": "10p", "tstop": "59u"}),
        ("12p", {"csensor": "12p", "tstop": "66u"}),
    ]),
    "supply": ("benches/convert.sp", [
        ("2p_1v08", {"csensor": "2p", "tstop": "38u", "vdd": "1.08"}),
        ("2p_1v32", {"csensor": "2p", "tstop": "38u", "vdd": "1.32"}),
        ("12p_1v08", {"csensor": "12p", "tstop": "66u", "vdd": "1.08"}),
        ("12p_1v32", {"csensor": "12p", "tstop": "66u", "vdd": "1.32"}),
    ]),
    "temperature": ("benches/convert.sp", [
        ("2p_0c", {"csensor": "2p", "tstop": "38u", "temp": "0"}),
        ("2p_70c", {"csensor": "2p", "tstop": "38u", "temp": "70"}),
        ("12p_0c", {"csensor": "12p", "tstop": "66u", "temp": "0"}),
        ("12p_70c", {"csensor": "12p", "tstop": "66u", "temp": "70"}),
    ]),
    # rise_slow reaches 1.0 V in 10 us and then rises at 1.2 V/ms through the whole operating range to the
    # corner's VDD. It runs 45 us past the end of the rise, so that the settled ramp times are known.
    "startup": ("benches/startup.sp", [
        ("rise_10u", {"rise": "10u", "held": "0", "tstop": "90u"}),
        ("held", {"rise": "1n", "held": "1", "tstop": "70u"}),
        ("rise_slow", {"rise": "10u", "knee": "1.0", "slope": "1.2e3", "held": "0", "tstop": None}),
    ]),
}
AFTER_RISE = 45e-6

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
    # A trim code given to signoff with --at code=N reaches a command bench as SIGNOFF_CODE.
    if "SIGNOFF_CODE" in os.environ:
        code = float(os.environ["SIGNOFF_CODE"])
        if code != int(code) or not 0 <= code <= 15:
            raise RuntimeError(f"trim code {os.environ['SIGNOFF_CODE']} is not a whole number from 0 to 15")
        overrides.append(f".param code={int(code)}")
    if "temp" in settings:
        overrides.append(f".temp {settings['temp']}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = [f"{title} ({case})", f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end"]
    (folder / "cosim.vvp").unlink(missing_ok=True)
    (folder / "cosim.vvp").symlink_to(ROOT / "build/rtl/knitratio_cosim.vvp")
    return "\n".join(text) + "\n"


def supply_crossing(settings, vdd, level=1.08):
    """When the startup bench's supply source passes level: on the fast rise to the knee, or on the slow one after it."""
    if settings["held"] == "1":
        return 0.0
    rise = seconds(settings["rise"])
    knee = float(settings.get("knee", vdd))
    if knee >= level:
        return rise * level / knee
    return rise + (level - knee) / float(settings["slope"])


def simulate(template, case, settings, out):
    """One case of a deck in a folder and an ngspice process of its own. Returns the folder."""
    folder = out / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text(deck(template, case, settings, folder))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "case.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise RuntimeError(f"case {case}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / 'case.log'}")
    return folder


def run(bench, out):
    template, cases = CASES[bench]
    template = ROOT / template
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    for case, settings in cases:
        settings = dict(settings)
        if settings.get("tstop") is None:
            end_of_rise = seconds(settings["rise"]) + (vdd - float(settings["knee"])) / float(settings["slope"])
            settings["tstop"] = f"{(end_of_rise + AFTER_RISE) * 1e6:.1f}u"
        folder = simulate(template, case, settings, out)
        (out / f"ramps_{case}.txt").write_bytes((folder / "ramps.txt").read_bytes())
        if bench == "startup":
            (out / f"t0_{case}.txt").write_text(f"t0 = {supply_crossing(settings, vdd):.9e}\n")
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
