"""The model's bench: block simulations for its parameters, the model, and transistor frames to compare.

python3 -m knitratio.model_bench, as a signoff command bench. With SIGNOFF_FRAMES=0 (signoff's --at frames=0)
it skips the transistor frames and prints only what the model gives, for the records outside CI.
"""

import json
import os
import sys
from pathlib import Path

# one thread a run, numpy's BLAS too
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np  # noqa: E402

from . import blocks, cases, model, ramps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONVERT = ROOT / "benches/convert.sp"

# comparator runs: bench capacitors for slopes of 0.056 to 0.63 V/us at 1 uA
DELAY_CAPACITANCES = ("1.6p", "2.3p", "3.3p", "5.3p", "8.3p", "12.3p", "18p")
NODE_CAPACITANCES = ("2p", "12p")
NODE_LEVELS = (("t_half", "sens_at_half", 0.15), ("t_cross", "sens_at_cross", 0.3))
CODES = range(16)
# transistor frames: the sensor half of the next frame at ss_cold fits in these stop times
FRAMES = (("2p", 2e-12, "38u"), ("12p", 12e-12, "66u"))
FRAME_LENGTHS = (4, 8, 16, 32, 64, 128, 256)


def mirror(folder):
    _, log = blocks.simulate("mirror.sp", folder, "mirror")
    data = blocks.table(folder / "mirror" / "mirror.txt", 4)
    volts, amps = data[:, 0], data[:, 1]
    if not np.all((amps > 0.5e-6) & (amps < 2e-6)):
        raise blocks.BlockError("mirror: the charging current is not near 1 uA over the sweep; is the bias loop off?")
    return volts.tolist(), amps.tolist()


def delays(folder):
    slopes, seconds = [], []
    for capacitance in DELAY_CAPACITANCES:
        _, log = blocks.simulate("comparator.sp", folder, f"comparator_{capacitance}", {"ccharge": capacitance})
        found = blocks.values(log, ["slope", "delay"], f"comparator at {capacitance}")
        slopes.append(found["slope"])
        seconds.append(found["delay"])
    return slopes, seconds


def ramp_node(folder, volts, amps):
    """Reset level, RAMP's own capacitance, the release charge and the off gates' leak, fitted to the time
    that the mirror takes to bring a known capacitor and the node to 0.15 and 0.3 V."""
    partial = model.Parameters("", "", 0, 0.3, volts, amps, 0, 0, 0, 0, 0, 0, {}, [1, 2], [0, 0], [1, 2], [0, 0], [1, 2], [0, 0])
    rows, charges, levels, delays_in_circuit = [], [], [], []
    names = ["t_release", "t_half", "t_cross", "t_cmp", "sens_in_reset", "sens_at_half", "sens_at_cross", "charge"]
    for capacitance in NODE_CAPACITANCES:
        _, log = blocks.simulate("ramp_node.sp", folder, f"ramp_node_{capacitance}", {"cknown": capacitance})
        found = blocks.values(log, names, f"ramp node at {capacitance}")
        start = found["sens_in_reset"]
        levels.append(start)
        for time_name, sens_name, level in NODE_LEVELS:
            elapsed = found[time_name] - found["t_release"]
            drawn = model.mean_current(partial, start, level) * elapsed
            charges.append(drawn - blocks.seconds(capacitance) * (found[sens_name] - start))
            rows.append([1.0, level - start, elapsed])
        delays_in_circuit.append((capacitance, found["t_cmp"] - found["t_cross"]))
    (release, capacitance, leak), residual, *_ = np.linalg.lstsq(np.array(rows), np.array(charges), rcond=None)
    misfit = float(np.max(np.abs(np.array(rows) @ [release, capacitance, leak] - charges)))
    return float(np.mean(levels)), float(capacitance), float(release), float(leak), misfit, delays_in_circuit


def select_gates(folder):
    resistances = []
    for selected, current in (("0", "sens_current"), ("1", "ref_current")):
        _, log = blocks.simulate("select_gates.sp", folder, f"select_{selected}", {"selected": selected})
        resistances.append(1e-3 / blocks.values(log, [current], "select gates")[current])
    if not all(100 < value < 5e3 for value in resistances):
        raise blocks.BlockError(f"select gates: on-resistance {resistances} ohm is not that of a closed gate")
    return resistances


def reference(folder):
    found = {}
    for code in CODES:
        _, log = blocks.simulate("reference.sp", folder, f"reference_{code}", {"code": str(code)})
        found[code] = blocks.values(log, ["charge"], f"reference at code {code}")["charge"] / 0.3
    return found


