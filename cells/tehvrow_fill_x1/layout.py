from tehvrow.layout import Cell, main


def build(t):
    cell = Cell("tehvrow_fill_x1", 1, t)
    cell.frame()
    return cell


if __name__ == "__main__":
    main(build)
