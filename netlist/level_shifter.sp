* level shifter
.subckt level_shifter IN OUT OUTB VDD VNW VSS
* local complement of the input, a longer PMOS because it leaks on the selected row
xpi INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* pull-downs, driven from VDD, must beat the pull-ups driven from VNW
xn1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold OUT low from OUTB, so that the shifter settles unselected while VNW ramps before VDD
* Without it both outputs float up together and turn on both well switches of every row. Weak and long, so that
* the input pull-down on OUTB releases it before OUT has to rise.
xnh OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled pull-ups, long and narrow so that a 0.9 V input wins at slow NMOS
xp1 OUTB OUT VNW VNW sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 OUT OUTB VNW VNW sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends level_shifter
