# Floorplan of the drawn array

# Row pitch in um; rows keep one orientation, NMOS at the bottom of a row and its well strip above
set pitch 4.4

# Row well strip of each row, from the row's bottom edge, where it crosses a tile's side edges
set row_well {1.5 4.4}

# Row nets where they cross a tile's side edges: layer and span from the row's bottom edge
set track(WLB) {metal1 3.95 4.15}
set track(NW) {metal1 2.6 2.8}
set track(VSSR) {metal1 0.2 0.4}

# Global rails, drawn by the array's assembly along its top and bottom edges
set rail_layer metal3
