* write assist footer
.subckt write_assist WSEL WSELB VSSR VDD VSS
* footer, holds VSSR at VSS except while the row is written; half the width of the eight 2-cell
* footers that it replaces, since only leakage and the wordline's coupling flow while it is on
xnf VSSR WSELB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration of the written row: VSSR rises with the current of the cells that fight their bitlines,
* while a row whose bitlines are all low lifts it only by its leakage
* The hardest write is one cell fighting while the row's other 15 already hold their data, so VSSR
* rises with that cell's current alone, and the device's length sets the lift. The window is narrow.
* At 0.42/3 the write margin at fast NMOS, slow PMOS and 0 C fell to a mean of 71.7 mV, and at 0.42/5
* a sample wrote itself at ff_hot, where 16 cells with both bitlines low leak into VSSR.
xnb VSSR WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends write_assist
