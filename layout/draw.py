#!/usr/bin/env python3
"""Draws the comparator, the mirror and the switches of knitratio on IHP SG13G2 into FOLDER/{cell}.gds."""
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# layers
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL2_LABEL = (10, 25)
SALBLOCK, NWELL, EXTBLOCK, POLYRES = (28, 0), (31, 0), (111, 0), (128, 0)

# rules in um
CONT_SIZE, CONT_SPACE, ACTIV_OVER_CONT = 0.16, 0.18, 0.07
CONT_TO_GATE, ENDCAP, POLY_TO_ACTIV = 0.11, 0.18, 0.07
VIA_SIZE = 0.19
WIRE = 0.26  # Metal1 over contacts and vias, 0.05 of endcap each way
METAL1_SPACE, METAL2_SPACE = 0.18, 0.21
TRACK = 0.30  # Metal2
TRACK_PITCH = 0.56
POLY_PAD = 0.30
NWELL_OVER_P, NWELL_OVER_TAP, NWELL_GAP = 0.31, 0.24, 1.8
TAP = 0.36


def snap(value):
    return round(value * 200) / 200


def overlaps(one, other, space):
    return (one[0] < other[2] + space - 1e-6 and other[0] < one[2] + space - 1e-6
            and one[1] < other[3] + space - 1e-6 and other[1] < one[3] + space - 1e-6)


class Drawing:
    """One cell. Metal1 and Metal2 of known nets are checked for spacing as they are added."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.vias = defaultdict(list)  # (net, y): the x of each via on that Metal2 track
        self.metal1, self.metal2 = [], []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def wire(self, net, x0, y0, x1, y1, layer=METAL1):
        shapes, space = (self.metal1, METAL1_SPACE) if layer == METAL1 else (self.metal2, METAL2_SPACE)
        shape = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        for other in shapes:
            if other[4] != net and overlaps(shape, other, space):
                raise ValueError(f"{self.cell.name}: {net} at ({shape[0]:.3f}, {shape[1]:.3f}) comes too near {other[4]}")
        shapes.append(shape)
        self.box(layer, *shape[:4])

    def contact(self, x, y):
        half = CONT_SIZE / 2
        self.box(CONT, x - half, y - half, x + half, y + half)

    def via(self, net, x, y, track=True):
        """A via onto a track. One that would crowd another of its net bridges to it in Metal1 instead."""
        near = [other for other in self.vias[net, y] if abs(other - x) < WIRE + METAL1_SPACE] if track else []
        if near:
            reach = VIA_SIZE / 2 + 0.05
            self.wire(net, min(x, near[0]) - WIRE / 2, y - reach, max(x, near[0]) + WIRE / 2, y + reach)
            return
        half = VIA_SIZE / 2
        self.box(VIA1, x - half, y - half, x + half, y + half)
        if track:
            self.vias[net, y].append(x)

    def hook(self, pins, tracks):
        """Each pin runs up or down in Metal1 to its net's track, with a via there."""
        for net, x, y, direction in pins:
            track = tracks[net]
            if (track - y) * direction <= 0:
                raise ValueError(f"{self.cell.name}: the {net} track at {track} lies behind its pin at ({x}, {y})")
            self.wire(net, x - WIRE / 2, y, x + WIRE / 2, track + direction * (VIA_SIZE / 2 + 0.05))
            self.via(net, x, track)

    def spine(self, net, x, ys=None):
        """A Metal1 column at x joining the tracks of net at ys, or all of them."""
        ys = sorted(ys or {y for name, y in self.vias if name == net})
        self.wire(net, x - WIRE / 2, ys[0] - VIA_SIZE / 2 - 0.05, x + WIRE / 2, ys[-1] + VIA_SIZE / 2 + 0.05)
        for y in ys:
            self.via(net, x, y)

    def finish(self, ports):
        for (net, y), xs in self.vias.items():
            grow = max(0.2, (0.5 - max(xs) + min(xs)) / 2)  # M2.d, 0.144 um2 at least
            self.wire(net, min(xs) - grow, y - TRACK / 2, max(xs) + grow, y + TRACK / 2, METAL2)
        for port in ports:
            net, y = min((key for key in self.vias if key[0] == port), key=lambda key: key[1])
            self.cell.add(gdstk.Label(port, (snap(min(self.vias[net, y])), y), layer=METAL2_LABEL[0], texttype=METAL2_LABEL[1]))
        return self.cell


