from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_inv_x8", 15, t)
    cell.frame()
    cell.inverter(8)
    return cell


if __name__ == "__main__":
    main(build)
