"""A tie column, INV1 and INV2 as in the tapered buffer, INV3 with M5 over M4 and then M3 over M6,
a tie column that holds the contacts of the output gates, M1 over M2 and a last tie column. Past
INV3 the two bands are packed apart, and a band whose run grows beyond LU.a or LU.b takes a tie of
its own before M3 or M6. Every N1 finger reaches one poly bar in the gap. N4 runs on an upper and a
lower Metal1 bar, and further right N2 and N3 run on the same two levels to the output gates.
M5's N3 columns and M4's N2 columns stand between N4 columns, so Metal2 joins them."""
import math

from tehvrow.layout import M2_SPACE, M2_WIDTH, VIA_GAP, Cell, Gap, main, snap, via_end_x, via_height, via_side_x

NAME = "tehvrow_buf_dp"

INV1 = 1
INV2 = 5
INV3 = 8
M3 = 20
M6 = 10
M4 = 13
M5 = 4
M1 = 27
M2 = 27

GRID = 0.005


def plan(t, pitch, span, extra):
    """Activ origins and tie columns in um from the first tie's left edge, and the width they take."""
    tie, space = t.tie_width, t.rules["Act.b"]
    x_inv3 = tie + space + span(INV1 + INV2) + space
    strips = {"input": tie + space, "inv3": x_inv3, "series": x_inv3 + INV3 * pitch}
    ties = {"top": [0.0], "bottom": [0.0]}
    ends = []
    for band, near, far, name in (("top", M5, M3, "M3"), ("bottom", M4, M6, "M6")):
        x = strips["series"] + span(near) + space
        if band in extra:
            ties[band].append(x)
            x += tie + space
        strips[name] = x
        ends.append(x + span(far))
    middle = max(ends) + space
    strips["output"] = middle + tie + space
    last = strips["output"] + span(M1) + space
    for band in ties:
        ties[band] += [middle, last]
    return strips, ties, last + tie


def far_runs(t, ties):
    """Bands in which two neighbouring ties stand further apart than twice the reach of LU.a and LU.b."""
    reach = min(t.rules["LU.a"], t.rules["LU.b"])
    return {band for band, lefts in ties.items()
            if any(right - left - t.tie_width > 2 * reach for left, right in zip(lefts, lefts[1:]))}


