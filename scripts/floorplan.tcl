# Floorplan of the drawn array

# Row pitch in um; rows keep one orientation, NMOS at the bottom of a row and its well strip above
set pitch 4.2

# Row well strip of each row, from the row's bottom edge, where it crosses a tile's side edges.
# The tile's strip overhangs its side edges by 0.045 um, because its outer PMOS diffusion sits
# 0.135 um inside the edge.
set row_well {1.34 4.2}
set well_overhang 0.045

# Row nets where they cross a tile's side edges: layer and span from the row's bottom edge
set track(WLB) {metal1 3.68 3.91}
set track(NW) {metal1 2.105 2.335}
set track(VSSR) {metal1 0.37 0.60}

# The rails also cross the side edges on metal1, in every row
set track(VDD) {metal1 2.59 2.85}
set track(VSS) {metal1 0.765 0.995}

# Cell poly reaches 0.07 um below a row's bottom edge, away from the tile's side edges, so a
# block that abuts the array's bottom edge keeps 0.3 um clear of poly there
set poly_below 0.07

# Global rails, drawn by the array's assembly along its top and bottom edges
set rail_layer metal3
