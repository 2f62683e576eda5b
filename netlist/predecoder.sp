* predecoder
.subckt predecoder A2 A1 A0 P7 P6 P5 P4 P3 P2 P1 P0 VDD VSS
* address complements, each drives 4 gates
xp0 AN0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0 AN0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 AN1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 AN1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 AN2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 AN2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one-hot outputs
xg7 A2 A1 A0 P7 VDD VSS predecoder_gate
xg6 A2 A1 AN0 P6 VDD VSS predecoder_gate
xg5 A2 AN1 A0 P5 VDD VSS predecoder_gate
xg4 A2 AN1 AN0 P4 VDD VSS predecoder_gate
xg3 AN2 A1 A0 P3 VDD VSS predecoder_gate
xg2 AN2 A1 AN0 P2 VDD VSS predecoder_gate
xg1 AN2 AN1 A0 P1 VDD VSS predecoder_gate
xg0 AN2 AN1 AN0 P0 VDD VSS predecoder_gate
.ends predecoder

* three-input AND
.subckt predecoder_gate X Y Z P VDD VSS
* series NMOS three times wider to match the single PMOS
xpx PB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpy PB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpz PB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnx PB X N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xny N1 Y N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnz N2 Z VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* output drives 8 row drivers and 80 um of wire
xpo P PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno P PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends predecoder_gate
