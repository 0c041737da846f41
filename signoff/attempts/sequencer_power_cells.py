"""Energy a clock period of the sequencer's kit cells on their transistor netlists, at tt, 1.2 V and 25 C.

python3 signoff/attempts/sequencer_power_cells.py [FOLDER] runs one ngspice transient of sg13g2_dfrbpq_1 (quiet
with D low, quiet with D high, and toggling every period) and sg13g2_lgcp_1 (closed, and open into 3 fF),
all on one 8 MHz clock with 80 ps edges, and prints each cell's energy a period from its own supply, which
leaves out the clock source's charge of the cell's clock pin. It checks the flow's power report
(signoff/attempts/sequencer_power.md).
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from knitratio import kit  # noqa: E402

CELLS = kit.MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 125e-9
# averaged over 16 periods after two of settling
START, STOP = 260e-9, 260e-9 + 16 * PERIOD

CASES = {
    "dfrbpq_1 quiet, D low": "x{n} q{n} clk 0 high v{n} 0 sg13g2_dfrbpq_1",
    "dfrbpq_1 quiet, D high": "x{n} q{n} clk high high v{n} 0 sg13g2_dfrbpq_1",
    "dfrbpq_1 toggling every period": "x{n} q{n} clk d{n} high v{n} 0 sg13g2_dfrbpq_1\n"
                                      "vd{n} d{n} 0 pulse(0 1.2 70n 0.1n 0.1n 124.9n 250n)",
    "lgcp_1 closed": "x{n} g{n} clk 0 v{n} 0 sg13g2_lgcp_1",
    "lgcp_1 open into 3 fF": "x{n} g{n} clk high v{n} 0 sg13g2_lgcp_1\nc{n} g{n} 0 3f",
}


def deck():
    lines = ["* clock energy of the sequencer's kit cells",
             f".lib {kit.MODELS}/cornerMOSlv.lib mos_tt", f".include {CELLS}", ".temp 25",
             "vhigh high 0 1.2", f"vclk clk 0 pulse(0 1.2 10n 0.08n 0.08n {PERIOD / 2 * 1e9 - 0.08:.2f}n {PERIOD * 1e9:.0f}n)"]
    control = [".control", "set num_threads=1", "run"]
    for number, (name, text) in enumerate(CASES.items(), 1):
        lines += [f"vdd{number} v{number} 0 1.2", text.format(n=number)]
        control += [f"meas tran i{number} avg i(vdd{number}) from={START} to={STOP}",
                    f"let e{number} = -i{number} * 1.2 * {PERIOD} * 1e12", f"print e{number}"]
    return "\n".join(lines + [f".tran 0.05n {STOP}"] + control + [".endc", ".end"]) + "\n"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sequencer_power_cells")
    log = kit.run(deck(), folder, "cells")
    for number, name in enumerate(CASES, 1):
        found = re.findall(rf"^e{number} = ([-+\d.eE]+)$", log, flags=re.M)
        if len(found) != 1:
            print(f"sequencer_power_cells: no energy for {name}, see {folder / 'cells.log'}", file=sys.stderr)
            return 1
        energy = float(found[0])
        print(f"{name}: {energy:.4f} pJ a period, {energy * 1e-12 / PERIOD * 1e6:.3f} uW at 8 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
