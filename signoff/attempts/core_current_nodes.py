"""The bias nodes at each trip, reset and release of a convert run.

python3 signoff/attempts/core_current_nodes.py RUN_FOLDER reruns the deck that `signoff sim ... convert`
wrote in RUN_FOLDER (build/.../spec/convert/CORNER) with the bias nodes saved, in the same folder as
nodes.sp, and prints, for each kind of event, the largest move of each node within 300 ns after it
against its value just before it, and each node's spread over the releases after the first.
Nodes are taken against the rail they are referred to: VDD - PB, VDD - PC, VDD - PCO, VDD - ICMP, and
FB and stage1 against ground.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

NODES = {
    "VDD-PB": "v(vdd)-v(xcore.pb)",
    "VDD-PC": "v(vdd)-v(xcore.pc)",
    "VDD-PCO": "v(vdd)-v(xcore.pco)",
    "VDD-ICMP": "v(vdd)-v(xcore.icmp)",
    "FB": "v(xcore.fb)",
    "stage1": "v(xcore.xbias.stage1)",
}
WINDOW = 300e-9


def rewrite(deck):
    """The convert deck with the bias nodes saved and written to nodes.txt."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("save "):
            line = "save v(vdd) v(xcore.xswitches.rg) v(cmp) v(xcore.pb) v(xcore.pc) v(xcore.pco) v(xcore.icmp) v(xcore.fb) v(xcore.xbias.stage1) i(vreference)"
        elif line.startswith("wrdata ramps.txt"):
            line = "wrdata nodes.txt v(vdd) v(xcore.xswitches.rg) v(cmp) " + " ".join(NODES.values())
        elif line.startswith("echo $&") and ".txt" in line:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def crossings(time, signal, level, rising):
    above = signal > level
    change = np.flatnonzero(above[1:] != above[:-1])
    return [time[i + 1] for i in change if above[i + 1] == rising]


def main(argv):
    if len(argv) != 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(argv[0])
    (folder / "nodes.sp").write_text(rewrite((folder / "run.sp").read_text()))
    # the .spiceinit that signoff wrote for the run (num_threads=1 and the kit's settings)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve().parents[2] / "spice"))
    done = subprocess.run(["ngspice", "-b", "nodes.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    (folder / "nodes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "nodes.txt").exists():
        print(f"ngspice failed: see {folder / 'nodes.log'}", file=sys.stderr)
        return 1
    data = np.loadtxt(folder / "nodes.txt", skiprows=1)
    time, vdd, gate, cmp = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    half = np.median(vdd) / 2
    releases = crossings(time, gate - vdd / 2, 0, False)
    # the bench asserts the reset at its start, from the operating point, which is no reset after a ramp
    events = {
        "trip": crossings(time, cmp - vdd / 2, 0, True),
        "reset": [moment for moment in crossings(time, gate - vdd / 2, 0, True) if moment > releases[0]],
        "release": releases,
    }
    print(f"{len(events['trip'])} trips, {len(events['reset'])} resets, {len(events['release'])} releases; "
          f"largest move within {WINDOW * 1e9:.0f} ns of the event, in mV (half supply {half:.3f} V)")
    print(f"{'node':10s} " + " ".join(f"{kind:>16s}" for kind in events) + f" {'spread at releases':>20s}")
    for column, name in enumerate(NODES, start=4):
        node = data[:, column]
        cells = []
        for kind, moments in events.items():
            worst = 0.0
            for moment in moments:
                before = np.interp(moment - 2e-9, time, node)
                inside = (time >= moment) & (time <= moment + WINDOW)
                if inside.any():
                    move = node[inside] - before
                    largest = move[np.argmax(np.abs(move))]
                    if abs(largest) > abs(worst):
                        worst = largest
            cells.append(f"{worst * 1e3:+16.3f}")
        at_release = np.array([np.interp(moment, time, node) for moment in events["release"][1:]])
        spread = (at_release.max() - at_release.min()) * 1e3 if len(at_release) else float("nan")
        print(f"{name:10s} " + " ".join(cells) + f" {spread:20.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
