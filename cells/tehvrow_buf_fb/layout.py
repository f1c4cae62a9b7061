import math

from tehvrow.layout import M2_SPACE, M2_WIDTH, VIA_GAP, Cell, Gap, main, snap, via_end_x, via_height, via_side_x

NAME = "tehvrow_buf_fb"

# fingers of each device, in units of 2.19 um (PMOS) and 0.73 um (NMOS)
FINGERS = {
    "INV1": 1,
    "INV2": 3,
    "MNANDP1": 7,
    "MNANDP3": 1,
    "MNANDN1": 4,
    "MNANDN3": 4,
    "MNORN1": 6,
    "MNORN2": 1,
    "MNORP1": 3,
    "MNORP2": 3,
    "MFB2P": 1,
    "MFB2N": 1,
    "MFB3P": 1,
    "MFB3N": 1,
    "M1": 27,
    "M2": 27,
}

# the core's devices left to right in each band, each with its entry of FINGERS, its gate and the two
# nets of its columns. x and y are the inner nodes of the NAND's NMOS pair and the NOR's PMOS pair.
TOP = [
    ("MNORP2", "F2", "N3", "y"),
    ("MNORP1", "N1", "y", "VDD"),
    ("MNANDP1", "N1", "VDD", "N2"),
    ("MNANDP3", "F3", "N2", "VDD"),
    ("MFB2P", "N2", "VDD", "F2"),
]
BOTTOM = [
    ("MNORN2", "F2", "N3", "VSS"),
    ("MNORN1", "N1", "VSS", "N3"),
    ("MNANDN1", "N1", "VSS", "x"),
    ("MNANDN3", "F3", "x", "N2"),
    ("MFB2N", "N2", "VSS", "F2"),
]

GRID = 0.005

# horizontal Metal2 tracks, by net
M2_X = 0.55
M2_N2 = 0.965
M2_F3 = 2.11
M2_F2 = 2.6
M2_Y = 3.1
M2_N3 = 4.455


def plan_band(cell, devices, origin, floors):
    """Activ origins, fingers (left, right, gate) and columns (centre, net) of one band of the core, and
    its right end. A device shares its first column with the last one of the device before when their
    nets allow and its floor, the least x of its Activ, does not move it right."""
    pitch, space = cell.finger_pitch(), cell.t.rules["Act.b"]
    placed, fingers, columns = [], [], {}
    x, k, last = origin, 0, None
    for name, gate, one, other in devices:
        count = FINGERS[name]
        floor = floors.get(name, -math.inf)
        if k and last in (one, other) and x + k * pitch >= floor - 1e-9:
            first = last
        else:
            if k:
                x += cell.fingers_width(k) + space
            x, k, first = max(x, floor), 0, one
        second = other if first == one else one
        start = x + k * pitch
        placed.append((name, start, count))
        for j in range(count):
            left, right = cell.gate(start, j)
            fingers.append((left, right, gate))
        for j in range(count + 1):
            columns[round(cell.column_centre(start, j), 6)] = first if j % 2 == 0 else second
        last = first if count % 2 == 0 else second
        k += count
    return placed, fingers, sorted(columns.items()), x + cell.fingers_width(k)


def plan_core(cell, origin):
    """Both bands of the core. FB2 stands right of every N2 column, so that its F2 columns can join on
    the upper level, and its NMOS keeps the poly space from the NAND's PMOS on F3, so that the F3 bar
    under the NAND's NMOS can reach under that PMOS."""
    r = cell.t.rules
    gate_offset = cell.gate(0, 0)[0]
    drain_offset = cell.column_centre(0, 1)
    floors = {}
    for _ in range(3):
        top = plan_band(cell, TOP, origin, floors)
        bottom = plan_band(cell, BOTTOM, origin, floors)
        n2 = max(xc for plan in (top, bottom) for xc, net in plan[2] if net == "N2")
        f2 = n2 + r["Cnt.a"] + r["M1.b"] - drain_offset
        wanted = {"MFB2P": f2, "MFB2N": max(f2, hulls(top[1])["F3"][1] + r["Gat.b"] - gate_offset)}
        if wanted == floors:
            return top, bottom
        floors = wanted
    raise ValueError(f"{NAME}: the place of FB2 does not settle")


def hulls(fingers):
    found = {}
    for left, right, net in fingers:
        low, high = found.get(net, (left, right))
        found[net] = (min(low, left), max(high, right))
    return found


