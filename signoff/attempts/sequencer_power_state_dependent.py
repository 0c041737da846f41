"""The flow's power report again, with only the state-dependent internal power of the cells' input pins.

python3 signoff/attempts/sequencer_power_state_dependent.py WORK takes a flow run of flow/run.sh (its routed
netlist, parasitics and the frame's VCD in WORK/power) and writes WORK/power_state_dependent.rpt. The kit's
typical Liberty gives the flip-flops' clock pins state-dependent internal_power groups (with 'when') and one
more without a condition, and OpenSTA adds that one at a duty of 1 on top of the others. This run reads a
copy of the Liberty, written into WORK, in which an input pin that has groups with 'when' loses its groups
without one. It is a check of the project's figure (signoff/attempts/sequencer_power.md), not the figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def block_end(text, opening):
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise ValueError("unbalanced braces")


def state_dependent(text):
    """The Liberty text with each input pin's unconditional internal_power groups left out where it has
    state-dependent ones, and the number left out."""
    pieces, done, dropped = [], 0, 0
    for pin in re.finditer(r"pin \(\"?\w+\"?\) \{", text):
        if pin.start() < done:
            continue
        end = block_end(text, pin.end() - 1)
        block = text[pin.start():end]
        groups = [(group.start(), block_end(block, group.end() - 1)) for group in re.finditer(r"internal_power \(\) \{", block)]
        conditional = ["when :" in block[start:stop] for start, stop in groups]
        if 'direction : "input"' in block and any(conditional):
            kept, last = [], 0
            for (start, stop), has_when in zip(groups, conditional):
                if not has_when and "related_pin" not in block[start:stop]:
                    kept.append(block[last:start])
                    last, dropped = stop, dropped + 1
            block = "".join(kept) + block[last:]
        pieces += [text[done:pin.start()], block]
        done = end
    return "".join(pieces + [text[done:]]), dropped


def main():
    work = Path(sys.argv[1]).resolve()
    library = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    text, dropped = state_dependent(library.read_text())
    copy = work / "sg13g2_stdcell_typ_1p20V_25C_state_dependent.lib"
    copy.write_text(text)
    typical = (ROOT / "flow/typical.tcl").read_text()
    if "$::env(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib" not in typical:
        print("state_dependent: flow/typical.tcl no longer reads the typical library as expected", file=sys.stderr)
        return 1
    (work / "typical_state_dependent.tcl").write_text(
        typical.replace("$::env(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib", str(copy)))
    script = (ROOT / "flow/power.tcl").read_text().replace("[file join [file dirname [info script]] typical.tcl]",
                                                           str(work / "typical_state_dependent.tcl"))
    (work / "power_state_dependent.tcl").write_text(script)
    env = dict(os.environ, RESULTS=str(work / "results/ihp-sg13g2/knitratio_sequencer/base"),
               VCD=str(work / "power/frame.vcd"), VCD_SCOPE="knitratio_sequencer_frame_tb/dut")
    done = subprocess.run(["sta", "-no_init", "-exit", str(work / "power_state_dependent.tcl")], env=env,
                          capture_output=True, text=True)
    (work / "power_state_dependent.rpt").write_text(done.stdout + done.stderr)
    total = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", done.stdout, flags=re.M)
    if done.returncode != 0 or len(total) != 1:
        print(f"state_dependent: the power report failed, see {work / 'power_state_dependent.rpt'}", file=sys.stderr)
        return 1
    print(f"{dropped} unconditional input-pin groups left out; total {float(total[0]) * 1e6:.2f} uW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