def rppd_noise(folder):
    """R_SET's rppd against 4kTR, since a silent resistor would leave the current's noise short."""
    _, log = blocks.simulate("rppd_noise.sp", folder, "rppd_noise")
    found = blocks.values(log, ["resistance", "density"], "rppd noise")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    share = found["density"] ** 2 / (4 * model.BOLTZMANN * kelvin * found["resistance"])
    if not 0.8 < share < 1.25:
        raise blocks.BlockError(f"rppd noise is {share:.3f} of 4kTR, so .noise can't be trusted for R_SET")
    return share


def comparator_noise(folder):
    """Input-referred noise seen through the preamp's own bandwidth, scaled up by the later stages' share."""
    _, log = blocks.simulate("comparator_noise.sp", folder, "comparator_noise")
    whole = blocks.table(folder / "comparator_noise" / "comparator_noise_cmp.txt", 4)
    preamp = blocks.table(folder / "comparator_noise" / "comparator_noise_preamp.txt", 4)
    hz = preamp[:, 0]
    gain = preamp[0, 1] / preamp[0, 3]
    near = np.argmin(np.abs(hz - 1e4))
    later_stages = (whole[near, 3] / preamp[near, 3]) ** 2
    return hz.tolist(), ((preamp[:, 1] / gain) ** 2 * max(1.0, later_stages)).tolist(), later_stages


def current_noise(folder):
    _, log = blocks.simulate("current_noise.sp", folder, "current_noise")
    data = blocks.table(folder / "current_noise" / "current_noise.txt", 2)
    return data[:, 0].tolist(), (data[:, 1] ** 2).tolist()


def transistor_frames(folder):
    """Mean sensor and reference ramp times and their ratio from one frame of the whole converter."""
    found = {}
    for case, _, stop in FRAMES:
        run = cases.simulate(CONVERT, case, {"csensor": case, "tstop": stop}, folder)
        data = ramps.read(run / "ramps.txt", cases.seconds(stop))
        chosen = ramps.frame(ramps.ramps(data))
        sensor = float(np.mean([ramp.time for ramp in chosen if not ramp.reference]))
        reference_time = float(np.mean([ramp.time for ramp in chosen if ramp.reference]))
        found[case] = (sensor, reference_time, ramps.ratio(chosen))
    return found


def worst_error(pairs):
    """Largest |model / transistors - 1| in %, over (model, transistors) pairs."""
    return max(abs(predicted / measured - 1) * 100 for predicted, measured in pairs)


