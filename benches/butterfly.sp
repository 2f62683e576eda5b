pasnwell read butterfly
.include ../netlist/bitcell.sp

* supply
vvdd vdd_rail 0 {vdd}

* read conditions: wordline on, the selected row's well at VDD, both bitlines at 0
* In DC the access gates and the well draw no current, so sources stand for the row driver and the well switch.
vwlb wlb 0 0
vnw nw 0 {vdd}
vbla bla 0 0
vblb blb 0 0

* both halves of the cell with the loop broken, driven from one input
vin in 0 0
xhalfa bla wlb outa in nw vdd_rail 0 0 bitcell_half
xhalfb blb wlb outb in nw vdd_rail 0 0 bitcell_half

.control
save v(in) v(outa) v(outb) v(vdd_rail)
op
let vdd_level = v(vdd_rail)
let step = vdd_level / 900

* sweep the input in 900 steps and keep both transfer curves
dc vin 0 $&vdd_level $&step
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(outa) v(outb)
let points = length(v(outa))
echo "butterfly_points = $&points"
rusage totalcputime
.endc
.end
