* row well switch
.subckt well_switch SEL SELB NW VDD VNW VSS

* Each switch turns off on the falling edge of one shifter output and on at the rising edge of
* the other. The ratioed shifter falls about a nanosecond ahead of its rise, and that skew is
* what keeps VNW from feeding VDD at a row change.

* invert SEL onto the VDD switch gate
* minimum sizes, pfet at l=0.25 because a 0.15 pfet leaks nA at ff_hot
xpg1 GVDD SEL VNW VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xng1 GVDD SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert SELB onto the VNW switch gate, same sizes
xpg2 GVNW SELB VNW VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xng2 GVNW SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tie the well to VDD from inside the row well, so that the switch has no body effect at VDD
* twice minimum width, since only VDD drives its gate
xpv NW GVDD VDD NW sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tie the well to VNW from a VNW well, since a p+ at VNW would forward bias into the row well at VDD
* minimum width with the full 1.8 V of drive
xpn NW GVNW VNW VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends well_switch