def row(drawing, x, y, width, sequence, gates="down", pmos=False, flip=(), dummies=None):
    """A row of fingers on one activ. sequence alternates diffusion nets and (gate net, length).

    Gate contacts sit on the gates side and diffusion strips leave on the other, but for the
    nets in flip, which leave on the gates side too (gates of 0.5 um or longer only). dummies
    is (net, side) for a dummy poly line beyond each end. Returns the pins (net, x, y, direction)
    and the right end of the activ.
    """
    between = 2 * CONT_TO_GATE + CONT_SIZE
    end = CONT_TO_GATE + CONT_SIZE + ACTIV_OVER_CONT
    side = 1 if gates == "up" else -1
    bottom, top = y, y + width
    middle = y + width / 2
    pins, diffusions, cursor = [], [], x

    # The gate contact sits 0.4 um out from the activ, so that a diffusion strip can end beside it.
    def poly(net, left, length, face):
        edge = top if face > 0 else bottom
        centre = left + length / 2
        pad = max(length, POLY_PAD)
        drawing.box(GATPOLY, left, bottom - ENDCAP * (face > 0) - 0.63 * (face < 0), left + length, top + ENDCAP * (face < 0) + 0.63 * (face > 0))
        drawing.box(GATPOLY, centre - pad / 2, edge + face * 0.33, centre + pad / 2, edge + face * 0.63)
        drawing.contact(centre, edge + face * 0.48)
        drawing.wire(net, centre - WIRE / 2, edge + face * 0.35, centre + WIRE / 2, edge + face * 0.61)
        pins.append((net, centre, edge + face * 0.35, face))

    for index, item in enumerate(sequence):
        if index % 2 == 0:
            if index == 0:
                diffusions.append((item, x + 0.15))
                cursor += end
            elif index == len(sequence) - 1:
                diffusions.append((item, cursor + end - 0.15))
                cursor += end
            else:
                diffusions.append((item, cursor + between / 2))
                cursor += between
            continue
        net, length = item
        poly(net, cursor, length, side)
        cursor += length

    drawing.box(ACTIV, x, bottom, cursor, top)
    for net, centre in diffusions:
        count = int((width - 2 * ACTIV_OVER_CONT + CONT_SPACE + 1e-6) // (CONT_SIZE + CONT_SPACE))
        first = middle - (count - 1) * (CONT_SIZE + CONT_SPACE) / 2
        ys = [first + n * (CONT_SIZE + CONT_SPACE) for n in range(count)]
        for contact_y in ys:
            drawing.contact(centre, contact_y)
        low, high = ys[0] - CONT_SIZE / 2 - 0.05, ys[-1] + CONT_SIZE / 2 + 0.05
        drawing.wire(net, centre - WIRE / 2, low, centre + WIRE / 2, high)
        leaves = side if net in flip else -side
        pins.append((net, centre, high if leaves > 0 else low, leaves))

    if dummies:
        net, face = dummies
        length = sequence[1][1]
        poly(net, x - POLY_TO_ACTIV - length, length, 1 if face == "up" else -1)
        poly(net, cursor + POLY_TO_ACTIV, length, 1 if face == "up" else -1)
    if pmos:
        drawing.box(PSD, x - 0.18, bottom - 0.3, cursor + 0.18, top + 0.3)
    return pins, cursor


def end_tap(drawing, x, y, height, net, direction, pwell=False):
    """A well or substrate tie beside a row end. Returns its pin."""
    drawing.box(ACTIV, x, y, x + TAP, y + height)
    count = int((height - 2 * ACTIV_OVER_CONT + CONT_SPACE + 1e-6) // (CONT_SIZE + CONT_SPACE))
    first = y + height / 2 - (count - 1) * (CONT_SIZE + CONT_SPACE) / 2
    for n in range(count):
        drawing.contact(x + TAP / 2, first + n * (CONT_SIZE + CONT_SPACE))
    low, high = first - CONT_SIZE / 2 - 0.05, first + (count - 1) * (CONT_SIZE + CONT_SPACE) + CONT_SIZE / 2 + 0.05
    drawing.wire(net, x + TAP / 2 - WIRE / 2, low, x + TAP / 2 + WIRE / 2, high)
    if pwell:
        drawing.box(PSD, x - 0.05, y - 0.05, x + TAP + 0.05, y + height + 0.05)  # pSD.k, 0.25 um2 at least
    return (net, x + TAP / 2, high if direction > 0 else low, direction)


def tap(drawing, x0, x1, y, net, pwell=False):
    """A well or substrate tie along x0..x1, centred on y, with its Metal2 rail."""
    drawing.box(ACTIV, x0, y - TAP / 2, x1, y + TAP / 2)
    count = int((x1 - x0 - 0.2 + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
    start = (x0 + x1) / 2 - (count - 1) * (CONT_SIZE + CONT_SPACE) / 2
    for n in range(count):
        drawing.contact(start + n * (CONT_SIZE + CONT_SPACE), y)
    drawing.wire(net, x0 + 0.05, y - WIRE / 2, x1 - 0.05, y + WIRE / 2)
    taken = drawing.vias[net, y]
    for n in range(int((x1 - x0 - 0.6) // 1.0) + 1):
        x = x0 + 0.3 + n * 1.0
        if all(abs(x - other) > 0.45 for other in taken):
            drawing.via(net, x, y)
    if pwell:
        drawing.box(PSD, x0 - 0.03, y - TAP / 2 - 0.03, x1 + 0.03, y + TAP / 2 + 0.03)


def stripe(drawing, x0, y, length):
    """One straight rppd segment along x, centred on y. Returns the x of its two head contacts."""
    half = 0.25
    drawing.box(POLYRES, x0, y - half, x0 + length, y + half)
    heads = []
    for edge, outward in ((x0, -1), (x0 + length, 1)):
        drawing.box(GATPOLY, edge, y - half, edge + outward * 0.43, y + half)
        centre = edge + outward * 0.28  # Rppd.c: the contact sits exactly 0.2 from the salicide block
        drawing.contact(centre, y)
        drawing.box(METAL1, centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
        heads.append(centre)
    return heads


# comparator
COMPARATOR = {  # name: (w, l, fingers)
    "bias_diode": (1, 2, 1),
    "tail1": (12, 2, 2),
    "tail2": (12, 2, 2),
    "pull_up": (8, 2, 2),
    "inv_p": (1, 0.13, 1),
    "in_p": (4, 0.3, 2),
    "in_n": (4, 0.3, 2),
    "pair_y": (2, 0.26, 2),
    "pair_z": (2, 0.26, 2),
    "diode_y": (1, 1, 2),
    "diode_z": (1, 1, 2),
    "cross_y": (0.5, 1, 1),
    "cross_z": (0.5, 1, 1),
    "pull_down": (2, 1, 4),
    "inv_n": (0.5, 0.13, 1),
}
LOAD = (0.5, 38.4, 10)  # rppd w and l of each segment, and segments in series, for load_a and load_b


def comparator():
    drawing = Drawing("comparator")

    def size(name):
        w, l, fingers = COMPARATOR[name]
        return w / fingers, l

    # heights: bottom rail, loads, preamp (s1 well), latch pair (s2 well), NMOS, VDD well
    width, length, segments = LOAD
    pitch = width + 0.5  # a third of the body coupling at the 0.18 um poly space
    rail = 0.0
    order = "G" + "ABBA" * (segments // 2) + "G"
    ys = {n: rail + 1.2 + (len(order) - 1 - n) * pitch for n in range(len(order))}
    input_width, input_length = size("in_p")
    pair_width, pair_length = size("pair_y")
    second_width, second_length = size("diode_y")
    l1_gates = {net: ys[0] + 0.8 + n * TRACK_PITCH for n, net in enumerate(["s1", "INN", "INP"])}
    l1 = l1_gates["INP"] + 0.6
    b4 = {net: l1 + input_width + 0.45 + n * TRACK_PITCH for n, net in enumerate(["s1", "a", "b", "s2"])}
    l2 = max(b4["s2"] + 0.6, l1 + input_width + 2 * NWELL_OVER_P + NWELL_GAP)
    b6 = {net: l2 + pair_width + 0.45 + n * TRACK_PITCH for n, net in enumerate(["s2", "y", "z"])}
    l3 = b6["z"] + 0.6
    b8 = {net: l3 + second_width + 0.6 + n * TRACK_PITCH for n, net in enumerate(["VSS", "x"])}
    l4 = b8["x"] + 0.6

    # columns: spines on the left, then the loads' heads and the rows
    spines = {net: 0.6 + n * 0.5 for n, net in enumerate(["s2", "s1", "VSS"])}
    body = spines["VSS"] + 0.9
    column = body + 0.6
    l3_left = column + TAP + 0.2 + second_length + POLY_TO_ACTIV
    l2_left = l3_left + 2.5  # no latch drain on z may share a column with an NMOS pin on y
    l1_left = l2_left - 0.08  # nor a preamp drain on b with a latch gate on a
    spines["b"] = l1_left - POLY_TO_ACTIV - input_length - 0.45
    spines["a"] = spines["b"] - 0.5

    # preamp loads: segments in ABBA order between grounded dummy segments. Magic leaves the
    # coupling between resistor bodies out, so the segments are spaced to keep a from b.
    # Links alternate between the right and left heads, so that all four ends land on the left.
    chains = {name: [n for n, letter in enumerate(order) if letter == name] for name in "AB"}
    heads = {n: stripe(drawing, body, ys[n], length) for n in ys}
    low, high = ys[len(order) - 1] - width / 2, ys[0] + width / 2
    drawing.box(SALBLOCK, body, low - 0.2, body + length, high + 0.2)
    head = 0.43 + 0.18  # Rppd.b, pSD 0.18 beyond the poly
    drawing.box(PSD, body - head, low - 0.18, body + length + head, high + 0.18)
    drawing.box(EXTBLOCK, body - head, low - 0.2, body + length + head, high + 0.2)
    for chain in chains.values():
        for k, (one, other) in enumerate(zip(chain, chain[1:])):
            x = heads[one][(k + 1) % 2]
            if abs(one - other) == 1:
                drawing.box(METAL1, x - 0.15, ys[one], x + 0.15, ys[other])
            else:
                drawing.via(None, x, ys[one], track=False)
                drawing.via(None, x, ys[other], track=False)
                drawing.wire(f"load{one}", x - 0.15, min(ys[one], ys[other]) - 0.15, x + 0.15, max(ys[one], ys[other]) + 0.15, METAL2)
    left, right = heads[0]
    for name, net in (("A", "a"), ("B", "b")):
        drawing.via(net, left, ys[chains[name][0]])
        drawing.via("VSS", left, ys[chains[name][-1]])
    ground = right + 0.6
    for n, letter in enumerate(order):
        if letter == "G":
            drawing.wire("VSS", spines["VSS"], ys[n] - WIRE / 2, left, ys[n] + WIRE / 2)
            drawing.wire("VSS", right, ys[n] - WIRE / 2, ground, ys[n] + WIRE / 2)
    drawing.wire("VSS", ground - WIRE / 2, rail, ground + WIRE / 2, ys[0] + WIRE / 2)
    tap(drawing, spines["VSS"] - 0.4, ground + 0.4, rail, "VSS", pwell=True)

    # preamp pair, ABBA with a dummy poly line at each end, in a well tied to s1
    preamp = ["a", ("INP", input_length), "s1", ("INN", input_length), "b", ("INN", input_length), "s1", ("INP", input_length), "a"]
    pins_l1, l1_right = row(drawing, l1_left, l1, input_width, preamp, gates="down", pmos=True, dummies=("s1", "down"))
    l1_tap = l1_right + POLY_TO_ACTIV + input_length + 0.2
    pins_l1.append(end_tap(drawing, l1_tap, l1, input_width, "s1", 1))
    drawing.box(NWELL, l1_left - NWELL_OVER_P, l1 - NWELL_OVER_P, l1_tap + TAP + NWELL_OVER_TAP, l1 + input_width + NWELL_OVER_P)

    # latch pair, ABBA with a dummy poly line at each end, in a well tied to s2
    latch = ["y", ("a", pair_length), "s2", ("b", pair_length), "z", ("b", pair_length), "s2", ("a", pair_length), "y"]
    pins_l2, l2_right = row(drawing, l2_left, l2, pair_width, latch, gates="down", pmos=True, dummies=("s2", "down"))
    l2_tap = l2_right + POLY_TO_ACTIV + pair_length + 0.2
    pins_l2.append(end_tap(drawing, l2_tap, l2, pair_width, "s2", 1))
    drawing.box(NWELL, l2_left - NWELL_OVER_P, l2 - NWELL_OVER_P, l2_tap + TAP + NWELL_OVER_TAP, l2 + pair_width + NWELL_OVER_P)

    # VDD well: tail copies first, since the pull-down and inverter columns line up with the rest of it
    tail_width, main = size("tail1")
    tails = ["VDD", ("IBIAS", main), "s1", ("IBIAS", main), "VDD", ("IBIAS", main), "s2", ("IBIAS", main), "VDD"]
    pins_l4, tails_right = row(drawing, column, l4, tail_width, tails, gates="up", flip=("VDD", "s1", "s2"))

    # NMOS: diodes and cross pair interdigitated with a dummy poly line at each end
    second = ["z", ("z", second_length), "VSS", ("y", second_length), "y", ("z", second_length), "VSS",
              ("y", second_length), "z", ("z", second_length), "VSS", ("y", second_length), "y"]
    pins_l3 = [end_tap(drawing, column, l3, second_width, "VSS", 1, pwell=True)]
    found, x = row(drawing, l3_left, l3, second_width, second, gates="down", flip=("y", "z"), dummies=("VSS", "up"))
    pins_l3 += found

    # pull-down under the pull-up
    pull_down = ["VSS"] + [("y", size("pull_down")[1]), "x", ("y", size("pull_down")[1]), "VSS"] * (COMPARATOR["pull_down"][2] // 2)
    pull_up = ["VDD", ("IBIAS", size("pull_up")[1]), "x", ("IBIAS", size("pull_up")[1]), "VDD"]
    x = max(x + POLY_TO_ACTIV + second_length + 0.4, tails_right + 0.6)
    found, pull_down_right = row(drawing, x, l3, size("pull_down")[0], pull_down, gates="down")
    pins_l3 += found
    found, pull_up_right = row(drawing, x, l4, size("pull_up")[0], pull_up, gates="up", flip=("VDD",))
    pins_l4 += found

    # output inverter, NMOS under PMOS, then the bias diode
    inverter = max(pull_down_right, pull_up_right) + 0.8
    pins_inverter, x = row(drawing, inverter, l3, size("inv_n")[0], ["CMP", ("x", size("inv_n")[1]), "VSS"], gates="up")
    pins_l3.append(end_tap(drawing, x + 0.3, l3, size("inv_n")[0], "VSS", 1, pwell=True))
    l3_right = x + 0.3 + TAP
    found, x = row(drawing, inverter, l4, size("inv_p")[0], ["CMP", ("x", size("inv_p")[1]), "VDD"], gates="down")
    pins_l4 += found
    bias = ["IBIAS", ("IBIAS", size("bias_diode")[1]), "VDD"]
    found, l4_right = row(drawing, x + 0.6, l4, size("bias_diode")[0], bias, gates="up", flip=("VDD", "IBIAS"))
    pins_l4 += found
    b10 = {net: l4 + tail_width + 0.45 + n * TRACK_PITCH for n, net in enumerate(["s1", "s2", "IBIAS", "CMP"])}
    b10["VDD"] = b10["CMP"] + 0.75
    drawing.box(PSD, column - 0.18, l4 - 0.3, l4_right + 0.18, l4 + tail_width + 0.3)

    # tracks
    drawing.hook([pin for pin in pins_l1 if pin[3] < 0], l1_gates)
    drawing.hook([pin for pin in pins_l1 if pin[3] > 0] + [pin for pin in pins_l2 if pin[3] < 0], b4)
    drawing.hook([pin for pin in pins_l2 if pin[3] > 0] + [pin for pin in pins_l3 if pin[3] < 0], b6)
    drawing.hook([pin for pin in pins_inverter if pin[3] < 0], {"VSS": b6["s2"], "CMP": b6["y"]})  # beyond the latch tracks' ends
    drawing.hook([pin for pin in pins_l3 + pins_inverter if pin[3] > 0] + [pin for pin in pins_l4 if pin[3] < 0], b8)
    drawing.hook([pin for pin in pins_l4 if pin[3] > 0], b10)

    # ties, well and spines
    tap(drawing, column, l4_right, b10["VDD"], "VDD")
    drawing.box(NWELL, column - NWELL_OVER_P, l4 - NWELL_OVER_P, l4_right + NWELL_OVER_P, b10["VDD"] + TAP / 2 + NWELL_OVER_TAP)
    for net in ("s2", "s1", "a", "b"):
        drawing.spine(net, spines[net])
    drawing.spine("VSS", spines["VSS"], [rail, *(ys[chain[-1]] for chain in chains.values()), b8["VSS"]])
    right = max(l4_right, l3_right) + 0.8
    drawing.spine("VSS", right, [b6["s2"], b8["VSS"]])
    drawing.spine("CMP", right + 0.5, [b6["y"], b10["CMP"]])
    return drawing.finish(["VDD", "VSS", "INP", "INN", "IBIAS", "CMP"])


# mirror
MIRROR = {  # name: (w, l, fingers)
    "master": (4, 2, 2),
    "master_cascode": (4, 1, 2),
    "output": (4, 2, 2),
    "output_cascode": (4, 1, 2),
}


def mirror():
    drawing = Drawing("mirror")
    width = MIRROR["master"][0] / MIRROR["master"][2]
    main, cascode = MIRROR["master"][1], MIRROR["master_cascode"][1]

    # master and output fingers ABBA, each stacked with its cascode, a dummy poly line at each end
    sequence = ["FB", ("PC", cascode), "master_drain", ("PB", main), "VDD", ("PB", main), "output_drain", ("PCO", cascode), "RAMP",
                ("PCO", cascode), "output_drain", ("PB", main), "VDD", ("PB", main), "master_drain", ("PC", cascode), "FB"]
    pins, right = row(drawing, 0, 0, width, sequence, gates="down", pmos=True, dummies=("VDD", "down"))

    # tracks
    above = {net: width + 0.45 + n * TRACK_PITCH for n, net in enumerate(["RAMP", "output_drain", "master_drain", "FB", "VDD"])}
    below = {net: -0.85 - n * TRACK_PITCH for n, net in enumerate(["PB", "PC", "PCO"])}
    tie = below["PCO"] - 0.75
    below["VDD"] = tie
    drawing.hook([pin for pin in pins if pin[3] > 0], above)
    drawing.hook([pin for pin in pins if pin[3] < 0], below)

    # well tie and well
    margin = POLY_TO_ACTIV + cascode
    tap(drawing, -margin, right + margin, tie, "VDD")
    drawing.box(NWELL, -margin - NWELL_OVER_TAP, tie - TAP / 2 - NWELL_OVER_TAP, right + margin + NWELL_OVER_TAP, width + NWELL_OVER_P)
    drawing.spine("VDD", right + margin + 0.6)
    return drawing.finish(["VDD", "PB", "PC", "PCO", "FB", "RAMP"])


# switches
SWITCHES = {  # name: (w, l, fingers)
    "inverter_n": (0.5, 0.13, 1),
    "inverter_p": (1, 0.13, 1),
    "sel_sens": (4, 0.13, 2),
    "sel_ref": (4, 0.13, 2),
    "reset": (2, 0.13, 1),
    "dummy": (0.8, 0.13, 1),
    "clamp_sens": (0.5, 0.13, 1),
    "clamp_ref": (0.5, 0.13, 1),
}


def switches():
    drawing = Drawing("switches")

    def size(name):
        w, l, fingers = SWITCHES[name]
        return w / fingers, l

    # NMOS row, gates up: select gates side by side in one orientation, reset, release dummy, both clamps
    select, short = size("sel_sens")
    islands = [
        ("sel_sens", ["SENS", ("sens_gate", short), "RAMP", ("sens_gate", short), "SENS"]),
        ("sel_ref", ["REF", ("ref_gate", short), "RAMP", ("ref_gate", short), "REF"]),
        ("reset", ["VSS", ("rg", short), "RAMP"]),
        ("dummy", ["RAMP", ("dummy_gate", short), "RAMP"]),
        ("clamp_sens", ["SENS", ("ref_gate", short), "VSS", ("sens_gate", short), "REF"]),
    ]

    def inverters(rail):
        return [
            ["rst_n", ("RST", short), rail, ("rst_n", short), "rg"],
            ["dummy_gate", ("rg", short), rail, ("SEL", short), "sens_gate"],
            ["ref_gate", ("sens_gate", short), rail],
        ]

    pins, x = [], 0
    for name, sequence in islands:
        found, x = row(drawing, x, 0, size(name)[0], sequence, gates="up")
        pins += found
        x += 0.6
    columns = []
    for sequence in inverters("VSS"):
        columns.append(x)
        found, x = row(drawing, x, 0, size("inverter_n")[0], sequence, gates="up")
        pins += found
        x += 0.6
    right = x - 0.6

    # PMOS row over the inverters' NMOS, gates down, so that each gate column meets its twin on one track
    high = select + 0.85 + 7 * TRACK_PITCH + 0.5
    width_p = size("inverter_p")[0]
    pins_p = []
    for column, sequence in zip(columns, inverters("VDD")):
        found, end = row(drawing, column, high, width_p, sequence, gates="down", pmos=True)
        pins_p += found
    drawing.box(PSD, columns[0] - 0.18, high - 0.3, end + 0.18, high + width_p + 0.3)

    # tracks
    below = {net: -0.45 - n * TRACK_PITCH for n, net in enumerate(["RAMP", "SENS", "REF", "rst_n", "rg", "dummy_gate", "sens_gate", "ref_gate"])}
    below["VSS"] = below["ref_gate"] - 0.75
    middle = {net: select + 0.85 + n * TRACK_PITCH for n, net in enumerate(["sens_gate", "ref_gate", "rg", "dummy_gate", "RST", "rst_n", "SEL"])}
    above = {net: high + width_p + 0.45 + n * TRACK_PITCH for n, net in enumerate(["rst_n", "rg", "dummy_gate", "sens_gate", "ref_gate"])}
    above["VDD"] = above["ref_gate"] + 0.75
    drawing.hook([pin for pin in pins if pin[3] < 0], below)
    drawing.hook([pin for pin in pins if pin[3] > 0] + [pin for pin in pins_p if pin[3] < 0], middle)
    drawing.hook([pin for pin in pins_p if pin[3] > 0], above)

    # ties, well and the spines of the inverter outputs
    tap(drawing, 0, right, below["VSS"], "VSS", pwell=True)
    tap(drawing, columns[0], end, above["VDD"], "VDD")
    drawing.box(NWELL, columns[0] - NWELL_OVER_P, high - NWELL_OVER_P, end + NWELL_OVER_P, above["VDD"] + TAP / 2 + NWELL_OVER_TAP)
    for n, net in enumerate(["rst_n", "rg", "dummy_gate", "sens_gate", "ref_gate"]):
        drawing.spine(net, right + 0.8 + n * 0.5)
    return drawing.finish(["VDD", "VSS", "RAMP", "SENS", "REF", "RST", "SEL"])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (comparator, mirror, switches):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
