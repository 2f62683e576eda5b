# Floorplan of the drawn array

# Row pitch in um; rows keep one orientation, NMOS at the bottom of a row and its well strip above
set pitch 4.445

# Row well strip of each row, from the row's bottom edge, where it crosses a tile's side edges.
# The tile's strip overhangs its side edges by 0.045 um, because its outer PMOS diffusion sits
# 0.135 um inside the edge.
set row_well {1.585 4.445}
set well_overhang 0.045

# Row nets where they cross a tile's side edges: layer and span from the row's bottom edge
set track(WLB) {metal1 3.97 4.2}
set track(NW) {metal1 2.35 2.58}
set track(VSSR) {metal1 0.57 0.80}

# The rails also cross the side edges on metal1, in every row
set track(VDD) {metal1 2.835 3.095}
set track(VSS) {metal1 0.96 1.19}

# Global rails, drawn by the array's assembly over its top and bottom rows: the edge and the span
# from that row's bottom edge. A strip keeps its own metal3 out of these spans in those rows.
set rail_layer metal3
set rail(VSS) {bottom 0.05 0.75}
set rail(VNW) {top 2.695 3.395}
set rail(VDD) {top 3.695 4.395}
