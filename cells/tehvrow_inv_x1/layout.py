from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_inv_x1", 3, t)
    cell.frame()
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    half = t.rail_width / 2

    # one finger each, Activ 1.13 um wide centred in three sites
    x = 0.155
    cell.nmos(x, t.wn)
    cell.pmos(x, t.wp)
    source = (x + 0.07, x + 0.23)
    gate = (x + 0.34, x + 0.79)
    drain = (x + 0.90, x + 1.06)

    # sources to the rails
    cell.box("Metal1", source[0], 0, source[1], n_high)
    cell.box("Metal1", source[0], p_low, source[1], t.height)

    # gate bridge and input landing on the Metal2 track of the middle site
    cell.box("GatPoly", gate[0], n_high, gate[1], p_low)
    xa = 0.72
    ya = 1.68
    cell.poly_contact(xa, ya)
    a = (xa - 0.145, n_high + 0.18, xa + 0.145, p_low - 0.18)
    cell.box("Metal1", *a)
    cell.pin("A", *a)

    # output strap, wide enough for a Via1 on the Metal2 track of the last site
    y = (drain[0], n_low, 1.305, p_high)
    cell.box("Metal1", *y)
    cell.pin("Y", *y)
    return cell


if __name__ == "__main__":
    main(build)
