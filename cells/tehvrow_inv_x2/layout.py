from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_inv_x2", 5, t)
    cell.frame()
    cell.inverter(2)
    return cell


if __name__ == "__main__":
    main(build)
