"""Where the analog core's static current goes, in the operating point of the loop_gain bench.

python3 signoff/attempts/core_current_op.py CORNER [FOLDER] prints VDS, VDSsat, their difference and the
current of every transistor of the bias loop, the mirror and the comparator, then the supply's current.
FOLDER may hold an attempt's bias_loop.sp and comparator.sp, which replace the committed ones.
The switches and the reference array draw no static current, so the supply's figure is the core's
current outside the ramps' dynamic charge (the convert bench's idd_ua adds that charge and the gate
drivers).
"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "signoff/attempts"))

from knitratio import kit  # noqa: E402
from startup_5_margins import devices  # noqa: E402


def cell(folder, name):
    """An attempt's copy of a cell if the folder holds one, else the committed cell."""
    own = Path(folder) / f"{name}.sp" if folder else None
    return (own if own and own.exists() else ROOT / f"analog/{name}.sp").read_text()


def deck(corner, folder):
    bench = (ROOT / "benches/loop_gain.sp").read_text()
    body = bench.split(".control")[0].splitlines()[1:]
    cells = {name: cell(folder, name) for name in ("bias_loop", "mirror", "comparator")}
    lines = ["core operating point", kit.header(corner), *cells.values(), *body, ".control", "op"]
    found = (devices(cells["bias_loop"], "xbias") + devices(cells["mirror"], "xmirror")
             + devices(cells["comparator"], "xcomparator"))
    for path, kind in found:
        name = f"@n.{path}.nsg13_lv_{kind}"
        lines += [f"let vds = abs({name}[vds])", f"let vdsat = abs({name}[vdss])",
                  f"let margin = vds - vdsat", f"let current = abs({name}[ids]) * 1e9",
                  f'echo "device {path} $&vds $&vdsat $&margin $&current"']
    lines += ["let supply = -i(vdd) * 1e9", 'echo "supply $&supply"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in kit.CORNERS:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as folder:
        log = kit.run(deck(argv[0], argv[1] if len(argv) == 2 else None), folder, "core")
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("device ")]
    supply = [line.split()[1] for line in log.splitlines() if line.startswith("supply ")]
    if not rows or not supply:
        print("no operating point found in the log", file=sys.stderr)
        return 1
    print(f"{'device':30s} {'VDS':>7s} {'VDSsat':>7s} {'margin':>7s} {'ID nA':>8s}")
    for path, vds, vdsat, margin, current in rows:
        print(f"{path:30s} {float(vds):7.3f} {float(vdsat):7.3f} {float(margin):7.3f} {float(current):8.1f}")
    print(f"supply current {float(supply[0]):.1f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
