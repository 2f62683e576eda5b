* write assist footer
.subckt write_assist WSEL WSELB VSSR VDD VSS
* footer, holds VSSR at VSS except while the row is written
xnf VSSR WSELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration of the written row: VSSR rises only with the current of a cell that fights its bitline, so a
* cell whose bitlines are both low keeps its full swing and both of its stable states
xnb VSSR WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends write_assist