def build(t):
    r = t.rules
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    if M1 != M2:
        raise ValueError(f"{NAME}: the output's drain columns cross the gap, so M1 and M2 need equal fingers")
    if INV1 != 1 or INV2 < 3 or INV2 % 2 == 0:
        raise ValueError(f"{NAME}: the input strip is drawn for one INV1 finger and an odd count of INV2")

    # tie plan
    probe = Cell(NAME, 1, t)
    pitch, span = probe.finger_pitch(), probe.fingers_width
    extra = set()
    while True:
        strips, ties, content = plan(t, pitch, span, extra)
        if not far_runs(t, ties) - extra:
            break
        extra |= far_runs(t, ties)
    if far_runs(t, ties):
        raise ValueError(f"{NAME}: a run of devices lies beyond the reach of LU.a or LU.b from every tie")

    # the end ties leave pSD.a of pSD inside the cell beside their holes, as the tap does, and the
    # far feeds of the output bars reach past the last tie, half a Metal1 space short of the edge
    hole = r["pSD.d1"]
    feed_width = 2 * r["M1.c1"] + 2 * r["Cnt.a"] + r["Cnt.b"] + VIA_GAP + r["V1.a"]
    overhang = r["M1.e"] + feed_width - r["Act.b"] - r["Cnt.c"] - t.tie_width
    least = max(t.activ_margin, r["pSD.a"] + hole, overhang + r["M1.b"] / 2)
    cell = Cell(NAME, math.ceil((content + 2 * least) / t.site_width - 1e-9), t)
    margin = math.floor((cell.width - content) / 2 / GRID + 1e-9) * GRID
    cell.frame(psd=False)
    x = {name: margin + value for name, value in strips.items()}

    strap = r["Cnt.a"] / 2
    half_cut = r["Cnt.a"] / 2
    endcap = r["M1.c1"]
    gap = Gap(cell)
    lower, channel, upper, middle = gap.lower, gap.channel, gap.upper, gap.middle

    # ties
    inset = r["Cnt.c"]
    recess = inset - r["M1.c1"]
    grow = r["pSD.c1"]
    holes = []
    for band, lefts in ties.items():
        for left in lefts:
            x1, x2 = margin + left, margin + left + t.tie_width
            if band == "bottom":
                cell.box("Activ", x1, n_low, x2, n_high)
                cell.box("pSD", x1 - grow, n_low - grow, x2 + grow, n_high + grow)
                cell.contact_grid(x1 + inset, n_low + inset, x2 - inset, n_high - inset)
                cell.box("Metal1", x1 + inset, 0, x2 - inset, n_high - recess)
            else:
                cell.box("Activ", x1, p_low, x2, p_high)
                cell.contact_grid(x1 + inset, p_low + inset, x2 - inset, p_high - inset)
                cell.box("Metal1", x1 + inset, p_low + recess, x2 - inset, t.height)
                holes.append((x1 - hole, x2 + hole))

    # pSD band with a hole over each NWell tie
    start = -t.psd_side
    for x1, x2 in sorted(holes):
        cell.box("pSD", start, t.psd_edge, x1, t.psd_top)
        cell.box("pSD", x1, t.psd_edge, x2, p_low - hole)
        cell.box("pSD", x1, p_high + hole, x2, t.psd_top)
        start = x2
    cell.box("pSD", start, t.psd_edge, cell.width + t.psd_side, t.psd_top)

    # devices
    xa, x3, xs = x["input"], x["inv3"], x["series"]
    for origin, units in ((xa, INV1 + INV2), (x3, INV3), (x["output"], M1)):
        cell.nmos(origin, t.wn, units)
        cell.pmos(origin, t.wp, units)
    cell.pmos(xs, t.wp, M5)
    cell.nmos(xs, t.wn, M4)
    cell.pmos(x["M3"], t.wp, M3)
    cell.nmos(x["M6"], t.wn, M6)

    # input strip: D1 S D2 S D2, and the A pin
    d2 = gap.input_strip(xa, INV2)

    # INV3, ending on the shared N4 column
    inv3 = [cell.column_centre(x3, j) for j in range(INV3 + 1)]
    inv3_sources = inv3[(INV3 + 1) % 2::2]
    inv3_drains = inv3[INV3 % 2::2]
    for xc in inv3_sources:
        gap.to_rail(xc, "top")
        gap.to_rail(xc, "bottom")

    # N1: fed at INV3's first source column by two contacts under the channel from INV2's last drain,
    # and through Metal2 in the gap past M4. Drains of INV3 left of the feed are split. INV2's last
    # drain is widened across the gap to hold the Via1 of that Metal2.
    n1_contact = inv3_sources[0]
    for xc in inv3_drains:
        if xc < n1_contact:
            gap.stub(xc, "top")
            gap.stub(xc, "bottom")
        else:
            gap.full(xc)
    via_side = via_side_x(r)
    cell.box("Metal1", d2[-1] - via_side, n_high, d2[-1] + via_side, p_low)
    n1_via = (d2[-1], middle)
    cell.via1(*n1_via)
    n1_start = cell.poly_feed(n1_contact, middle, columns=2)
    cell.box("Metal1", d2[-1] - strap, channel[0], n1_start[2] + endcap, channel[1])
    cell.label("N1", (d2[-1] + n1_start[0]) / 2, middle)

    # M5 over M4
    top_n4 = [cell.column_centre(xs, j) for j in range(0, M5 + 1, 2)]
    bottom_n4 = [cell.column_centre(xs, j) for j in range(0, M4 + 1, 2)]
    n3_columns = [cell.column_centre(xs, j) for j in range(1, M5 + 1, 2)]
    n2_columns = [cell.column_centre(xs, j) for j in range(1, M4 + 1, 2)]
    for xc in top_n4[1:]:
        gap.stub(xc, "top")
    for xc in bottom_n4[1:]:
        gap.stub(xc, "bottom")
    cell.box("Metal1", inv3_drains[0] - strap, upper[0], top_n4[-1] + strap, upper[1])
    cell.box("Metal1", inv3_drains[0] - strap, lower[0], bottom_n4[-1] + strap, lower[1])
    cell.label("N4", top_n4[0], middle)

    # M3 over M6
    m3 = [cell.column_centre(x["M3"], j) for j in range(M3 + 1)]
    m6 = [cell.column_centre(x["M6"], j) for j in range(M6 + 1)]
    for xc in m3[0::2]:
        gap.to_rail(xc, "top")
    for xc in m6[0::2]:
        gap.to_rail(xc, "bottom")
    for xc in m3[1::2]:
        gap.stub(xc, "top")
    for xc in m6[1::2]:
        gap.stub(xc, "bottom")

    # output gate feeds in the tie column between M3 and M6 and the output stage: N2 above with its
    # Via1 on the right, N3 below with its Via1 on the left, so that their Metal2 never meet
    tie_x = margin + ties["top"][-2] + t.tie_width / 2
    n2_tie, n2_tie_via = cell.gate_feed(tie_x, p_low - r["M1.b"] - via_height(r), via="right")
    n3_tie, n3_tie_via = cell.gate_feed(tie_x, lower[0], via="left")
    n2_bar = (m3[1] - strap, upper[0], n2_tie[0], upper[1])
    n3_bar = (m6[1] - strap, lower[0], n3_tie[0], lower[1])
    cell.box("Metal1", *n2_bar)
    cell.box("Metal1", *n3_bar)
    cell.label("N2", (n2_bar[0] + n2_bar[2]) / 2, (upper[0] + upper[1]) / 2)
    cell.label("N3", (n3_bar[0] + n3_bar[2]) / 2, (lower[0] + lower[1]) / 2)

    # N1's second feed, just past M4's last column: two contacts in a column under a Via1 that
    # overlaps both, on Metal1 narrow enough to keep the least space to N2's bar above it
    n3_drop = (m6[1], lower[1] - via_height(r) / 2)
    n1_x = cell.column_centre(xs, M4) + strap + r["M1.b"] + endcap + half_cut
    n1_feed = cell.poly_feed(n1_x, (lower[0] + channel[1]) / 2, columns=1, rows=2)
    n1_gap = (n1_feed[0] - endcap, n1_feed[2] + endcap)
    if n1_gap[1] + r["M1.b"] > n3_drop[0] - via_end_x(r) + 1e-9:
        raise ValueError(f"{NAME}: N1's second feed comes too near the Via1 of N3 on M6's drains")
    n1_middle_via = ((n1_gap[0] + n1_gap[1]) / 2, (n1_feed[1] + n1_feed[3]) / 2)
    cell.box("Metal1", n1_gap[0], n1_feed[1], n1_gap[1], n1_feed[3])
    cell.via1(*n1_middle_via)

    # N2's Metal2 rises onto M3's drains left of that feed, where no channel runs beside the bar
    n2_rise = (max(xc for xc in m3[1::2] if xc + via_end_x(r) + r["M1.b"] <= n1_gap[0] + 1e-9),
               upper[0] + via_height(r) / 2)

    # N1 poly bar, as tall as the gap allows
    bar = (n_high + r["Gat.d"], p_low - r["Gat.d"])
    top_gates = [cell.gate(x3, j) for j in range(INV3)] + [cell.gate(xs, j) for j in range(M5)] + \
        [cell.gate(x["M3"], j) for j in range(M3)]
    bottom_gates = [cell.gate(x3, j) for j in range(INV3)] + [cell.gate(xs, j) for j in range(M4)] + \
        [cell.gate(x["M6"], j) for j in range(M6)]
    for left, right in top_gates:
        cell.box("GatPoly", left, middle, right, p_low)
    for left, right in bottom_gates:
        cell.box("GatPoly", left, n_high, right, middle)
    n1_bar_right = max(top_gates[-1][1], bottom_gates[-1][1])
    cell.box("GatPoly", n1_start[0] - r["Cnt.d"], bar[0], n1_bar_right, bar[1])

    # output bars: N2 over the upper half of the gap, N3 over the lower half, each fed at both ends
    xo = x["output"]
    output_gates = [cell.gate(xo, j) for j in range(M1)]
    split_y = (bar[0] + bar[1]) / 2
    n3_poly = (bar[0], snap(split_y - r["Gat.b"] / 2))
    n2_poly = (snap(split_y + r["Gat.b"] / 2), bar[1])
    poly_left = min(n2_tie[0], n3_tie[0]) + endcap - r["Cnt.d"]
    if poly_left - n1_bar_right < r["Gat.b"] - 1e-9:
        raise ValueError(f"{NAME}: the N1 bar comes within {poly_left - n1_bar_right:.3f} um of the output bars")
    cell.box("GatPoly", poly_left, n2_poly[0], output_gates[-1][1], n2_poly[1])
    cell.box("GatPoly", poly_left, n3_poly[0], output_gates[-1][1], n3_poly[1])
    for left, right in output_gates:
        cell.box("GatPoly", left, n2_poly[0], right, p_low)
        cell.box("GatPoly", left, n_high, right, n3_poly[1])

    # output stage: sources to the rails, drains across the gap joined by the Y bar
    out = [cell.column_centre(xo, j) for j in range(M1 + 1)]
    for xc in out[0::2]:
        gap.to_rail(xc, "top")
        gap.to_rail(xc, "bottom")
    for xc in out[1::2]:
        gap.full(xc)
    y_bar = (out[1] - strap, n_high + r["M1.b"], out[-1 if M1 % 2 else -2] + strap, p_low - r["M1.b"])
    cell.box("Metal1", *y_bar)
    cell.pin("Y", *y_bar)

    # the far ends of the output bars, fed in the last tie column, the Via1 of N2 right and of N3 left
    end_x = snap(max(margin + ties["top"][-1] + t.tie_width / 2, y_bar[2] + r["M1.e"] + feed_width / 2))
    n2_end, n2_end_via = cell.gate_feed(end_x, p_low - r["M1.b"] - via_height(r), via="right")
    n3_end, n3_end_via = cell.gate_feed(end_x, lower[0], via="left")
    if min(n2_end[0], n3_end[0]) - y_bar[2] < r["M1.e"] - 1e-9:
        raise ValueError(f"{NAME}: the far feeds of the output bars come too near the Y bar")
    if cell.width - max(n2_end[2], n3_end[2]) < r["M1.b"] / 2 - 1e-9:
        raise ValueError(f"{NAME}: the far feeds of the output bars come too near the cell's edge")
    n2_vias, n3_vias = [n2_tie_via, n2_end_via], [n3_tie_via, n3_end_via]
    poly_right = max(n2_end[2], n3_end[2]) - endcap + r["Cnt.d"]
    cell.box("GatPoly", output_gates[-1][1], n2_poly[0], poly_right, n2_poly[1])
    cell.box("GatPoly", output_gates[-1][1], n3_poly[0], poly_right, n3_poly[1])

    # metal2: N1 over the PMOS band at its middle, N3 above it, N2 over the NMOS band
    y_n1 = snap((p_low + p_high) / 2)
    y_n3 = snap(p_high - via_end_x(r))
    y_n2 = snap((n_low + n_high) / 2)
    if y_n3 - y_n1 < M2_WIDTH + M2_SPACE - 1e-9:
        raise ValueError(f"{NAME}: the Metal2 of N1 and N3 come too close over the PMOS band")

    def landing_via(xc, yc):
        cell.box("Metal1", xc - via_end_x(r), yc - via_side_x(r), xc + via_end_x(r), yc + via_side_x(r))
        cell.via1(xc, yc)

    cell.metal2_vertical(n1_via[0], n1_via[1], y_n1)
    cell.metal2_horizontal(n1_via[0], n1_middle_via[0], y_n1)
    cell.metal2_vertical(n1_middle_via[0], n1_middle_via[1], y_n1)

    # N3 and N2 each in two pieces: from M5 or M4 onto the drains of M6 or M3, and from the tie
    # column's feed along the output stage
    for columns, join, yc, feeds in ((n3_columns, n3_drop, y_n3, n3_vias), (n2_columns, n2_rise, y_n2, n2_vias)):
        for xc in columns:
            cell.column_via(xc, yc)
        landing_via(*join)
        cell.metal2_horizontal(min(columns + [join[0]]), max(columns + [join[0]]), yc)
        cell.metal2_vertical(join[0], join[1], yc)
        cell.metal2_horizontal(feeds[0][0], max(v[0] for v in feeds), yc)
        for xc, yv in feeds:
            cell.metal2_vertical(xc, yv, yc)
    return cell


if __name__ == "__main__":
    main(build)
