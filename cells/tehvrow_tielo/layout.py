from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_tielo", 3, t)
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

    # gate bridge, contacted on the middle site at Metal1 track 5 and strapped to the PMOS drain
    across, along = cell.via_landing()
    columns = t.m2_tracks(cell.width)
    tracks = t.m1_tracks()
    xg, yg = columns[1], tracks[5]
    landing = r["Cnt.a"] / 2 + r["M1.c1"]
    cell.box("GatPoly", gate[0], n_high, gate[1], p_low)
    cell.poly_contact(xg, yg)
    cell.box("Metal1", xg - landing, yg - landing, drain[1], yg + landing)
    cell.box("Metal1", drain[0], yg - landing, drain[1], p_high)

    # output strap on the NMOS drain, up to Metal1 track 3 and wide enough for a Via1 on the last
    # site's Metal2 track
    y = (drain[0], n_low, columns[2] + across, tracks[3] + along)
    cell.box("Metal1", *y)
    cell.pin("Y", *y)
    return cell


if __name__ == "__main__":
    main(build)
