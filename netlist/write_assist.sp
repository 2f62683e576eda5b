* write assist footer
.subckt write_assist WSEL WSELB VSSR VDD VSS
* footer, holds VSSR at VSS except while the row is written; half the width of the eight 2-cell
* footers that it replaces, since only leakage and the wordline's coupling flow while it is on
xnf VSSR WSELB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration of the written row: VSSR rises only with the current of the cells that fight their
* bitlines, so a cell whose bitlines are both low keeps its full swing and both of its stable states
* W/L of 0.42, that of the eight 0.42/8 devices of the 2-cell footers in parallel on the row, which gave no
* self-write at ff_hot; the row driver's slow WSEL lets VSSR float first, which sets most of the lift
xnb VSSR WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends write_assist
