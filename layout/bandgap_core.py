#!/usr/bin/env python3
"""Bandgap core layout"""

import argparse
import os
import pathlib
import sys

import gdstk

# SKY130 layers
NWELL = (64, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)

PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_CELL + ".gds"

# resistor unit: res_high_po w=1.41 l=28.5
# Magic reads l from the res_high_po marker (66/13), so the marker is drawn at the netlist's l.
UNIT_WIDTH = 1.41
UNIT_LENGTH = 28.5
HEAD = 2.08
UNIT_PITCH = 1.89
RING_GAP = 0.48
RING_WIDTH = 0.5

# routing channels
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
STUB_WIDTH = 0.5
VIA_SIZE = 0.15

# pnp array: the kit's cell is 6.7 um square and the units abut
PNP_PITCH = 6.7
PNP_ARRAY_GAP = 3.0

# unit counts of the core's netlist
GROUPS = {"r1": 8, "r2a1": 40, "r2b1": 44, "r2a2": 40, "r2b2": 44}
DUMMY = "dummy"

# every group's series chain: first net, last net, and the end of the row where it starts
CHAINS = {
    "r2a1": ("a", "ta", "left"),
    "r2b1": ("ta", "vss", "right"),
    "r2a2": ("b", "tb", "right"),
    "r2b2": ("tb", "vss", "left"),
    "r1": ("b", "e2", "right"),
}
PORTS = ("a", "b", "ta", "tb", "vss")


class LayoutError(RuntimeError):
    """The layout breaks one of its own rules."""


