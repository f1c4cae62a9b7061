"""Stages 1 and 2 share a source column, and so do stages 3 and 4, so that the 40 fingers fit in
the gap between two tap columns. Stage 2's output reaches stage 3 through a Metal1 channel in the
middle of the gap, over stage 3's poly bar, with two contacts at each of its source columns; the
drain columns that it crosses are split into a lower and an upper bar. Stage 3's output drops to a
Metal2 strap over the NMOS band, which rises into notches of the Y bar to feed stage 4's bar at
several source columns. Stages 3 and 4 have bars as tall as the gap allows."""
from tehvrow.layout import M2_ENCLOSURE, M2_ENDCAP, M2_WIDTH, Cell, Gap, main

STAGES = (1, 3, 9, 27)

# source column of strip B where stage 4's bar is fed a second time, about two thirds along it
STAGE4_FEED = 27

# the Y bridge is sized for the output current at the fast corner, 2 mA/um of Metal2 and 0.4 mA a Via1
BRIDGE_WIDTH = 0.42
V1_SPACE = 0.22
M2_WIDE_SPACE = 0.22


def build(t):
    r = t.rules
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    cell = Cell("tehvrow_buf_tp", t.sites(t.tap_gap), t)
    cell.frame()
    pitch = cell.finger_pitch()
    half_cut = r["Cnt.a"] / 2
    endcap = r["M1.c1"]

    # two strips: stages 1 and 2 (4 fingers), stages 3 and 4 (36 fingers)
    strip_a = cell.fingers_width(STAGES[0] + STAGES[1])
    strip_b = cell.fingers_width(STAGES[2] + STAGES[3])
    margin = round((cell.width - strip_a - r["Act.b"] - strip_b) / 2 / 0.005) * 0.005
    if margin < t.activ_margin - 1e-9:
        raise ValueError(f"{cell.name}: the strips leave {margin} um to the cell's side, less than "
                         f"the template's {t.activ_margin}")
    xa = margin
    xb = xa + strip_a + r["Act.b"]
    origins = [xa, xa + STAGES[0] * pitch, xb, xb + STAGES[2] * pitch]
    for x, units in zip(origins, STAGES):
        cell.nmos(x, t.wn, units)
        cell.pmos(x, t.wp, units)

    # columns of each strip: stage 1 is mirrored, its drain left and its source shared with stage 2
    #   strip A: D1 S D2 S D2        strip B: D3 S D3 ... D3 S D4 S ... D4
    drains = {
        1: [cell.column_centre(xa, 0)],
        2: [cell.column_centre(xa, 2), cell.column_centre(xa, 4)],
        3: [cell.column_centre(xb, j) for j in range(0, 9, 2)],
        4: [cell.column_centre(xb, j) for j in range(10, 37, 2)],
    }
    sources = [cell.column_centre(xa, j) for j in (1, 3)] + [cell.column_centre(xb, j) for j in range(1, 37, 2)]
    gates = {
        1: [cell.gate(xa, 0)],
        2: [cell.gate(xa, j) for j in range(1, 4)],
        3: [cell.gate(xb, j) for j in range(0, 9)],
        4: [cell.gate(xb, j) for j in range(9, 36)],
    }
    # stage 2 feeds its bar at the second source column; stage 3's drains are split, but the last,
    # so that stage 2's channel runs over stage 3's bar
    contact_x = {2: cell.column_centre(xa, 3)}
    split = {2: drains[2][0]}
    split_columns = set(drains[3][:-1]) | set(split.values())

    strap = r["Cnt.a"] / 2        # half width of a drain or source strap, as the PCell's columns
    gap = Gap(cell)
    lower, channel, upper, middle = gap.lower, gap.channel, gap.upper, gap.middle
    poly_half = half_cut + r["Cnt.d"]
    bar = (n_high + r["Gat.d"], p_low - r["Gat.d"])

    # sources to the rails
    for x in sources:
        cell.box("Metal1", x - strap, 0, x + strap, n_low)
        cell.box("Metal1", x - strap, p_high, x + strap, t.height)

    # gates: each finger's NMOS and PMOS poly joined across the gap, each stage's fingers by a bar
    for stage, spans in gates.items():
        for left, right in spans:
            cell.box("GatPoly", left, n_high, right, p_low)
    cell.box("GatPoly", gates[2][0][0], middle - poly_half, gates[2][-1][1], middle + poly_half)
    cell.poly_contact(contact_x[2], middle)
    for stage in (3, 4):
        cell.box("GatPoly", gates[stage][0][0], bar[0], gates[stage][-1][1], bar[1])

    # drains: split columns reach the lower and upper bars, the others cross the gap
    for stage, columns in drains.items():
        for x in columns:
            if x in split_columns:
                cell.box("Metal1", x - strap, n_high, x + strap, lower[1])
                cell.box("Metal1", x - strap, upper[0], x + strap, p_low)
            elif stage != 4:
                cell.box("Metal1", x - strap, n_high, x + strap, p_low)
        if stage in (2, 3):
            cell.box("Metal1", columns[0] - strap, lower[0], columns[-1] + strap, lower[1])
            cell.box("Metal1", columns[0] - strap, upper[0], columns[-1] + strap, upper[1])

    # stage 3: two contacts at each source column under stage 2's channel
    land = half_cut + endcap
    feeds3 = [cell.column_centre(xb, j) for j in range(1, 9, 2)]
    reach = 0.0
    for x in feeds3:
        x1, _, x2, _ = cell.poly_feed(x, middle, columns=2)
        reach = x2 + endcap
    cell.box("Metal1", drains[2][-1] - strap, channel[0], reach, channel[1])

    # stage 3's output: its last drain widened across the gap to hold a Via1, and a Metal2 strap over
    # the NMOS band
    out3 = drains[3][-1]
    via_half = r["V1.a"] / 2 + r["V1.c"]
    cell.box("Metal1", out3 - via_half, n_high, out3 + via_half, p_low)
    cell.via1(out3, middle)
    m2_half = M2_WIDTH / 2
    y_strap = (n_low + n_high) / 2

    # stage 4, first feed: two contacts on its first gate, reached from stage 3's last drain in Metal1
    first = gates[4][0]
    x_first = (first[0] + first[1]) / 2
    x1, y1, x2, y2 = cell.poly_feed(x_first, (bar[0] + bar[1]) / 2, columns=1, rows=2)
    cell.box("Metal1", x1, y1 - endcap, x2, y2 + endcap)
    cell.box("Metal1", out3, channel[0], x2, channel[1])

    # the Y bar, cut at the second feed's source column and bridged over it in Metal2
    x4 = drains[4]
    feed = cell.column_centre(xb, STAGE4_FEED)
    left, right = cell.column_centre(xb, STAGE4_FEED - 1), cell.column_centre(xb, STAGE4_FEED + 1)
    if not {STAGE4_FEED - 1, STAGE4_FEED + 1} <= set(range(10, 37, 2)):
        raise ValueError(f"{cell.name}: column {STAGE4_FEED} of strip B does not stand between two drains of stage 4")
    y_bar = (n_high + r["M1.b"], p_low - r["M1.b"])
    cell.box("Metal1", x4[0] - strap, y_bar[0], left + strap, y_bar[1])
    cell.box("Metal1", right - strap, y_bar[0], x4[-1] + strap, y_bar[1])
    for x in x4:
        cell.box("Metal1", x - strap, n_high, x + strap, p_low)
    cell.pin("Y", x4[0] - strap, y_bar[0], left + strap, y_bar[1])
    cell.pin("Y", right - strap, y_bar[0], x4[-1] + strap, y_bar[1])

    # second feed: two contacts and a Via1 at the bottom of the cut, fed from the strap
    landing, via = cell.gate_feed(feed, lower[0])
    if landing[0] - (left + strap) < r["M1.e"] - 1e-9 or (right - strap) - landing[2] < r["M1.e"] - 1e-9:
        raise ValueError(f"{cell.name}: the second feed of stage 4 comes too near the Y bar")
    cell.box("Metal2", out3 - m2_half, y_strap - m2_half, out3 + m2_half, middle)
    cell.box("Metal2", out3 - m2_half, y_strap - m2_half, via[0] + m2_half, y_strap + m2_half)
    cell.box("Metal2", via[0] - m2_half, y_strap - m2_half, via[0] + m2_half, via[1])

    # the bridge: two Via1 on each side, high in the gap, clear of the feed's Via1
    cut = r["V1.a"] / 2
    bridge_low = via[1] + cut + M2_ENDCAP + M2_WIDE_SPACE
    y_bridge_via = bridge_low + M2_ENCLOSURE + cut
    if y_bridge_via + cut + r["V1.c"] > y_bar[1] + 1e-9:
        raise ValueError(f"{cell.name}: the bridge's Via1 do not fit under the top of the Y bar")
    bridge_vias = [left + strap - r["V1.c"] - cut - k * (r["V1.a"] + V1_SPACE) for k in range(2)] + \
        [right - strap + r["V1.c"] + cut + k * (r["V1.a"] + V1_SPACE) for k in range(2)]
    for x in bridge_vias:
        cell.box("Via1", x - cut, y_bridge_via - cut, x + cut, y_bridge_via + cut)
    cell.box("Metal2", min(bridge_vias) - cut - M2_ENDCAP, bridge_low,
             max(bridge_vias) + cut + M2_ENDCAP, bridge_low + BRIDGE_WIDTH)

    # input: a contact on stage 1's gate, centred on the Metal1 track nearest the upper bar, and a
    # landing that holds a Via1 on that track
    across, along = cell.via_landing()
    track = min(t.m1_tracks(), key=lambda y: abs(y - (upper[0] + upper[1]) / 2))
    a_low, a_high = track - across, track + across
    if a_high + r["M1.b"] > p_low + 1e-9:
        raise ValueError(f"{cell.name}: the input landing on the track at {track} um comes too near the PMOS band")
    g_left, g_right = gates[1][0]
    cell.poly_contact((g_left + g_right) / 2, track)

    # stage 1's channel runs under the input, dropped to keep its space, and rises to the channel
    # level once past the input; the dropped part ends a space short of stage 2's lower bar
    drop = (a_low - r["M1.b"] - r["M1.a"], a_low - r["M1.b"])
    drop_end = split[2] - strap - r["M1.b"]
    rise_start = drop_end - r["M1.a"]
    a = (drains[1][0] + strap + r["M1.b"], a_low, rise_start - r["M1.b"], a_high)
    cell.box("Metal1", drains[1][0] - strap, drop[0], drop_end, drop[1])
    cell.box("Metal1", rise_start, channel[0], contact_x[2] + land, channel[1])
    cell.box("Metal1", *a)
    cell.pin("A", *a)
    return cell


if __name__ == "__main__":
    main(build)
