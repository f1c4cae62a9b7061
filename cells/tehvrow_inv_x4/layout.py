from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_inv_x4", 8, t)
    cell.frame()
    cell.inverter(4)
    return cell


if __name__ == "__main__":
    main(build)
