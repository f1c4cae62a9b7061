from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_tap", t.sites(t.tap_width), t)
    cell.frame(psd=False)
    r = t.rules
    inset = r["Cnt.c"]
    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    x1 = (cell.width - t.tie_width) / 2
    x2 = x1 + t.tie_width

    # substrate tie in the NMOS band
    grow = r["pSD.c1"]
    cell.box("Activ", x1, n_low, x2, n_high)
    cell.box("pSD", x1 - grow, n_low - grow, x2 + grow, n_high + grow)
    cell.contact_grid(x1 + inset, n_low + inset, x2 - inset, n_high - inset)

    # NWell tie in the PMOS band, in a hole of the pSD band
    cell.box("Activ", x1, p_low, x2, p_high)
    cell.contact_grid(x1 + inset, p_low + inset, x2 - inset, p_high - inset)
    hole = r["pSD.d1"]
    left, right = -t.psd_side, cell.width + t.psd_side
    cell.box("pSD", left, t.psd_edge, x1 - hole, t.psd_top)
    cell.box("pSD", x2 + hole, t.psd_edge, right, t.psd_top)
    cell.box("pSD", x1 - hole, t.psd_edge, x2 + hole, p_low - hole)
    cell.box("pSD", x1 - hole, p_high + hole, x2 + hole, t.psd_top)

    # straps to the rails, past the last contact by the Metal1 endcap
    recess = inset - r["M1.c1"]
    cell.box("Metal1", x1 + inset, 0, x2 - inset, n_high - recess)
    cell.box("Metal1", x1 + inset, p_low + recess, x2 - inset, t.height)
    return cell


if __name__ == "__main__":
    main(build)