def spread(hull, net, others, target, space):
    """A hull grown towards target, short of the hulls of the other nets by space."""
    low, high = min(hull[0], target[0]), max(hull[1], target[1])
    for other, (left, right) in others.items():
        if other == net:
            continue
        if left >= hull[1] - 1e-9:
            high = min(high, left - space)
        elif right <= hull[0] + 1e-9:
            low = max(low, right + space)
    return low, high


def build(t):
    r = t.rules
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    inv1, inv2 = FINGERS["INV1"], FINGERS["INV2"]
    if FINGERS["M1"] != FINGERS["M2"]:
        raise ValueError(f"{NAME}: the output's drain columns cross the gap, so M1 and M2 need equal fingers")
    if inv1 != 1 or inv2 < 3:
        raise ValueError(f"{NAME}: the input strip is drawn for one INV1 finger and three INV2 fingers or more")
    fb3 = {"top": FINGERS["MFB3P"], "bottom": FINGERS["MFB3N"]}

    probe = Cell(NAME, 1, t)
    pitch, span = probe.finger_pitch(), probe.fingers_width
    tie, space = t.tie_width, r["Act.b"]
    feed_width = 2 * r["M1.c1"] + 2 * r["Cnt.a"] + r["Cnt.b"] + VIA_GAP + r["V1.a"]

    # x plan from the first tie's left edge
    x_input = tie + space
    x_core = x_input + span(inv1 + inv2) + space
    (_, _, _, top_end), (_, _, _, bottom_end) = plan_core(probe, x_core)
    x_fb3 = max(top_end, bottom_end) + space

    # a drain column of FB3 at its right end stands too near the output bars' feeds in the next tie
    # column for the least space, so the tie moves right
    feed_reach = (feed_width - tie) / 2 + r["M1.b"] - space - r["Cnt.c"]
    beside = feed_reach if any(count % 2 == 0 for count in fb3.values()) else 0.0
    ties = [0.0, snap(x_fb3 + span(max(fb3.values())) + space + max(0.0, beside))]
    x_output = ties[1] + tie + space
    ties.append(x_output + span(FINGERS["M1"]) + space)
    content = ties[-1] + tie
    reach = min(r["LU.a"], r["LU.b"])
    if any(right - left - tie > 2 * reach for left, right in zip(ties, ties[1:])):
        raise ValueError(f"{NAME}: a run of devices lies beyond the reach of LU.a or LU.b from every tie")

    # margins as the dual-path buffer has them: pSD beside the end ties' holes, room for the far feeds
    hole = r["pSD.d1"]
    overhang = r["M1.e"] + feed_width - r["Act.b"] - r["Cnt.c"] - tie
    least = max(t.activ_margin, r["pSD.a"] + hole, overhang + r["M1.b"] / 2)
    cell = Cell(NAME, math.ceil((content + 2 * least) / t.site_width - 1e-9), t)
    margin = math.floor((cell.width - content) / 2 / GRID + 1e-9) * GRID
    cell.frame(psd=False)

    strap = r["Cnt.a"] / 2
    half_cut = r["Cnt.a"] / 2
    endcap = r["M1.c1"]
    land = half_cut + endcap
    poly_half = half_cut + r["Cnt.d"]
    gap = Gap(cell)
    lower, channel, upper, middle = gap.lower, gap.channel, gap.upper, gap.middle
    low_mid = (lower[0] + lower[1]) / 2
    high_feed = p_low - r["M1.b"] - via_height(r)
    low_via = lower[0] + via_height(r) / 2
    bar = (n_high + r["Gat.d"], p_low - r["Gat.d"])
    split = (bar[0] + bar[1]) / 2
    lower_poly = (bar[0], snap(split - r["Gat.b"] / 2))
    upper_poly = (snap(split + r["Gat.b"] / 2), bar[1])

    def gate_contact(xc, y_low, via):
        """One contact on a single finger's gate at xc and a Via1 beside it."""
        width = 2 * endcap + r["Cnt.a"] + VIA_GAP + r["V1.a"]
        shift = width / 2 - endcap - half_cut
        return cell.gate_feed(xc + (shift if via == "right" else -shift), y_low, contacts=1, via=via)

    # ties
    inset = r["Cnt.c"]
    recess = inset - r["M1.c1"]
    grow = r["pSD.c1"]
    holes = []
    for left in ties:
        x1, x2 = margin + left, margin + left + tie
        cell.box("Activ", x1, n_low, x2, n_high)
        cell.box("pSD", x1 - grow, n_low - grow, x2 + grow, n_high + grow)
        cell.contact_grid(x1 + inset, n_low + inset, x2 - inset, n_high - inset)
        cell.box("Metal1", x1 + inset, 0, x2 - inset, n_high - recess)
        cell.box("Activ", x1, p_low, x2, p_high)
        cell.contact_grid(x1 + inset, p_low + inset, x2 - inset, p_high - inset)
        cell.box("Metal1", x1 + inset, p_low + recess, x2 - inset, t.height)
        holes.append((x1 - hole, x2 + hole))

    # pSD band with a hole over each NWell tie
    start = -t.psd_side
    for x1, x2 in holes:
        cell.box("pSD", start, t.psd_edge, x1, t.psd_top)
        cell.box("pSD", x1, t.psd_edge, x2, p_low - hole)
        cell.box("pSD", x1, p_high + hole, x2, t.psd_top)
        start = x2
    cell.box("pSD", start, t.psd_edge, cell.width + t.psd_side, t.psd_top)

    # input strip: D1 S D2 S D2, and the A pin
    xa = margin + x_input
    cell.nmos(xa, t.wn, inv1 + inv2)
    cell.pmos(xa, t.wp, inv1 + inv2)
    d2 = gap.input_strip(xa, inv2)

    # N1 leaves INV2's last drain, widened across the gap, on Metal2
    cell.box("Metal1", d2[-1] - via_side_x(r), n_high, d2[-1] + via_side_x(r), p_low)
    n1_start = (d2[-1], low_via)
    cell.via1(*n1_start)

    # core devices
    top_plan, bottom_plan = plan_core(cell, margin + x_core)
    top_devices, top_fingers, top_columns, _ = top_plan
    bottom_devices, bottom_fingers, bottom_columns, _ = bottom_plan
    for name, origin, count in top_devices:
        cell.pmos(origin, t.wp, count)
    for name, origin, count in bottom_devices:
        cell.nmos(origin, t.wn, count)
    top_net = dict(top_columns)
    bottom_net = dict(bottom_columns)

    def columns(band, net):
        found = top_columns if band == "top" else bottom_columns
        return [xc for xc, name in found if name == net]

    # core gate poly: each net's top fingers hang on a bar in the upper half of the gap and its bottom
    # fingers on one in the lower half; the two halves of a net join where their bars overlap
    top_hulls, bottom_hulls = hulls(top_fingers), hulls(bottom_fingers)
    for band_hulls in (top_hulls, bottom_hulls):
        ordered = sorted(band_hulls.values())
        if any(b[0] - a[1] < r["Gat.b"] - 1e-9 for a, b in zip(ordered, ordered[1:])):
            raise ValueError(f"{NAME}: the gates of two nets interleave in one band of the core")
    joins = {}
    for net in sorted(set(top_hulls) & set(bottom_hulls)):
        above, below = top_hulls[net], bottom_hulls[net]
        if min(above[1], below[1]) - max(above[0], below[0]) < t.gate_length - 1e-9:
            below = spread(below, net, bottom_hulls, above, r["Gat.b"])
            bottom_hulls[net] = below
        if min(above[1], below[1]) - max(above[0], below[0]) < t.gate_length - 1e-9:
            above = spread(above, net, top_hulls, below, r["Gat.b"])
            top_hulls[net] = above
        joins[net] = (max(above[0], below[0]), min(above[1], below[1]))
        if joins[net][1] - joins[net][0] < t.gate_length - 1e-9:
            raise ValueError(f"{NAME}: the top and bottom gates of {net} do not overlap")
    for left, right, net in top_fingers:
        cell.box("GatPoly", left, upper_poly[0], right, p_low)
    for left, right, net in bottom_fingers:
        cell.box("GatPoly", left, n_high, right, lower_poly[1])
    for low, high in top_hulls.values():
        cell.box("GatPoly", low, upper_poly[0], high, upper_poly[1])
    for low, high in bottom_hulls.values():
        cell.box("GatPoly", low, lower_poly[0], high, lower_poly[1])
    for low, high in joins.values():
        cell.box("GatPoly", low, lower_poly[1], high, upper_poly[0])

    # core sources to the rails
    for xc in columns("top", "VDD"):
        gap.to_rail(xc, "top")
    for xc in columns("bottom", "VSS"):
        gap.to_rail(xc, "bottom")

    # N3: drain columns that stand over each other cross the gap, the others reach the lower bar,
    # and the top ones rise to Metal2 over the PMOS band
    n3_top, n3_bottom = columns("top", "N3"), columns("bottom", "N3")
    crossing = [xc for xc in n3_top if bottom_net.get(xc) == "N3"]
    if len(crossing) < 2:
        raise ValueError(f"{NAME}: the F2 feed needs two N3 columns of the NOR's PMOS over N3 columns of its NMOS")
    for xc in crossing:
        gap.full(xc)
    for xc in n3_bottom:
        if xc not in crossing:
            gap.stub(xc, "bottom")
    n3_bar = (min(n3_bottom) - strap, lower[0], max(n3_bottom) + strap, lower[1])
    cell.box("Metal1", *n3_bar)
    cell.label("N3", (n3_bar[0] + n3_bar[2]) / 2, low_mid)
    for xc in n3_top:
        cell.column_via(xc, M2_N3)
    for xc in n3_top:
        if xc not in crossing:
            raise ValueError(f"{NAME}: an N3 column of the NOR's PMOS has no NMOS column under it")

    # inner nodes on Metal2 over their band
    for band, net, yc in (("top", "y", M2_Y), ("bottom", "x", M2_X)):
        found = columns(band, net)
        for xc in found:
            cell.column_via(xc, yc, lying=band == "bottom")
        cell.metal2_horizontal(min(found), max(found), yc)

    # N2: the top drains reach the upper bar, the bottom ones rise to it and drop to Metal2
    n2_top, n2_bottom = columns("top", "N2"), columns("bottom", "N2")
    if len(n2_bottom) < 2:
        raise ValueError(f"{NAME}: the F3 feed needs two N2 columns of the NAND's NMOS")
    for xc in n2_top:
        gap.stub(xc, "top")
    for xc in n2_bottom:
        cell.box("Metal1", xc - strap, n_high, xc + strap, upper[1])
        cell.column_via(xc, M2_N2, lying=True)
    n2_bar = (min(n2_top + n2_bottom) - strap, upper[0], max(n2_top + n2_bottom) + strap, upper[1])
    cell.box("Metal1", *n2_bar)
    cell.label("N2", (n2_bar[0] + n2_bar[2]) / 2, gap.high_mid)
    if min(n2_bottom) - strap - r["M1.b"] < n3_bar[2] + 1e-9:
        raise ValueError(f"{NAME}: the NAND's NMOS drains come before the end of the N3 bar")

    # F2 between the first two N3 crossings, on the upper half of the NOR's PMOS gates
    f2_room = (crossing[0] + strap + r["M1.b"], crossing[1] - strap - r["M1.b"])
    f2_x = (f2_room[0] + f2_room[1]) / 2
    f2_feed, f2_via = cell.gate_feed(f2_x, high_feed, via="right")
    if f2_feed[0] < f2_room[0] - 1e-9 or f2_feed[2] > f2_room[1] + 1e-9:
        raise ValueError(f"{NAME}: the F2 feed does not fit between the N3 columns")
    if not top_hulls["F2"][0] + poly_half <= f2_x <= top_hulls["F2"][1] - poly_half:
        raise ValueError(f"{NAME}: the F2 feed misses the F2 bar")
    cell.label("F2", f2_feed[0] + land, (f2_feed[1] + f2_feed[3]) / 2)

    # N1: two contacts at every other column over the joined bar, on a channel that drops at its
    # left end to a Via1 on the lower level, clear of the N3 bar
    n1_low, n1_high = joins["N1"]
    n1_left = max(n3_bar[2] + r["M1.b"], n1_low)
    n1_right = min(min(n2_bottom) - strap - r["M1.b"], n1_high)
    pad = r["Cnt.a"] + r["Cnt.b"] / 2 + r["Cnt.d"]
    extent = r["Cnt.a"] + r["Cnt.b"] / 2 + endcap
    feeds = [xc for xc, _ in top_columns if n1_low + pad <= xc <= n1_high - pad
             and xc - extent >= crossing[-1] + strap + r["M1.b"] - 1e-9 and xc + extent <= n1_right + 1e-9][::2]
    if len(feeds) < 2:
        raise ValueError(f"{NAME}: the N1 bar has room for {len(feeds)} feeds")
    ends = []
    for xc in feeds:
        x1, _, x2, _ = cell.poly_feed(xc, middle, columns=2)
        ends += [x1 - endcap, x2 + endcap]
    n1_via = (snap(n1_left + via_end_x(r)), low_via)
    cell.box("Metal1", n1_left, lower[0], n1_left + 2 * via_end_x(r), channel[1])
    cell.via1(*n1_via, vertical=False)
    cell.box("Metal1", min(ends + [n1_left]), channel[0], max(ends + [n1_left + 2 * via_end_x(r)]), channel[1])
    if min(ends) < crossing[-1] + strap + r["M1.b"] - 1e-9 or max(ends) > n1_right + 1e-9:
        raise ValueError(f"{NAME}: the N1 channel runs into the N3 or N2 columns")
    cell.metal2_horizontal(n1_start[0], n1_via[0], low_via)
    cell.label("N1", (ends[0] + ends[-1]) / 2, middle)

    # F3 between the NAND's NMOS drains, on the lower half of its gates
    f3_room = (n2_bottom[0] + strap + r["M1.b"], n2_bottom[1] - strap - r["M1.b"])
    f3_x = (f3_room[0] + f3_room[1]) / 2
    f3_feed, f3_via = cell.gate_feed(f3_x, lower[0], via="right")
    if f3_feed[0] < f3_room[0] - 1e-9 or f3_feed[2] > f3_room[1] + 1e-9:
        raise ValueError(f"{NAME}: the F3 feed does not fit between the NAND's NMOS drains")
    if not bottom_hulls["F3"][0] + poly_half <= f3_x <= bottom_hulls["F3"][1] - poly_half:
        raise ValueError(f"{NAME}: the F3 feed misses the F3 bar")
    cell.label("F3", f3_feed[0] + land, (f3_feed[1] + f3_feed[3]) / 2)

    # FB2 ends the core with F2 on its right, across the gap at the upper level, and takes N2 from
    # below on a contact left of it
    f2_top, f2_bottom = columns("top", "F2"), columns("bottom", "F2")
    for xc in f2_top:
        gap.stub(xc, "top")
    for xc in f2_bottom:
        cell.box("Metal1", xc - strap, n_high, xc + strap, upper[1])
    cell.box("Metal1", min(f2_top + f2_bottom) - strap, upper[0], max(f2_top + f2_bottom) + strap, upper[1])
    drains = {"F2": f2_top[0]}
    fb2_low, fb2_high = bottom_hulls["N2"]
    fb2_x = snap(min((fb2_low + fb2_high) / 2, min(f2_bottom) - strap - r["M1.b"] - endcap - half_cut))
    if fb2_x - poly_half < fb2_low - 1e-9:
        raise ValueError(f"{NAME}: FB2's gate contact does not fit beside its F2 column")
    _, fb2_via = gate_contact(fb2_x, lower[0], "left")

    # FB3 with F3 on its left, across the gap, and N3 from above on a contact right of its first gate.
    # Its F3 columns join on the lower level.
    origin = margin + x_fb3
    cell.nmos(origin, t.wn, fb3["bottom"])
    cell.pmos(origin, t.wp, fb3["top"])
    fb3_gates = [cell.gate(origin, j) for j in range(max(fb3.values()))]
    for j, (left, right) in enumerate(fb3_gates):
        cell.box("GatPoly", left, n_high if j < fb3["bottom"] else bar[0], right, p_low if j < fb3["top"] else bar[1])
    cell.box("GatPoly", fb3_gates[0][0], bar[0], fb3_gates[-1][1], bar[1])
    f3_columns = []
    for j in range(max(fb3.values()) + 1):
        xc = cell.column_centre(origin, j)
        inside = [band for band, count in fb3.items() if j <= count]
        if j % 2:
            for band in inside:
                gap.to_rail(xc, band)
        elif len(inside) == 2:
            gap.full(xc)
            f3_columns.append(xc)
        else:
            cell.box("Metal1", xc - strap, lower[0], xc + strap, p_low if inside == ["top"] else lower[1])
            if inside == ["bottom"]:
                cell.box("Metal1", xc - strap, n_high, xc + strap, lower[1])
            f3_columns.append(xc)
    if len(f3_columns) > 1:
        cell.box("Metal1", f3_columns[0] - strap, lower[0], f3_columns[-1] + strap, lower[1])
    drains["F3"] = f3_columns[0]
    fb3_gate = sum(fb3_gates[0]) / 2
    _, fb3_via = gate_contact(fb3_gate, high_feed, "right")
    fb3_right = fb3_gates[-1][1]

    # F2 and F3 on Metal2
    cell.column_via(drains["F2"], M2_F2)
    cell.metal2_vertical(f2_via[0], f2_via[1], M2_F2)
    cell.metal2_horizontal(f2_via[0], drains["F2"], M2_F2)
    cell.column_via(drains["F3"], M2_F3, lying=True)
    cell.metal2_vertical(f3_via[0], f3_via[1], M2_F3)
    cell.metal2_horizontal(f3_via[0], drains["F3"], M2_F3)

    # output stage
    xo = margin + x_output
    cell.nmos(xo, t.wn, FINGERS["M1"])
    cell.pmos(xo, t.wp, FINGERS["M1"])
    tie_x = margin + ties[1] + tie / 2
    n2_tie, n2_tie_via = cell.gate_feed(tie_x, high_feed, via="right")
    n3_tie, n3_tie_via = cell.gate_feed(tie_x, lower[0], via="left")
    output_gates = [cell.gate(xo, j) for j in range(FINGERS["M1"])]
    n3_poly = (bar[0], snap(split - r["Gat.b"] / 2))
    n2_poly = (snap(split + r["Gat.b"] / 2), bar[1])
    poly_left = min(n2_tie[0], n3_tie[0]) + endcap - r["Cnt.d"]
    if poly_left - fb3_right < r["Gat.b"] - 1e-9:
        raise ValueError(f"{NAME}: FB3's gate comes too near the output bars")
    cell.box("GatPoly", poly_left, n2_poly[0], output_gates[-1][1], n2_poly[1])
    cell.box("GatPoly", poly_left, n3_poly[0], output_gates[-1][1], n3_poly[1])
    for left, right in output_gates:
        cell.box("GatPoly", left, n2_poly[0], right, p_low)
        cell.box("GatPoly", left, n_high, right, n3_poly[1])

    out = [cell.column_centre(xo, j) for j in range(FINGERS["M1"] + 1)]
    for xc in out[0::2]:
        gap.to_rail(xc, "top")
        gap.to_rail(xc, "bottom")
    for xc in out[1::2]:
        gap.full(xc)
    y_bar = (out[1] - strap, n_high + r["M1.b"], out[-1 if FINGERS["M1"] % 2 else -2] + strap, p_low - r["M1.b"])
    cell.box("Metal1", *y_bar)
    cell.pin("Y", *y_bar)

    # far ends of the output bars in the last tie column
    end_x = snap(max(margin + ties[-1] + tie / 2, y_bar[2] + r["M1.e"] + feed_width / 2))
    n2_end, n2_end_via = cell.gate_feed(end_x, high_feed, via="right")
    n3_end, n3_end_via = cell.gate_feed(end_x, lower[0], via="left")
    if min(n2_end[0], n3_end[0]) - y_bar[2] < r["M1.e"] - 1e-9:
        raise ValueError(f"{NAME}: the far feeds of the output bars come too near the Y bar")
    if cell.width - max(n2_end[2], n3_end[2]) < r["M1.b"] / 2 - 1e-9:
        raise ValueError(f"{NAME}: the far feeds of the output bars come too near the cell's edge")
    poly_right = max(n2_end[2], n3_end[2]) - endcap + r["Cnt.d"]
    cell.box("GatPoly", output_gates[-1][1], n2_poly[0], poly_right, n2_poly[1])
    cell.box("GatPoly", output_gates[-1][1], n3_poly[0], poly_right, n3_poly[1])

    # N2 under the core and the output stage, N3 over them
    if M2_N3 - M2_Y < M2_WIDTH + M2_SPACE - 1e-9 or M2_Y - M2_F2 < M2_WIDTH + M2_SPACE - 1e-9:
        raise ValueError(f"{NAME}: the Metal2 tracks over the PMOS band come too close")
    n2_drops = [fb2_via, n2_tie_via, n2_end_via]
    cell.metal2_horizontal(min(n2_bottom), max(v[0] for v in n2_drops), M2_N2)
    for xc, yc in n2_drops:
        cell.metal2_vertical(xc, yc, M2_N2)
    n3_drops = [fb3_via, n3_tie_via, n3_end_via]
    cell.metal2_horizontal(min(n3_top), max(v[0] for v in n3_drops), M2_N3)
    for xc, yc in n3_drops:
        cell.metal2_vertical(xc, yc, M2_N3)
    return cell


if __name__ == "__main__":
    main(build)