def unit_order():
    """Resistor units from left to right, dummies at the ends, mirrored about the row's centre."""
    # Pair R2a of both sides and R2b of both sides, so that the two branches sit side by side,
    # and spread the pairs and the R1 units evenly over one half of the row.
    half_counts = {"r2a": GROUPS["r2a1"] // 2, "r2b": GROUPS["r2b1"] // 2, "r1": GROUPS["r1"] // 2}
    span = sum(half_counts.values())
    slots = []
    for kind, count in half_counts.items():
        slots += [((index + 0.5) * span / count, kind, index) for index in range(count)]
    slots.sort()

    half = [DUMMY]
    for _, kind, index in slots:
        if kind == "r1":
            half.append("r1")
        else:
            pair = [kind + "1", kind + "2"]
            half += pair if index % 2 == 0 else pair[::-1]
    return half + half[::-1]


def check_common_centroid(order, tolerance=0.01):
    """Fail unless each group has its count and its centroid on the row's centre, dummies at both ends."""
    if not order or order[0] != DUMMY or order[-1] != DUMMY:
        raise LayoutError("the row must end in a dummy at each side")
    counts = {group: order.count(group) for group in GROUPS}
    if counts != GROUPS or order.count(DUMMY) != 2 or len(order) != sum(GROUPS.values()) + 2:
        raise LayoutError(f"the row holds {counts} and {order.count(DUMMY)} dummies, not {GROUPS} and 2")

    # Every count is even, so a mirrored order puts each centroid exactly on the centre, and any
    # pair of units swapped across groups moves one by 1/44 of a pitch or more.
    centre = (len(order) - 1) / 2
    for group in GROUPS:
        positions = [index for index, name in enumerate(order) if name == group]
        offset = sum(positions) / len(positions) - centre
        if abs(offset) > tolerance:
            raise LayoutError(f"{group}: centroid {offset:+.3f} pitch from the row's centre")
    return True


def chain_terminals(order):
    """Net of each unit's top and bottom terminal, from the series chains."""
    terminals = {}
    for group, (first, last, start) in CHAINS.items():
        positions = [index for index, name in enumerate(order) if name == group]
        if start == "right":
            positions.reverse()

        # The chain enters its first unit at the top and alternates, so links change channel.
        for step, position in enumerate(positions):
            upper = step % 2 == 0
            entry = first if step == 0 else f"{group}_{step}"
            exit_net = last if step == len(positions) - 1 else f"{group}_{step + 1}"
            terminals[position] = (entry, exit_net) if upper else (exit_net, entry)

    for position, name in enumerate(order):
        if name == DUMMY:
            terminals[position] = ("vss", "vss")
    return terminals


def assign_tracks(spans):
    """Interval colouring: the lowest free track for each net, in order of its left end."""
    tracks = {}
    ends = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for track, end in enumerate(ends):
            if end < left:
                ends[track] = right
                break
        else:
            track = len(ends)
            ends.append(right)
        tracks[net] = track
    return tracks


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def contact_row(cell, layer, size, x0, x1, y, pitch):
    """Square cuts of one size centred on y, as many as fit between x0 and x1."""
    count = int((x1 - x0 - size) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        x = start + index * pitch
        rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    rectangle(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def draw_unit(cell, x, terminals):
    """One res_high_po unit with its body from y=0 to UNIT_LENGTH, centred on x."""
    left, right = x - UNIT_WIDTH / 2, x + UNIT_WIDTH / 2
    rectangle(cell, POLY_RES, left, 0, right, UNIT_LENGTH)
    rectangle(cell, POLY, left, -HEAD, right, UNIT_LENGTH + HEAD)
    rectangle(cell, NPC, left - 0.095, -HEAD - 0.095, right + 0.095, UNIT_LENGTH + HEAD + 0.095)

    # draw each head: two contact slots, li, mcon and met1
    for top in (True, False):
        base = UNIT_LENGTH if top else -2.0
        for slot in (-0.355, 0.355):
            rectangle(cell, LICON, x + slot - 0.095, base, x + slot + 0.095, base + 2.0)
        li_low, li_high = (UNIT_LENGTH - 0.08, UNIT_LENGTH + HEAD) if top else (-HEAD, 0.08)
        rectangle(cell, LI, left, li_low, right, li_high)
        for row in range(6):
            y = base + 0.095 + row * 0.36 if top else base + 2.0 - 0.095 - row * 0.36
            contact_row(cell, MCON, 0.17, left + 0.15, right - 0.15, y, 0.36)
        met_low, met_high = (UNIT_LENGTH - 0.055, UNIT_LENGTH + HEAD - 0.03) if top else (-HEAD + 0.03, 0.055)
        rectangle(cell, MET1, left + 0.05, met_low, right - 0.05, met_high)

        # join a terminal on vss to the substrate ring in li
        if terminals[0 if top else 1] == "vss":
            if top:
                rectangle(cell, LI, left, UNIT_LENGTH + HEAD - 0.1, right, UNIT_LENGTH + HEAD + RING_GAP + 0.1)
            else:
                rectangle(cell, LI, left, -HEAD - RING_GAP - 0.1, right, -HEAD + 0.1)


def draw_ring(cell, x0, y0, x1, y1):
    """Substrate tap ring in tap and li, inner edge on the given box."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        rectangle(cell, TAP, *side)
        rectangle(cell, LI, *side)
    rectangle(cell, PSDM, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)

    # contact the tap along every side
    middle = RING_WIDTH / 2
    contact_row(cell, LICON, 0.17, outer[0] + 0.2, outer[2] - 0.2, y0 - middle, 0.9)
    contact_row(cell, LICON, 0.17, outer[0] + 0.2, outer[2] - 0.2, y1 + middle, 0.9)
    for x in (x0 - middle, x1 + middle):
        count = int((y1 - y0 - 0.6) / 0.9) + 1
        for index in range(count):
            y = (y0 + y1) / 2 + (index - (count - 1) / 2) * 0.9
            rectangle(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return outer


def draw_pnp_array(cell, pnp, x0, y0):
    """3 x 3 pnp units with Q1 in the centre; returns the emitter centres and the x of Q1's escape."""
    emitters = {}
    for column in range(3):
        for row in range(3):
            origin = (x0 + column * PNP_PITCH, y0 + row * PNP_PITCH)
            cell.add(gdstk.Reference(pnp, origin))
            emitters[(column, row)] = (origin[0] + 3.35, origin[1] + 3.35)

            # tie base to collector in li, on the left and right sides of the unit
            for left in (origin[0] + 0.5, origin[0] + 5.7):
                rectangle(cell, LI, left, origin[1] + 3.0, left + 0.5, origin[1] + 3.7)

    # merge the collector rings where two units meet
    span = 3 * PNP_PITCH
    for index in (1, 2):
        seam = index * PNP_PITCH
        for layer in (TAP, LI):
            rectangle(cell, layer, x0 + seam - 0.2, y0 + 0.13, x0 + seam + 0.2, y0 + span - 0.13)
            rectangle(cell, layer, x0 + 0.13, y0 + seam - 0.2, x0 + span - 0.13, y0 + seam + 0.2)

    # join the Q2 emitters by a met2 ring around Q1
    q2 = [site for site in emitters if site != (1, 1)]
    for site in q2:
        x, y = emitters[site]
        for dx in (-0.3, 0.3):
            for dy in (-0.3, 0.3):
                via1(cell, x + dx, y + dy)
    for row in (0, 2):
        (xa, y), (xb, _) = emitters[(0, row)], emitters[(2, row)]
        rectangle(cell, MET2, xa - 0.6, y - 0.6, xb + 0.6, y + 0.6)
    for column in (0, 2):
        (x, ya), (_, yb) = emitters[(column, 0)], emitters[(column, 2)]
        rectangle(cell, MET2, x - 0.6, ya - 0.6, x + 0.6, yb + 0.6)

    # lead Q1 out in met1 between the left and centre columns
    qx, qy = emitters[(1, 1)]
    escape_x = x0 + PNP_PITCH
    rectangle(cell, MET1, escape_x - STUB_WIDTH / 2, qy - 0.25, qx - 1.2, qy + 0.25)
    return emitters, escape_x


def build(order, pdk_root):
    check_common_centroid(order)
    terminals = chain_terminals(order)

    library = gdstk.Library("bandgap_core", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(pathlib.Path(pdk_root) / PNP_GDS))
    pnp = next(cell for cell in kit.cells if cell.name == PNP_CELL)
    library.add(pnp)
    top = library.new_cell("bandgap_core")

    # place the resistor row inside its substrate ring
    print(f"placing {len(order)} resistor units")
    centres = [index * UNIT_PITCH for index in range(len(order))]
    for index, x in enumerate(centres):
        draw_unit(top, x, terminals[index])
    row_left = centres[0] - UNIT_WIDTH / 2
    row_right = centres[-1] + UNIT_WIDTH / 2
    rectangle(top, RPM, row_left - 0.2, -HEAD - 0.2, row_right + 0.2, UNIT_LENGTH + HEAD + 0.2)
    ring = draw_ring(top, row_left - RING_GAP, -HEAD - RING_GAP, row_right + RING_GAP, UNIT_LENGTH + HEAD + RING_GAP)

    # place the pnp array left of the row, its top level with the ring's
    array_x = ring[0] - PNP_ARRAY_GAP - 3 * PNP_PITCH
    array_y = ring[3] - 3 * PNP_PITCH
    print("placing the 3 x 3 pnp array")
    emitters, escape_x = draw_pnp_array(top, pnp, array_x, array_y)

    # bridge the collectors to the substrate ring in tap and li, with the vss pin on met1
    bridge_y = (array_y + 3.0, array_y + 5.0)
    for layer in (TAP, LI):
        rectangle(top, layer, array_x + 3 * PNP_PITCH - 0.4, bridge_y[0], ring[0] + 0.3, bridge_y[1])
    rectangle(top, PSDM, array_x + 3 * PNP_PITCH - 0.1, bridge_y[0] - 0.125, ring[0] + 0.3, bridge_y[1] + 0.125)
    pad_x = (array_x + 3 * PNP_PITCH + ring[0]) / 2
    for y in (bridge_y[0] + 0.5, bridge_y[0] + 1.0, bridge_y[0] + 1.5):
        contact_row(top, LICON, 0.17, pad_x - 0.9, pad_x + 0.9, y, 0.5)
        contact_row(top, MCON, 0.17, pad_x - 0.9, pad_x + 0.9, y, 0.5)
    rectangle(top, MET1, pad_x - 1.0, bridge_y[0] + 0.3, pad_x + 1.0, bridge_y[1] - 0.3)
    top.add(gdstk.Label("vss", (pad_x, sum(bridge_y) / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # collect the nets of each channel, with the x of every terminal
    channels = {True: {}, False: {}}
    for index, (upper_net, lower_net) in terminals.items():
        for upper, net in ((True, upper_net), (False, lower_net)):
            if net != "vss":
                channels[upper].setdefault(net, []).append(centres[index])
    if set(channels[True]) & set(channels[False]):
        raise LayoutError("a net reaches both channels")
    missing = [net for net in ("a", "b", "ta", "tb", "e2") if net not in channels[True]]
    if missing:
        raise LayoutError(f"nets without a wire in the upper channel: {missing}")
    e2_x = emitters[(0, 2)][0]
    channels[True]["a"].append(escape_x)
    channels[True]["e2"].append(e2_x)

    # route every net on one track of its channel, with a met1 stub down to each terminal
    for upper, nets in channels.items():
        spans = {net: (min(xs) - 1.0, max(xs) + 1.0) for net, xs in nets.items()}
        tracks = assign_tracks(spans)
        print(f"{'upper' if upper else 'lower'} channel: {len(nets)} nets on {max(tracks.values()) + 1} tracks")
        for net, xs in nets.items():
            offset = 0.9 + tracks[net] * TRACK_PITCH
            y = ring[3] + offset if upper else ring[1] - offset
            left, right = min(xs), max(xs)
            rectangle(top, MET2, left - 0.3, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2)
            for x in xs:
                via1(top, x, y)
                if x in (escape_x, e2_x):
                    start = emitters[(1, 1)][1] - 0.25 if x == escape_x else emitters[(0, 2)][1]
                elif upper:
                    start = UNIT_LENGTH + 0.5
                else:
                    start = -0.5
                end = y + 0.25 if upper else y - 0.25
                rectangle(top, MET1, x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, end)
            if net in PORTS:
                top.add(gdstk.Label(net, ((left + right) / 2, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return library, top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/bandgap_core.gds")
    options = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (pathlib.Path(pdk_root) / PNP_GDS).exists():
        print(f"error: the kit's pnp cell is not under PDK_ROOT={pdk_root}", file=sys.stderr)
        return 1

    order = unit_order()
    print("checking the common-centroid order")
    try:
        library, top = build(order, pdk_root)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
