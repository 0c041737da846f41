"""Comparator delay at the 2 pF slope with the coupling between its load segments, which extraction leaves out.

python3 -m knitratio.coupling CORNER (tt, ss_cold or ff_hot)
"""

import math
import re
import resource
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "analog/comparator.sp"
STDCELLS = kit.MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# drawn loads
ORDER = "G" + "ABBA" * 5 + "G"
SEGMENTS = 10
SEGMENT_UM = 38.4
WIDTH_UM = 0.5
SPACING_UM = 0.5
NETS = {"A": "a", "B": "b"}

# Poly sidewall coupling from the kit's Magic extraction rules (extract style ngspice, the gatpoly
# defaultsidewall line of the nominal, maximum (hrhc) and minimum (lrlc) capacitance variants). Magic
# takes cap / (separation + offset) per um of facing edge, in aF/um with the separation in um.
# Nothing is added to substrate, because the kit's rppd model already carries the body's area and
# perimeter capacitance to its third terminal (3.75 fF a segment at tt).
SIDEWALL = {"tt": (11.722, -0.023), "ss_cold": (12.642, -0.013), "ff_hot": (10.828, -0.032)}

VOLTAGES = {"1v08": 1.08, "1v32": 1.32}
VARIANTS = ("schematic", "uncoupled", "coupled")
MEASURES = ("t_inp", "t_cmp")


class CouplingError(Exception):
    pass


def coupling_af_per_um(corner):
    cap, offset = SIDEWALL[corner]
    return cap / (SPACING_UM + offset)


def number(text):
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise CouplingError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale[match[2]]


def read_comparator(path=COMPARATOR):
    """The schematic comparator, checked to hold the two rppd loads that the layout splits."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no comparator netlist at {path}")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+comparator\s", text) or not re.search(r"(?im)^\.ends\s+comparator\s*$", text):
        raise CouplingError(f"{path} holds no complete .subckt comparator")

    for net in NETS.values():
        lines = re.findall(rf"(?im)^xload_{net}\s.*$", text)
        if len(lines) != 1:
            raise CouplingError(f"{path} has {len(lines)} lines for xload_{net}, not one")
        fields = lines[0].split()
        parameters = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        if fields[1:5] != [net, "VSS", "VSS", "rppd"] or set(parameters) != {"w", "l", "b"}:
            raise CouplingError(f"unexpected load line: {lines[0]}")
        if parameters["b"] != "0" or not math.isclose(number(parameters["w"]), WIDTH_UM * 1e-6, rel_tol=1e-6):
            raise CouplingError(f"load {net} is not a straight rppd of w={WIDTH_UM}u: {lines[0]}")
        if not math.isclose(number(parameters["l"]), SEGMENTS * SEGMENT_UM * 1e-6, rel_tol=1e-3):
            raise CouplingError(f"load {net} is not {SEGMENTS} segments of {SEGMENT_UM} um: {lines[0]}")
    return text


def series(letter, order=ORDER):
    """One load's segments in series order as (row, top node, bottom node)."""
    net = NETS[letter]
    chain = [row for row, name in enumerate(order) if name == letter]
    nodes = [net] + [f"{net}_{k}" for k in range(1, len(chain))] + ["VSS"]
    return [(row, nodes[k], nodes[k + 1]) for k, row in enumerate(chain)]


def rows(order=ORDER):
    """Each drawn row as (row, letter, left node, right node), top row first.

    A load enters its first segment at the left head and the links alternate between the right and left
    heads, as in the comparator layout, so the last segment reaches VSS on the left. Dummy rows are tied to
    VSS at both heads.
    """
    ends = {}
    for letter in NETS:
        for k, (row, top, bottom) in enumerate(series(letter, order)):
            ends[row] = (top, bottom) if k % 2 == 0 else (bottom, top)
    return [(row, name, *ends.get(row, ("VSS", "VSS"))) for row, name in enumerate(order)]


def segmented(text, corner, coupled):
    """The comparator with its loads split into the drawn segments, as comparator_coupled or comparator_uncoupled."""
    name = "comparator_coupled" if coupled else "comparator_uncoupled"

    for letter, net in NETS.items():
        lines = [f"* load {net}: {SEGMENTS} segments in series, named by drawn row"]
        for row, top, bottom in series(letter):
            lines.append(f"xrow{row:02d}_{net} {top} {bottom} VSS rppd w={WIDTH_UM}u l={SEGMENT_UM}u b=0")
        text = re.sub(rf"(?im)^xload_{net}\s.*$", "\n".join(lines), text)

    # Each facing pair gets half its capacitance between the left heads and half between the right heads.
    # One section a segment is enough: a segment's own time constant (19.6 kohm and about 6 fF) is near
    # 0.1 ns against a 13 ns delay, and the trapezoid holds the charge exactly for the linear voltage along
    # it. Splitting a segment in rppd halves would add two 70 ohm heads that the drawing does not have.
    if coupled:
        drawn = rows()
        half = coupling_af_per_um(corner) * SEGMENT_UM / 2
        lines = [f"* coupling between neighbouring segments, {coupling_af_per_um(corner):.3f} aF/um at {SPACING_UM} um"]
        for (row, _, left, right), (below, _, below_left, below_right) in zip(drawn, drawn[1:]):
            for side, one, other in (("left", left, below_left), ("right", right, below_right)):
                if one != other:
                    lines.append(f"crow{row:02d}_{below:02d}_{side} {one} {other} {half * 1e-18:.6e}")
        text = re.sub(r"(?im)^\.ends\s+comparator\s*$", "\n".join(lines) + "\n.ends comparator", text)

    text = re.sub(r"(?im)^\.subckt\s+comparator\s", f".subckt {name} ", text)
    return re.sub(r"(?im)^\.ends\s+comparator\s*$", f".ends {name}", text)


