"""Stages 1 and 2 share a source column, and so do stages 3 and 4, so that the 40 fingers fit in
the gap between two tap columns. Each stage's output reaches the next stage's poly contact through
a Metal1 channel in the middle of the gap; where it crosses a drain column, that column is split
into a lower and an upper bar."""
from tehvrow.layout import Cell, main

STAGES = (1, 3, 9, 27)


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

    def col(strip, j):
        left, right = cell.column(strip, j)
        return (left + right) / 2

    # columns of each strip: stage 1 is mirrored, its drain left and its source shared with stage 2
    #   strip A: D1 S D2 S D2        strip B: D3 S D3 ... D3 S D4 S ... D4
    drains = {
        1: [col(xa, 0)],
        2: [col(xa, 2), col(xa, 4)],
        3: [col(xb, j) for j in range(0, 9, 2)],
        4: [col(xb, j) for j in range(10, 37, 2)],
    }
    sources = [col(xa, 1), col(xa, 3)] + [col(xb, j) for j in range(1, 37, 2)]
    gates = {
        1: [cell.gate(xa, 0)],
        2: [cell.gate(xa, j) for j in range(1, 4)],
        3: [cell.gate(xb, j) for j in range(0, 9)],
        4: [cell.gate(xb, j) for j in range(9, 36)],
    }
    # the contact of each stage's gate bar: stage 1's is the input; the others sit over the
    # second source column of their stage, past the first drain column
    contact_x = {2: col(xa, 3), 3: col(xb, 1), 4: col(xb, 11)}
    # the first drain column of stages 2, 3 and 4 is split: the channel passes through it
    split = {2: drains[2][0], 3: drains[3][0], 4: drains[4][0]}

    strap = r["Cnt.a"] / 2        # half width of a drain or source strap, as the PCell's columns
    lower = (n_high + r["M1.b"], n_high + r["M1.b"] + r["M1.a"])
    channel = (lower[1] + r["M1.b"], lower[1] + r["M1.b"] + r["M1.a"])
    upper = (channel[1] + r["M1.b"], channel[1] + r["M1.b"] + r["M1.a"])
    if upper[1] + r["M1.b"] > p_low + 1e-9:
        raise ValueError(f"{cell.name}: three Metal1 levels do not fit between the bands")
    middle = (channel[0] + channel[1]) / 2
    poly_half = half_cut + r["Cnt.d"]

    # sources to the rails
    for x in sources:
        cell.box("Metal1", x - strap, 0, x + strap, n_low)
        cell.box("Metal1", x - strap, p_high, x + strap, t.height)

    # gates: each finger's NMOS and PMOS poly joined across the gap, each stage's fingers by a bar
    for stage, spans in gates.items():
        for left, right in spans:
            cell.box("GatPoly", left, n_high, right, p_low)
        if stage > 1:
            cell.box("GatPoly", spans[0][0], middle - poly_half, spans[-1][1], middle + poly_half)
            cell.poly_contact(contact_x[stage], middle)

    # drains: split columns reach the lower and upper bars, the others cross the gap
    for stage, columns in drains.items():
        for x in columns:
            if x == split.get(stage):
                cell.box("Metal1", x - strap, n_high, x + strap, lower[1])
                cell.box("Metal1", x - strap, upper[0], x + strap, p_low)
            else:
                cell.box("Metal1", x - strap, n_high, x + strap, p_low)
        if stage in (2, 3):
            cell.box("Metal1", columns[0] - strap, lower[0], columns[-1] + strap, lower[1])
            cell.box("Metal1", columns[0] - strap, upper[0], columns[-1] + strap, upper[1])

    # stage 4: the split column's bars reach the next drain, and the drains from there on join in Y
    x4 = drains[4]
    cell.box("Metal1", x4[0] - strap, lower[0], x4[1] + strap, lower[1])
    cell.box("Metal1", x4[0] - strap, upper[0], x4[1] + strap, upper[1])
    y_bar = (x4[1] - strap, n_high + r["M1.b"], x4[-1] + strap, p_low - r["M1.b"])
    cell.box("Metal1", *y_bar)
    cell.pin("Y", *y_bar)

    # channels: each stage's last drain to the next stage's contact
    land = half_cut + endcap
    for stage in (3, 4):
        start = drains[stage - 1][-1]
        cell.box("Metal1", start - strap, channel[0], contact_x[stage] + land, channel[1])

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
