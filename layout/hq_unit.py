import datetime
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "hq_unit.gds"
TIMESTAMP = datetime.datetime(2024, 1, 1)

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "rpm": (86, 20), "resistor": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut, size, pitch, enclosure by the metal below and above
CUTS = {
    "met1": ("mcon", 0.17, 0.36, 0.0, 0.06),
    "met2": ("via", 0.15, 0.32, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.40, 0.085, 0.065),
    "met4": ("via3", 0.20, 0.40, 0.09, 0.065),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# MOSFET rows: gate lengths, inner and end diffusion strips
INPUT_GATE = 0.18
CASCODE_GATE = 0.15
STRIP = 0.33
END = 0.31
ENDCAP = 0.15

# res_high_po heads, as the kit's generator draws them
HEAD = 2.08
SLOT = (0.19, 2.0)
SLOT_PITCH = 0.71

cell = gdstk.Cell("hq_unit")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def label(metal, text, x, y):
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def cuts(layer, x0, y0, x1, y1, size, pitch, margin=0.0):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    across, along = margin if isinstance(margin, tuple) else (margin, margin)
    columns = int(math.floor((x1 - x0 - 2 * across - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((y1 - y0 - 2 * along - size) / pitch + 1e-9)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x0:g}, {y0:g}) to ({x1:g}, {y1:g})")
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * pitch, 3)
            y = round(bottom + row * pitch, 3)
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high, pads=True):
    # Metal pads on every level from low to high, with the cuts between them inside the box.
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        if pads:
            box(metal, x0, y0, x1, y1)
    for metal in levels[1:]:
        cut, size, pitch, below, above = CUTS[metal]
        cuts(cut, x0, y0, x1, y1, size, pitch, max(below, above))