def bench(variant):
    """The comparator bench's 2 pF stimulus around one copy of the comparator, nodes suffixed by variant."""
    dut = "comparator" if variant == "schematic" else f"comparator_{variant}"
    lines = [
        f"* {variant}",
        f"vsupply_{variant} supply_{variant} 0 {{vsup}}",
        f"rsupply_{variant} supply_{variant} vdd_{variant} 1",
        f"ibias_{variant} ibias_{variant} 0 0.25u",
        f"vth_{variant} th_{variant} 0 0.3",
        f"rth_{variant} th_{variant} inn_{variant} 10k",
        f"xdecouple_{variant} inn_{variant} 0 cap_cmim w=36u l=36u",
        f"iramp_{variant} 0 inp_{variant} 1u",
        f"csens_{variant} inp_{variant} 0 {{csens}}",
        f"cpad_{variant} inp_{variant} 0 0.3p",
        f"xreset_{variant} inp_{variant} rst_{variant} 0 0 sg13_lv_nmos w=2u l=0.13u",
        f"vrst_{variant} drive_{variant} 0 pwl(0 {{vsup}} {{trelease}} {{vsup}} {{trelease+2n}} 0 {{treset}} 0 "
        f"{{treset+2n}} {{vsup}} {{trelease2}} {{vsup}} {{trelease2+2n}} 0)",
        f"rrst_{variant} drive_{variant} rst_{variant} 1k",
        f"xdut_{variant} vdd_{variant} 0 inp_{variant} inn_{variant} ibias_{variant} cmp_{variant} {dut}",
        f"xwire_{variant} cmp_{variant} 0 cparasitic c=10f",
        f"xnext_{variant} next_{variant} cmp_{variant} vdd_{variant} 0 sg13g2_buf_1",
    ]
    return "\n".join(lines)


def deck(corner, comparator_text):
    """One deck in which the three comparators share each transient, so that their delays are read on the same time points."""
    lines = [
        f"comparator: delay at the 2 pF slope with and without load segment coupling ({corner})",
        kit.header(corner).rstrip(),
        ".option seed=1 method=gear reltol=1e-4",
        f".include {STDCELLS}",
        ".param vsup={vdd}",
        ".param csens=2p",
        ".param trelease=0.5u",
        ".param tramp='(csens+0.3p)*0.3/1u'",
        ".param treset='trelease+tramp+0.3u'",
        ".param trelease2='treset+0.5u'",
        comparator_text.rstrip(),
        segmented(comparator_text, corner, coupled=False).rstrip(),
        segmented(comparator_text, corner, coupled=True).rstrip(),
        *(bench(variant) for variant in VARIANTS),
        ".control",
        "set num_threads=1",
    ]
    for label, supply in VOLTAGES.items():
        lines += [f"alterparam vsup={supply}", "reset", "tran 1n 3.4u"]
        for variant in VARIANTS:
            case = f"{variant}_{label}"
            lines += [
                f"meas tran t_inp_{case} when v(inp_{variant})=v(inn_{variant}) rise=2",
                f"meas tran t_cmp_{case} when v(cmp_{variant})={supply / 2} rise=2",
                f"let td_{case} = (t_cmp_{case}-t_inp_{case})*1e9",
                f'echo "td_{case} = $&td_{case}"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(log):
    """The delays in ns by variant and supply, after checking that every measure ran."""
    found = {}
    for variant in VARIANTS:
        for label in VOLTAGES:
            case = f"{variant}_{label}"
            for measure in MEASURES:
                if not re.search(rf"(?im)^\s*{measure}_{case}\s*=\s*\S", log):
                    raise CouplingError(f"measure {measure}_{case} did not run")
            values = re.findall(rf"(?m)^td_{case} = (\S+)$", log)
            if len(values) != 1:
                raise CouplingError(f"no delay printed for {case}")
            value = float(values[0])
            if not math.isfinite(value):
                raise CouplingError(f"delay for {case} is {values[0]}")
            found[(variant, label)] = value
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in kit.CORNERS:
        print(f"usage: python3 -m knitratio.coupling {{{','.join(kit.CORNERS)}}}", file=sys.stderr)
        return 2
    corner = argv[0]
    folder = ROOT / f"build/coupling_{corner}"

    try:
        text = deck(corner, read_comparator())
        log = kit.run(text, folder, "coupling")
        if re.search(r"(?im)failed|no such vector|undefined", log):
            raise CouplingError(f"ngspice reported a failure; see {folder / 'coupling.log'}")
        found = delays(log)
    except (CouplingError, RuntimeError, OSError) as error:
        print(f"knitratio.coupling: {error}", file=sys.stderr)
        return 1

    print(f"coupling_af_per_um = {coupling_af_per_um(corner):.3f}")
    print(f"coupling_ff_per_pair = {coupling_af_per_um(corner) * SEGMENT_UM / 1000:.4f}")
    for label in VOLTAGES:
        for variant in VARIANTS:
            print(f"td_2p_{label}_ns_{variant} = {found[(variant, label)]:.3f}")
    for label in VOLTAGES:
        print(f"coupling_delay_{label}_ns = {found[('coupled', label)] - found[('uncoupled', label)]:.3f}")
    for label in VOLTAGES:
        print(f"segment_delay_{label}_ns = {found[('uncoupled', label)] - found[('schematic', label)]:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
