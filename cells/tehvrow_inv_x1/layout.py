from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_inv_x1", 3, t)
    cell.frame()
    r = t.rules
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band

    # one finger each, Activ centred in three sites
    x = (cell.width - cell.finger_width()) / 2
    source, gate, drain = cell.finger(x)
    cell.nmos(x, t.wn)
    cell.pmos(x, t.wp)

    # sources to the rails
    cell.box("Metal1", source[0], 0, source[1], n_high)
    cell.box("Metal1", source[0], p_low, source[1], t.height)

    # gate bridge, and the input landing on the middle site's Metal2 track and Metal1 track 4
    across, along = cell.via_landing()
    columns = t.m2_tracks(cell.width)
    xa, ya = columns[1], t.m1_tracks()[4]
    cell.box("GatPoly", gate[0], n_high, gate[1], p_low)
    cell.poly_contact(xa, ya)
    a = (xa - along, n_high + r["M1.b"], xa + along, p_low - r["M1.b"])
    cell.box("Metal1", *a)
    cell.pin("A", *a)

    # output strap, wide enough for a Via1 on the last site's Metal2 track
    y = (drain[0], n_low, columns[2] + across, p_high)
    cell.box("Metal1", *y)
    cell.pin("Y", *y)
    return cell


if __name__ == "__main__":
    main(build)
