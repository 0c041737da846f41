"""Saturation margins of the bias loop and the mirror in the operating point of the loop_gain bench.

python3 signoff/attempts/startup_5_margins.py CORNER [BIAS_LOOP_FILE] prints VDS, VDSsat, their difference
and the current of every transistor, for the committed bias loop or for an attempt's copy.
"""

import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from knitratio import kit  # noqa: E402


def devices(text, instance):
    """(path, kind) of every sg13_lv transistor of a subcircuit's text, under the given instance."""
    found = []
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s.*\bsg13_lv_(nmos|pmos)\b", line)
        if match:
            found.append((f"{instance}.{match[1]}", match[2]))
    return found


def deck(corner, bias_loop):
    bench = (ROOT / "benches/loop_gain.sp").read_text()
    body = bench.split(".control")[0].splitlines()[1:]
    mirror = (ROOT / "analog/mirror.sp").read_text()
    cells = [bias_loop.read_text(), mirror, (ROOT / "analog/comparator.sp").read_text()]
    lines = ["bias loop operating point", kit.header(corner), *cells, *body, ".control", "op"]
    for path, kind in devices(cells[0], "xbias") + devices(mirror, "xmirror"):
        name = f"@n.{path}.nsg13_lv_{kind}"
        lines += [f"let vds = abs({name}[vds])", f"let vdsat = abs({name}[vdss])",
                  f"let margin = vds - vdsat", f"let current = abs({name}[ids]) * 1e9",
                  f'echo "device {path} $&vds $&vdsat $&margin $&current"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in kit.CORNERS:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    bias_loop = Path(argv[1]) if len(argv) == 2 else ROOT / "analog/bias_loop.sp"
    with tempfile.TemporaryDirectory() as folder:
        log = kit.run(deck(argv[0], bias_loop), folder, "margins")
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("device ")]
    if not rows:
        print("no operating point found in the log", file=sys.stderr)
        return 1
    print(f"{'device':30s} {'VDS':>7s} {'VDSsat':>7s} {'margin':>7s} {'ID nA':>8s}")
    for path, vds, vdsat, margin, current in rows:
        print(f"{path:30s} {float(vds):7.3f} {float(vdsat):7.3f} {float(margin):7.3f} {float(current):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
