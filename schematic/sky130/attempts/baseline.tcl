# the cell as drawn
