"""The whole IP on transistors: the analog core and the routed sequencer as the kit's cells, from one supply.

python3 -m knitratio.whole_ip, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set).
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cases, ramps, routed

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "knitratio_sequencer"
# the routed subcircuit's ports as benches/whole_ip.sp connects them
PORTS = ("clk", "rst_n", "cmp", "frame1", "frame0", "rst", "ramp_en", "sel", "fault")
# The second reference release comes at 15.64 us at tt with 5 pF, after four sensor cycles of 19 periods.
STOP = "16u"
FLOW_SECONDS = 1200
# the current meters of benches/whole_ip.sp
METER_FARAD = 1e-9
METER_OHM = 1e6


class WholeIpError(Exception):
    pass


def flow(folder):
    """The stock flow on the product's sequencer in folder; its routed netlist and parasitics."""
    log = folder / "flow.log"
    try:
        done = subprocess.run(["bash", str(ROOT / "flow" / "route.sh"), str(folder)], cwd=ROOT, capture_output=True,
                              text=True, timeout=FLOW_SECONDS)
    except subprocess.TimeoutExpired:
        raise WholeIpError(f"the flow ran past {FLOW_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WholeIpError(f"the flow failed with status {done.returncode}, see {log}")
    results = folder / "results" / PLATFORM / DESIGN / "base"
    return results / "6_final.v", results / "6_final.spef"


def cycles(found):
    """The second sensor cycle and the first reference cycle, each from its release to the next release.

    Both ramps must have ended on the comparator without FAULT, and the sensor's part must come first."""
    ended = [ramp for ramp in found if not ramp.running]
    sensor = [index for index, ramp in enumerate(ended) if not ramp.reference]
    reference = [index for index, ramp in enumerate(ended) if ramp.reference]
    if len(sensor) < 2 or not reference or reference[0] < sensor[1]:
        raise ramps.ExtractionError("no second sensor ramp before the first reference ramp")
    chosen = []
    for index in (sensor[1], reference[0]):
        if index + 1 >= len(found):
            raise ramps.ExtractionError(f"the ramp released at {found[index].release * 1e6:.3f} us is not followed "
                                        "by a release, so its cycle is not whole: run longer")
        if found[index].time is None:
            raise ramps.ExtractionError(f"the ramp released at {found[index].release * 1e6:.3f} us has no ramp time")
        chosen.append((found[index], found[index + 1].release))
    return chosen


def meter_current(data, node, start, stop):
    """Mean current over [start, stop] from a meter node: the current into METER_FARAD beside METER_OHM."""
    if node not in data:
        raise ramps.ExtractionError(f"no column {node}")
    time, volts = data["time"], data[node]
    change = float(np.interp(stop, time, volts) - np.interp(start, time, volts))
    return METER_FARAD * change / (stop - start) + ramps.window_mean(data, node, start, stop) / METER_OHM


def cycle_current(data, chosen, node):
    """Mean current through a meter over the chosen cycles, weighted by their lengths as a frame weights one
    cycle of each kind."""
    charge = sum(meter_current(data, node, ramp.release, end) * (end - ramp.release) for ramp, end in chosen)
    return charge / sum(end - ramp.release for ramp, end in chosen)


def figures(whole, convert):
    """The bench's figures from the whole IP's data and the same frame's with the sequencer in d_cosim."""
    found = cycles(ramps.ramps(whole))
    same = cycles(ramps.ramps(convert))
    (sensor, _), (reference, _) = found
    (convert_sensor, _), (convert_reference, _) = same
    for (ramp, _), (other, _) in zip(found, same):
        if abs(ramp.release - other.release) > ramps.CLOCK_PERIOD / 2:
            raise ramps.ExtractionError(f"the whole IP releases a ramp at {ramp.release * 1e6:.3f} us, the d_cosim "
                                        f"frame at {other.release * 1e6:.3f} us")
    total = cycle_current(whole, found, "supply_meter")
    logic = cycle_current(whole, found, "logic_meter")
    ratio = sensor.time / reference.time
    convert_ratio = convert_sensor.time / convert_reference.time
    return {
        "idd_ua": total * 1e6,
        "idd_logic_ua": logic * 1e6,
        "idd_core_ua": (total - logic) * 1e6,
        "convert_idd_ua": sum(ramps.mean_current(convert, ramp.release, end) * (end - ramp.release) for ramp, end in same)
        / sum(end - ramp.release for ramp, end in same) * 1e6,
        "sensor_ramp_us": sensor.time * 1e6,
        "reference_ramp_us": reference.time * 1e6,
        "convert_sensor_ramp_us": convert_sensor.time * 1e6,
        "convert_reference_ramp_us": convert_reference.time * 1e6,
        "ratio": ratio,
        "convert_ratio": convert_ratio,
        "ratio_shift_pct": (ratio / convert_ratio - 1) * 100,
    }


def main(argv=None):
    out = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist, spef = flow(out / "flow")
        folder = out / "whole_ip"
        folder.mkdir(parents=True, exist_ok=True)
        count, wiring = routed.write(netlist, spef, folder / "sequencer.sp", PORTS)
        print(f"# routed sequencer: {count} cells, {wiring * 1e15:.1f} fF of wiring")
        cases.simulate(ROOT / "benches" / "whole_ip.sp", "whole_ip", {"tstop": STOP}, out)
        cases.simulate(ROOT / "benches" / "convert.sp", "convert", {"tstop": STOP}, out)
        stop = cases.seconds(STOP)
        found = figures(ramps.read(folder / "ramps.txt", stop), ramps.read(out / "convert" / "ramps.txt", stop))
    except (WholeIpError, routed.RoutedError, ramps.ExtractionError, RuntimeError, KeyError, OSError) as error:
        print(f"knitratio.whole_ip: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
