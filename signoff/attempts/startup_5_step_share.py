"""The bias loop's share of the supply_step figure: the charging current alone under the same supply step.

python3 signoff/attempts/startup_5_step_share.py CORNER [BIAS_LOOP_FILE] runs the loads of the supply_ramp bench
(schematic cells from analog/) with the output held at 0.3 V, steps the supply by 0.12 V with 1 us edges,
and prints the mean change of the output current over a sensor ramp and a reference ramp placed on the
edges as the supply_step bench places them.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from knitratio import kit  # noqa: E402

# first edge at 5 us, 0.9 us into a reference ramp; return edge at 10 us, 0.1 us into a sensor ramp
CIRCUIT = """
.param step={vdd > 1.14 ? -0.12 : 0.12}
vsupply supply 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + step} 10u {vdd + step} 11u {vdd} 14u {vdd})
rsupply supply vdd 10
csupply vdd 0 100p
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k
xbias vdd 0 vth fb pb pc pco icmp bias_loop
vmaster master fb 0
xmirror vdd pb pc pco master ramp mirror
vout ramp ramp_source 0
vramp ramp_source 0 0.3
xcomparator vdd 0 comparator_input vth icmp cmp comparator
rcomparator comparator_input comparator_source 1k
vcomparator comparator_source 0 0.3
ccmp cmp 0 5f
xwire_pb pb 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_vth vth 0 cparasitic c=6f
xwire_ramp ramp 0 cparasitic c=6f
.tran 10n 14u 0 20n
.control
save i(vout)
run
set wr_singlescale
wrdata output.txt i(vout)
.endc
.end
"""


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in kit.CORNERS:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    bias_loop = Path(argv[1]) if len(argv) == 2 else ROOT / "analog/bias_loop.sp"
    cells = [bias_loop.read_text()] + [(ROOT / f"analog/{name}.sp").read_text() for name in ("mirror", "comparator")]
    text = "\n".join(["supply step share", kit.header(argv[0]), ".option method=gear reltol=1e-4", *cells, CIRCUIT])
    with tempfile.TemporaryDirectory() as folder:
        kit.run(text, folder, "share")
        data = np.loadtxt(Path(folder) / "output.txt")
    time, current = data[:, 0], data[:, 1]

    def mean(start, stop):
        grid = np.linspace(start, stop, 4001)
        return np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)

    settled = mean(3e-6, 5e-6)
    sensor = 1.6e-6 if argv[0] == "tt" else 1.75e-6 if argv[0] == "ss_cold" else 1.46e-6
    reference = 3.6e-6 if argv[0] == "tt" else 4.34e-6 if argv[0] == "ss_cold" else 2.97e-6
    print(f"reference_share_pct = {(mean(4.1e-6, 4.1e-6 + reference) / settled - 1) * 100:.4f}")
    print(f"sensor_share_pct = {(mean(9.9e-6, 9.9e-6 + sensor) / settled - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
