* sense stage and up-shifter
.subckt sense_shifter BL BLB Q VDD VCCD VSS

* sense each bitline with a low trip
* strong NMOS against a long PMOS puts the DC trip at 0.29 V (sf, 70 C) to 0.42 V (fs, 0 C), clear of a 0.2 V leakage rise, for about 3 fF on the bitline
xsn SN BL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp SN BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnb SNB BLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb SNB BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer onto the shifter inputs
* minimum devices, since a wider PMOS only trades 3 ns at ss for four times the leakage at ff, 70 C
xbn S SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp S SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnb SB SNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpb SB SNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold the other bitline at 0 once a read resolves
* Leakage of the held cells would otherwise raise it by up to 0.26 V over a long access phase (ff, 70 C, 1.1 V).
* The keeper turns on only after the read bitline has tripped its own sense inverter, so it never fights the read
* current, and a long channel keeps the load on the buffer small.
xkb BLB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk BL SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull down one side of the latch
* 2 um so that a 0.9 V gate beats the pull-up at slow NMOS, 0 C and VCCD 1.95 V
xn1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 QI SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the other side from VCCD
* Each pull-up is in series with a long PMOS gated by the input of its own side. A high input leaves that PMOS only
* VCCD less VDD of gate drive, so the input flips the latch at 0.69 V instead of 0.85 V at fs, 0 C and VCCD 1.95 V,
* and the pull-up is at full strength when it has to raise its node.
xg1 M1 S VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 QB QI M1 VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2 M2 SB VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 QI QB M2 VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the output
* minimum devices for one sky130_fd_sc_hd input and its wire
* Lengthen the PMOS to 0.25 um, which cuts the VCCD leakage with Q at 0 from 3.1 nA to 1.3 nA at ff, 70 C and VCCD 1.95 V.
xon Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop Q QB VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense_shifter
