* row well switch
.subckt well_switch SEL SELB NW VDD VNW VSS

* Each switch turns off on the falling edge of one shifter output and on at the rising edge of
* the other. The ratioed shifter falls about a nanosecond ahead of its rise, and that skew is
* what keeps VNW from feeding VDD at a row change.

* One switch serves the row's 16 cells and its whole well strip, at half the combined width of the
* eight 2-cell switches that it replaces, and its gate inverters keep their ratio to the gate they
* drive. The eight settled a lone 70 fF estimate of the well in 8.2 ns at ss_cold. With the row's
* 16 cells and the wire of the extracted array, this one settles the well to within 10 mV of VDD
* in 51.6 ns at ss_cold and 0.9 V, against 100 ns.

* invert SEL onto the VDD switch gate
* pfet at l=0.25 because a 0.15 pfet leaks nA at ff_hot
xpg1 GVDD SEL VNW VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xng1 GVDD SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* invert SELB onto the VNW switch gate, same sizes
xpg2 GVNW SELB VNW VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xng2 GVNW SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* tie the well to VDD from inside the row well, so that the switch has no body effect at VDD
* twice the VNW switch's width, since only VDD drives its gate
xpv NW GVDD VDD NW sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.97 as=0.97 pd=7.30 ps=7.30

* tie the well to VNW from a VNW well, since a p+ at VNW would forward bias into the row well at VDD
xpn NW GVNW VNW VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends well_switch