def code():
    value = float(os.environ.get("SIGNOFF_CODE", "8"))
    if value != int(value) or not 0 <= value <= 15:
        raise model.ModelError(f"trim code {value} is not a whole number from 0 to 15")
    return int(value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    trim = code()
    frames = os.environ.get("SIGNOFF_FRAMES", "1") not in ("0", "0.0")

    volts, amps = mirror(folder)
    slopes, seconds = delays(folder)
    level, node, release, leak, misfit, in_circuit = ramp_node(folder, volts, amps)
    select_sensor, select_reference = select_gates(folder)
    capacitances = reference(folder)
    share = rppd_noise(folder)
    comparator_hz, comparator, later_stages = comparator_noise(folder)
    current_hz, current = current_noise(folder)

    parameters = model.Parameters(
        corner=corner, run=str(folder), temperature=float(os.environ["SIGNOFF_TEMP"]), threshold=0.3,
        mirror_volts=volts, mirror_amps=amps, reset_level=level, node_capacitance=node, release_charge=release,
        node_leak=leak, select_sensor=select_sensor, select_reference=select_reference, reference=capacitances,
        delay_slopes=slopes, delay_seconds=seconds, comparator_noise_hz=comparator_hz, comparator_noise=comparator,
        current_noise_hz=current_hz, current_noise=current)
    parameters.save(folder / "parameters.json")

    # parameters
    print(f"# parameters at {corner}, code {trim}, from the block runs in {folder}")
    print(f"current_ua = {model.current_at(parameters, 0.3) * 1e6:.6g}")
    print(f"# charging current {amps[0] * 1e6:.5f} uA at 0 V, {model.current_at(parameters, 0.3) * 1e6:.5f} uA at 0.3 V")
    print(f"node_ff = {node * 1e15:.4g}")
    print(f"release_fc = {release * 1e15:.4g}")
    print(f"# reset level {level * 1e3:.3f} mV, off-gate leak {leak * 1e9:.4f} nA, fit misfit {misfit * 1e15:.3f} fC")
    print(f"select_ohm = {max(select_sensor, select_reference):.5g}")
    print(f"# select gates {select_sensor:.2f} ohm (sensor) and {select_reference:.2f} ohm (reference)")
    print(f"reference_pf = {capacitances[trim] * 1e12:.6g}")
    print("# reference by code (pF): " + " ".join(f"{capacitances[code_] * 1e12:.4f}" for code_ in CODES))
    for slope, value in zip(slopes, seconds):
        print(f"# comparator delay {value * 1e9:.3f} ns at {slope * 1e-6:.4f} V/us")
    for capacitance, value in in_circuit:
        print(f"# delay in the assembled node with {capacitance}: {value * 1e9:.3f} ns")
    print(f"# rppd noise {share:.4f} of 4kTR; later comparator stages add {max(0.0, later_stages - 1) * 100:.1f} % of the input noise power")

    # model
    sensors = {case: capacitance for case, capacitance, _ in FRAMES}
    predicted = {}
    for case, capacitance in sensors.items():
        sensor = model.ramp(parameters, model.sensor_path(parameters, capacitance))
        reference_ramp = model.ramp(parameters, model.reference_path(parameters, trim))
        predicted[case] = (sensor, reference_ramp, sensor.time / reference_ramp.time)
        print(f"# model at {case}: sensor {sensor.time * 1e9:.3f} ns (delay {sensor.delay * 1e9:.3f} ns, "
              f"ladder {sensor.ladder * 1e9:.3f} ns), reference {reference_ramp.time * 1e9:.3f} ns, ratio {sensor.time / reference_ramp.time:.7f}")
    print(f"delay_ns = {predicted['2p'][0].delay * 1e9:.5g}")
    inl, grid, values = model.nonlinearity(parameters, trim)
    print(f"inl_pct_fs = {inl:.5g}")
    records = {"corner": corner, "run": str(folder), "code": trim, "vdd": float(os.environ["SIGNOFF_VDD"]),
               "temperature": parameters.temperature, "inl_pct_fs": inl,
               "sensor_pf": (grid * 1e12).tolist(), "ratio": values.tolist(),
               "reference_pf": {code_: value * 1e12 for code_, value in capacitances.items()},
               "ratio_2p": predicted["2p"][2], "ratio_12p": predicted["12p"][2], "resolution_pct": {}}

    worst = 0.0
    for case, capacitance in sensors.items():
        parts = model.noise(parameters, capacitance, trim, 64)
        worst = max(worst, parts[-1])
        print(f"# noise at {case}, 64 ramps: comparator {parts[0] * 100:.5f} %, current {parts[1] * 100:.5f} %, "
              f"reset {parts[2] * 100:.5f} %, total {parts[3] * 100:.5f} % rms")
        records["resolution_pct"][case] = {}
        for length in FRAME_LENGTHS:
            value = model.noise(parameters, capacitance, trim, length)[-1] * 100
            records["resolution_pct"][case][length] = value
            print(f"# resolution at {case} with {length} ramps: {value:.5f} % rms")
    print("# resolution: an estimate from .noise, since transient runs carry no device noise")
    print(f"resolution_pct = {worst * 100:.5g}")

    if not frames:
        (folder / "records.json").write_text(json.dumps(records, indent=1) + "\n")
        print("# transistor frames skipped (frames=0): no ratio_error_pct")
        return 0

    measured = transistor_frames(folder)
    for case in sensors:
        sensor, reference_ramp, value = predicted[case]
        sensor_time, reference_time, transistors = measured[case]
        print(f"# transistors at {case}: sensor {sensor_time * 1e9:.3f} ns ({(sensor.time / sensor_time - 1) * 100:+.4f} % in the model), "
              f"reference {reference_time * 1e9:.3f} ns ({(reference_ramp.time / reference_time - 1) * 100:+.4f} %), "
              f"ratio {transistors:.7f} ({(value / transistors - 1) * 100:+.4f} %)")
    records["transistors"] = {case: {"sensor_ns": measured[case][0] * 1e9, "reference_ns": measured[case][1] * 1e9,
                                     "ratio": measured[case][2]} for case in sensors}
    records["model"] = {case: {"sensor_ns": predicted[case][0].time * 1e9, "reference_ns": predicted[case][1].time * 1e9,
                              "ratio": predicted[case][2]} for case in sensors}
    (folder / "records.json").write_text(json.dumps(records, indent=1) + "\n")
    print(f"ratio_error_pct = {worst_error([(predicted[case][2], measured[case][2]) for case in sensors]):.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model.ModelError, ramps.ExtractionError, RuntimeError, KeyError, OSError) as error:
        print(f"knitratio.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
