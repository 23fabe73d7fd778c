def width(cell, cells, switch):
    return cell, cells, switch
