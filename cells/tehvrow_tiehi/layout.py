from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_tiehi", 3, t)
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

    # gate bridge, contacted on the middle site at Metal1 track 4 and strapped to the NMOS drain
    across, _ = cell.via_landing()
    columns = t.m2_tracks(cell.width)
    xg, yg = columns[1], t.m1_tracks()[4]
    landing = r["Cnt.a"] / 2 + r["M1.c1"]
    cell.box("GatPoly", gate[0], n_high, gate[1], p_low)
    cell.poly_contact(xg, yg)
    cell.box("Metal1", xg - landing, yg - landing, drain[1], yg + landing)
    cell.box("Metal1", drain[0], n_low, drain[1], yg + landing)

    # output strap on the PMOS drain, wide enough for a Via1 on the last site's Metal2 track
    y = (drain[0], p_low, columns[2] + across, p_high)
    cell.box("Metal1", *y)
    cell.pin("Y", *y)
    return cell


if __name__ == "__main__":
    main(build)
