* write assist footer
.subckt write_assist WSEL WSELB VSSR VDD VSS
* footer, holds VSSR at VSS except while the row is written; half the width of the eight 2-cell
* footers that it replaces, since only leakage and the wordline's coupling flow while it is on
xnf VSSR WSELB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration of the written row: VSSR rises only with the current of the cells that fight their
* bitlines, so a cell whose bitlines are both low keeps its full swing and both of its stable states
* The hardest write is one cell fighting while the row's other 15 already hold their data, so VSSR
* rises with one cell's current alone. Eight 2-cell footers lifted it mostly while their heavy select
* rose, and a single 0.84/2 device of the same W/L left the write margin at fast NMOS, slow PMOS and
* 0 C with a mean of 48.9 mV. One 0.42/8 device, an eighth of their strength, restores the lift.
xnb VSSR WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends write_assist