def diffusion_contacts(x, y0, y1, contacted=None, strap=None):
    # Licons and li over the contacted range of the strip, met1 over the strap range, which may run
    # past the diffusion.
    y0, y1 = contacted or (y0, y1)
    bottom, top = strap or (y0, y1)
    cuts("licon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.34, (0.0, 0.08))
    box("li", x - 0.085, y0, x + 0.085, y1)
    cuts("mcon", x - 0.085, max(bottom, y0), x + 0.085, min(top, y1), 0.17, 0.36, (0.0, 0.06))
    box("met1", x - 0.145, bottom, x + 0.145, top)


# TRANSISTOR ROW

def row_geometry(x0, gates, gate):
    # Strip i lies left of gate i. The end strips are 0.31 um wide, the inner ones 0.33 um.
    pitch = gate + STRIP
    gate_left = [x0 + END + index * pitch for index in range(gates)]
    strips = [x0 + END / 2]
    strips += [left + gate + STRIP / 2 for left in gate_left[:-1]]
    strips.append(gate_left[-1] + gate + END / 2)
    length = gate_left[-1] + gate + END - x0
    return gate_left, strips, length


def row_strips(gate_nets, drains):
    # Strips alternate between vss and the finger's drain, and a dummy has vss on both sides.
    nets = ["vss"]
    for net in gate_nets:
        nets.append("vss" if net == "vss" or nets[-1] != "vss" else drains[net])
    return nets


def transistor_row(x0, y0, width, gate, gate_nets, strip_nets, tracks, contacts=None, straps=None):
    gate_left, strips, length = row_geometry(x0, len(gate_nets), gate)
    box("diff", x0, y0, x0 + length, y0 + width)
    box("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)
    for left in gate_left:
        box("poly", left, y0, left + gate, y0 + width)
    for x, net in zip(strips, strip_nets):
        diffusion_contacts(x, y0, y0 + width, (contacts or {}).get(net), (straps or {}).get(net))
        if net in tracks:
            bottom, top = tracks[net]
            cuts("via", x - 0.145, bottom, x + 0.145, top, 0.15, 0.32, (0.07, 0.085))
    for name, (bottom, top) in tracks.items():
        box("met2", x0 - 0.1, bottom, x0 + length + 0.1, top)
    return gate_left, strips, length


def gate_bar(gate_left, gate, first, last, y_gate_edge, side, connect=True):
    # Poly bar joining gates first..last beyond the diffusion, contacted at the strips between them.
    sign = -1 if side == "bottom" else 1
    near = y_gate_edge + sign * 0.6
    far = y_gate_edge + sign * 0.93
    left = gate_left[first]
    right = gate_left[last] + gate
    for index in range(first, last + 1):
        box("poly", gate_left[index], y_gate_edge, gate_left[index] + gate, far)
    box("poly", left, near, right, far)
    if not connect:
        return left, right
    middle = (near + far) / 2
    for index in range(first, last):
        x = gate_left[index] + gate + STRIP / 2
        box("licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        box("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
    box("npc", left, middle - 0.185, right, middle + 0.185)
    box("li", left, near, right, far)
    box("met1", left, middle - 0.225, right, middle + 0.225)
    return left, right


def endcaps(gate_left, gate, indices, y, side):
    sign = -1 if side == "bottom" else 1
    for index in indices:
        box("poly", gate_left[index], y, gate_left[index] + gate, y + sign * ENDCAP)


def tap_strip(x0, y0, x1, y1, kind):
    # A p-tap or n-tap, contacted on li and met1 along its length.
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    margin = (0.0, 0.12) if x1 - x0 < y1 - y0 else (0.12, 0.0)
    cuts("licon", x0, y0, x1, y1, 0.17, 0.34, margin)
    cuts("mcon", x0, y0, x1, y1, 0.17, 0.36, margin)
    box("met1", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)


# RESISTOR

def resistor(x, y, width, length, vertical=True):
    # Straight res_high_po bar centred on x across its width, with its body from y to y + length.
    # The id layer covers the body alone, so its length is the l that LVS reads.
    def place(layer, across0, along0, across1, along1):
        if vertical:
            box(layer, x + across0, along0, x + across1, along1)
        else:
            box(layer, along0, x + across0, along1, x + across1)

    half = width / 2
    start = y - HEAD
    stop = y + length + HEAD
    place("poly", -half, start, half, stop)
    place("resistor", -half, y, half, y + length)
    place("rpm", -half - 0.2, start - 0.2, half + 0.2, stop + 0.2)
    place("psdm", -half - 0.2, start - 0.2, half + 0.2, stop + 0.2)
    place("npc", -half - 0.095, start - 0.095, half + 0.095, stop + 0.095)
    count = int((half - 0.08 - SLOT[0] / 2 - SLOT_PITCH / 2) // SLOT_PITCH) + 1
    offsets = [sign * (SLOT_PITCH / 2 + index * SLOT_PITCH) for index in range(count) for sign in (-1, 1)]
    heads = []
    for near, far in ((y, start), (y + length, stop)):
        sign = 1 if far > near else -1
        slot_end = near + sign * SLOT[1]
        for offset in offsets:
            place("licon", offset - SLOT[0] / 2, near, offset + SLOT[0] / 2, slot_end)
        place("li", -half, near - sign * 0.08, half, far)
        place("met1", -half + 0.05, near - sign * 0.055, half - 0.05, far - sign * 0.03)
        mcon_near = near + sign * 0.01
        if vertical:
            cuts("mcon", x - half, mcon_near, x + half, far, 0.17, 0.36, 0.08)
            heads.append((x - half + 0.05, min(near, far) + 0.03, x + half - 0.05, max(near, far) - 0.03))
        else:
            cuts("mcon", mcon_near, x - half, far, x + half, 0.17, 0.36, 0.08)
            heads.append((min(near, far) + 0.03, x - half + 0.05, max(near, far) - 0.03, x + half - 0.05))
    return heads


# MIM CAPACITOR

def mim(x0, y0, width, height):
    # Top plate capm with via3 up to met4, met3 bottom plate around it by 0.2 um.
    x1, y1 = x0 + width, y0 + height
    box("capm", x0, y0, x1, y1)
    box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts("via3", x0, y0, x1, y1, 0.2, 1.0, 0.4)
    box("met4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    return x0, y0, x1, y1


def draw():
    width = 5.0

    # INPUT ROW
    # dummy, A (inp) 20, B (inn) 20, replica 4, B 20, A 20, dummy: common centroid around the replica.
    # The replica's fingers are 5 um like the input fingers, so it shares their diffusion, and only the
    # dummies sit at the diffusion's ends.
    drains = {"inp": "source_p", "inn": "source_n", "ibias": "ibias"}
    blocks = [("vss", 1), ("inp", 20), ("inn", 20), ("ibias", 4), ("inn", 20), ("inp", 20), ("vss", 1)]
    gate_nets = [net for net, count in blocks for _ in range(count)]
    _, _, total = row_geometry(0.0, len(gate_nets), INPUT_GATE)
    x0 = -total / 2
    x1 = x0 + total
    y0 = 0.0
    tracks = {"source_p": (0.15, 1.25), "source_n": (1.65, 2.75), "vss": (3.15, 4.85)}
    gate_left, strips, _ = transistor_row(x0, y0, width, INPUT_GATE, gate_nets,
                                          row_strips(gate_nets, drains), tracks)

    bars = {}
    first = 0
    for net, count in blocks:
        last = first + count - 1
        if net in ("inp", "inn"):
            bars.setdefault(net, []).append(gate_bar(gate_left, INPUT_GATE, first, last, y0, "bottom"))
            endcaps(gate_left, INPUT_GATE, range(first, last + 1), y0 + width, "top")
        elif net == "ibias":
            replica = gate_bar(gate_left, INPUT_GATE, first, last, y0 + width, "top")
            endcaps(gate_left, INPUT_GATE, range(first, last + 1), y0, "bottom")
            for index in range(first + 1, last + 1, 2):
                box("li", strips[index] - 0.085, y0 + width, strips[index] + 0.085, y0 + width + 0.93)
        else:
            # Dummy gate on vss through its outer strip, on li alone
            centre = gate_left[first] + INPUT_GATE / 2
            outer = strips[0] if first == 0 else strips[-1]
            pad_bottom, pad_top = y0 + width + 0.6, y0 + width + 0.93
            box("poly", gate_left[first], y0 + width, gate_left[first] + INPUT_GATE, pad_top)
            box("poly", centre - 0.165, pad_bottom, centre + 0.165, pad_top)
            box("licon", centre - 0.085, pad_bottom + 0.08, centre + 0.085, pad_top - 0.08)
            box("npc", centre - 0.185, pad_bottom - 0.02, centre + 0.185, pad_top + 0.02)
            box("li", min(centre, outer) - 0.085, pad_bottom, max(centre, outer) + 0.085, pad_top)
            box("li", outer - 0.085, y0 + width, outer + 0.085, pad_top)
            endcaps(gate_left, INPUT_GATE, [first], y0, "bottom")
        first = last + 1

    # Gate buses: inn on met1 joined under the replica, inp on met2 below it
    inn_bars = bars["inn"]
    box("met1", inn_bars[0][0], y0 - 0.99, inn_bars[1][1], y0 - 0.54)
    inp_bus = (y0 - 2.2, y0 - 1.4)
    for left, right in bars["inp"]:
        box("met1", left, inp_bus[0], right, y0 - 0.54)
        stack(left, inp_bus[0], right, inp_bus[1], "met1", "met2", pads=False)
    box("met2", bars["inp"][0][0], inp_bus[0], bars["inp"][1][1], inp_bus[1])

    # SUBSTRATE TAPS
    # End strips on the vss track, and a strip above the row so that no finger is 15 um from a tap
    tap_left = (x0 - 0.9, x0 - 0.5)
    tap_right = (x1 + 0.5, x1 + 0.9)
    top_tap = (y0 + width + 1.6, y0 + width + 2.0)
    for left, right in (tap_left, tap_right):
        tap_strip(left, y0, right, y0 + width, "p")
        cuts("via", left - 0.02, tracks["vss"][0], right + 0.02, tracks["vss"][1], 0.15, 0.32, 0.085)
        box("li", left, y0 + width, right, top_tap[1])
    box("tap", tap_left[0], top_tap[0], tap_right[1], top_tap[1])
    box("psdm", tap_left[0] - 0.125, top_tap[0] - 0.125, tap_right[1] + 0.125, top_tap[1] + 0.125)
    box("li", tap_left[0], top_tap[0], tap_right[1], top_tap[1])
    cuts("licon", tap_left[0], top_tap[0], tap_right[1], top_tap[1], 0.17, 0.34, (0.12, 0.0))
    for net in tracks:
        box("met2", tap_left[0] - 0.1, tracks[net][0], tap_right[1] + 0.1, tracks[net][1])

    # CASCODES
    # One deep n-well, its n-well ring with a middle bar making two p-well islands
    hole_width = 19.5
    dnwell = (-(hole_width + 2.5), 10.0, hole_width + 2.5, 23.0)
    box("dnwell", *dnwell)
    ring_outer = (dnwell[0] - 0.5, dnwell[1] - 0.5, dnwell[2] + 0.5, dnwell[3] + 0.5)
    ring_inner = (dnwell[0] + 1.5, dnwell[1] + 1.5, dnwell[2] - 1.5, dnwell[3] - 1.5)
    box("nwell", ring_outer[0], ring_outer[1], ring_outer[2], ring_inner[1])
    box("nwell", ring_outer[0], ring_inner[3], ring_outer[2], ring_outer[3])
    box("nwell", ring_outer[0], ring_inner[1], ring_inner[0], ring_inner[3])
    box("nwell", ring_inner[2], ring_inner[1], ring_outer[2], ring_inner[3])
    box("nwell", -1.0, ring_inner[1], 1.0, ring_inner[3])
    ntap = (ring_inner[3] + 0.8, ring_inner[3] + 1.2)
    tap_strip(ring_outer[0] + 1.0, ntap[0], ring_outer[2] - 1.0, ntap[1], "n")

    # The source strips carry met1 over the lower part of the fingers and the drain strips over the
    # upper part and on up to a drain track above the row, so that no drain metal runs beside or over
    # source metal. The licons and li of the two are staggered the same way, because full-length li
    # at 0.31 um puts 12.5 fF from drain to source. The 2 um of diffusion left uncontacted at one end
    # of each strip adds about 3 ohm in series with each drain and each source, which a
    # capacitance-only extraction does not show. In series with the cascode's current it costs
    # about 20 mV of headroom and next to no gain.
    cascode_y = ring_inner[1] + 2.0
    uncontacted = 2.0
    cascode_tracks = {"source": (cascode_y + 0.15, cascode_y + 2.1),
                      "drain": (cascode_y + 5.6, cascode_y + 7.4)}
    contacts = {"source": (cascode_y, cascode_y + width - uncontacted),
                "drain": (cascode_y + uncontacted, cascode_y + width)}
    straps = {"source": (cascode_y, cascode_y + 2.25),
              "drain": (cascode_y + 2.75, cascode_tracks["drain"][1])}
    gates = 28
    _, _, cascode_length = row_geometry(0.0, gates, CASCODE_GATE)
    cascode_strips = ["source" if index % 2 == 0 else "drain" for index in range(gates + 1)]
    source_x = x1 + 2.2
    gate_bus = None
    islands = {}
    for side, centre in (("p", -(1.0 + hole_width / 2)), ("n", 1.0 + hole_width / 2)):
        left = centre - cascode_length / 2
        right = left + cascode_length
        gate_left, strips, _ = transistor_row(left, cascode_y, width, CASCODE_GATE,
                                              ["gate_cascode"] * gates, cascode_strips, cascode_tracks,
                                              contacts, straps)
        bar = gate_bar(gate_left, CASCODE_GATE, 0, gates - 1, cascode_y, "bottom")
        endcaps(gate_left, CASCODE_GATE, range(gates), cascode_y + width, "top")
        # Body taps on the cascode's own source at both ends
        for tap_x in (left - 0.9, right + 0.5):
            tap_strip(tap_x, cascode_y, tap_x + 0.4, cascode_y + width, "p")
            cuts("via", tap_x - 0.02, cascode_tracks["source"][0], tap_x + 0.42,
                 cascode_tracks["source"][1], 0.15, 0.32, 0.085)
        # Source track on out through the ring to its riser, drain track over the row alone
        outer = -source_x - 0.6 if side == "p" else source_x + 0.6
        box("met2", min(left - 1.0, outer), cascode_tracks["source"][0], max(right + 1.0, outer),
            cascode_tracks["source"][1])
        box("met2", left, cascode_tracks["drain"][0], right, cascode_tracks["drain"][1])
        gate_bus = bar if gate_bus is None else (min(gate_bus[0], bar[0]), max(gate_bus[1], bar[1]))
        islands[side] = (left, right, centre)

    gate_bus_y = (cascode_y - 0.99, cascode_y - 0.54)
    box("met1", gate_bus[0], gate_bus_y[0], gate_bus[1], gate_bus_y[1])

    # Drains leave at the top, away from the input gates and the source risers
    top = 25.5
    for side, name in (("p", "dp"), ("n", "dn")):
        centre = islands[side][2]
        box("met2", centre - 1.0, cascode_tracks["drain"][0], centre + 1.0, top)
        label("met2", name, centre, top - 0.5)

    # Cascode sources from the input row's drain tracks, on met3 risers outside the ring
    for side, net in (("p", "source_p"), ("n", "source_n")):
        x_in = -source_x if side == "p" else source_x
        lower = tracks[net]
        box("met2", min(x_in - 0.6, x0), lower[0], max(x_in + 0.6, x1), lower[1])
        stack(x_in - 0.5, lower[0], x_in + 0.5, lower[1], "met2", "met3")
        upper = cascode_tracks["source"]
        stack(x_in - 0.5, upper[0], x_in + 0.5, upper[1], "met2", "met3")
        box("met3", x_in - 0.5, lower[0], x_in + 0.5, upper[1])

    # GATE BIAS AND IBIAS
    ibias_y = (y0 + width + 0.45, y0 + width + 1.05)
    box("met1", replica[0], y0 + width + 0.53, replica[1], y0 + width + 1.05)
    ibias_x = 28.6
    box("met1", -ibias_x - 0.3, ibias_y[0], ibias_x + 0.3, ibias_y[1])
    label("met1", "ibias", 0.0, (ibias_y[0] + ibias_y[1]) / 2)

    # Gate feeds, horizontal bars from the input exits out to ibias
    feed_y = -6.0
    feed_length = 20.6
    feeds = {}
    for net, sign in (("inp", -1), ("inn", 1)):
        inner = sign * 4.92
        body = inner + sign * HEAD
        start = body if sign > 0 else body - feed_length
        heads = resistor(feed_y, start, 1.41, feed_length, vertical=False)
        heads.sort(key=lambda head: abs(head[0]))
        feeds[net] = heads
        outer = heads[1]
        box("met1", sign * ibias_x - 0.3, ibias_y[1], sign * ibias_x + 0.3, outer[1])
        box("met1", min(sign * ibias_x - 0.3, outer[0]), outer[1], max(sign * ibias_x + 0.3, outer[2]), outer[3])

    bottom = -12.0
    exit_x = 5.95
    inp_head = feeds["inp"][0]
    box("met2", -exit_x - 0.55, inp_bus[1], -exit_x + 0.55, bottom)
    stack(-exit_x - 0.55, inp_head[1] + 0.1, -exit_x + 0.55, inp_head[3] - 0.1, "met1", "met2", pads=False)
    label("met2", "inp", -exit_x, bottom + 0.5)
    box("met1", exit_x - 0.55, y0 - 0.99, exit_x + 0.55, bottom)
    label("met1", "inn", exit_x, bottom + 0.5)

    # VSS TRACK
    # The row's vss track runs out to both sides, to the caps and the divider
    vss = tracks["vss"]
    vss_x = (54.0, 55.2)
    # C1, cascode gate to vss
    c1 = mim(-62.0, -1.0, 31.0, 31.0)
    box("met2", c1[2] + 0.1, vss[0], vss_x[1], vss[1])
    label("met2", "vss", 22.0, (vss[0] + vss[1]) / 2)
    box("met3", c1[2], vss[0], -27.6, vss[1])
    cuts("via2", c1[2] + 0.2, vss[0], -27.6, vss[1], 0.2, 0.4, 0.09)
    box("met1", -27.6, gate_bus_y[0], gate_bus[0], gate_bus_y[1])
    stack(-28.6, 12.0, -26.6, 13.6, "met1", "met4")
    box("met4", c1[2] - 0.3, 12.0, -26.6, 13.6)

    # Mirror cap, ibias to vss
    mirror = mim(-46.0, -27.0, 15.0, 15.0)
    ibias_stack = (-29.4, -15.0, -27.8, -13.4)
    box("met1", -ibias_x - 0.3, feeds["inp"][1][1], -ibias_x + 0.3, ibias_stack[3])
    stack(*ibias_stack, "met1", "met4")
    box("met4", mirror[2] - 0.3, ibias_stack[1], ibias_stack[2], ibias_stack[3])
    box("met2", -27.0, vss[1], -25.8, -26.0)
    box("met3", mirror[2], -26.0, -25.8, -24.4)
    cuts("via2", mirror[2] + 0.2, -26.0, -25.8, -24.4, 0.2, 0.4, 0.09)
    box("met2", mirror[2] + 0.1, -26.0, -25.8, -24.4)

    # N-well ring and divider top to vdd
    ring_met1 = (ntap[0] - 0.02, ntap[1] + 0.02)
    vdd_x = ring_outer[2] - 1.0
    vdd_y = (26.8, 27.4)
    box("met1", vdd_x - 0.6, ring_met1[0], vdd_x, vdd_y[1])

    # DIVIDER
    # Top leg, then six series segments of the bottom leg that LVS merges into one
    bank_x = 33.7
    bank_pitch = 3.0
    divider_y = -7.0
    top_heads = resistor(bank_x, divider_y, 1.41, 31.3)
    segments = [resistor(bank_x + bank_pitch * (index + 1), divider_y, 1.41, 30.5) for index in range(6)]
    box("met1", vdd_x - 0.6, vdd_y[0], 60.5, vdd_y[1])
    box("met1", top_heads[1][0], top_heads[1][3], top_heads[1][2], vdd_y[1])
    label("met1", "vdd", vdd_x, (vdd_y[0] + vdd_y[1]) / 2)

    gc_x = (30.0, 30.6)
    box("met1", gate_bus[1], gate_bus_y[0], gc_x[1], gate_bus_y[1])
    box("met1", gc_x[0], top_heads[0][1], gc_x[1], gate_bus_y[1])
    box("met1", gc_x[0], top_heads[0][1], segments[0][0][2], top_heads[0][1] + 1.2)
    for index in range(5):
        end = 1 if index % 2 == 0 else 0
        a, b = segments[index][end], segments[index + 1][end]
        middle = (a[1] + a[3]) / 2
        box("met1", a[0], middle - 0.6, b[2], middle + 0.6)
    last = segments[5][0]
    box("met2", vss_x[0], vss[1], vss_x[1], -50.6)
    stack(vss_x[0], last[1] + 0.1, vss_x[1], last[3] - 0.1, "met1", "met2", pads=False)
    box("met1", last[0], last[1], vss_x[1], last[3])

    # DECOUPLING
    small = mim(36.0, -24.0, 10.0, 10.0)
    box("met3", small[2], -20.0, vss_x[1], -18.0)
    cuts("via2", small[2] + 0.2, -20.0, vss_x[1], -18.0, 0.2, 0.4, 0.09)
    box("met2", small[2] + 0.1, -20.0, vss_x[1], -18.0)
    large = mim(64.0, -40.0, 70.0, 71.0)
    stack(58.5, vdd_y[0] - 0.4, 60.5, vdd_y[1] + 0.4, "met1", "met4")
    box("met4", 58.5, vdd_y[0] - 0.4, large[0] + 0.5, vdd_y[1] + 0.4)
    box("met4", 58.5, -20.0, 60.5, vdd_y[1] + 0.4)
    box("met4", small[2] - 0.3, -20.0, 60.5, -18.0)
    label("met4", "vdd", 100.0, 0.0)

    # De-Q resistor, twelve 5.73 um bars in two rows between the large cap's bottom plate and vss
    plate = (large[0] - 0.2, -58.0, large[2] + 0.2, large[1] - 0.2)
    box("met3", *plate)
    deq_pitch = 7.2
    vss_bus = (-50.9, -49.1)
    for row, body_y in ((0, -47.25), (1, -53.25)):
        for index in range(6):
            heads = resistor(72.0 + deq_pitch * index, body_y, 5.73, 0.52)
            heads.sort(key=lambda head: head[1])
            decouple = heads[1] if row == 0 else heads[0]
            stack(decouple[0], decouple[1], decouple[2], decouple[3], "met1", "met3", pads=False)
            box("met2", decouple[0], decouple[1], decouple[2], decouple[3])
    box("met1", 68.0, vss_bus[0], 72.0 + deq_pitch * 5 + 3.0, vss_bus[1])
    box("met2", vss_x[0], vss_bus[0], 69.5, vss_bus[1])
    stack(68.0, vss_bus[0], 69.5, vss_bus[1], "met1", "met2", pads=False)


def main():
    draw()
    library = gdstk.Library("hq_unit", unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT, timestamp=TIMESTAMP)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
