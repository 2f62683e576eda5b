* control
.subckt control CLK A5 A4 A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 WE
+ AL5 AL4 AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12 DL11 DL10 DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0
+ PDEN WLEN WEN VDD VCCD VSS
* clock, on VCCD so that the start of the access does not slow with VDD
xpc0 CLKB CLK VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc0 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpc1 CLKI CLKB VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc1 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wordline enable, shifted down onto VDD: rise shortly after CLK falls, fall at once when it rises
* WLEN drives the 64 wordline gates of the decoder. A VCCD-level CLKI turns its PMOS firmly off.
xpw4 WLEN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnw4 WLEN CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* NMOS pull-up from a VCCD-level gate, since a VDD PMOS at slow PMOS and 0 C sits below threshold at 0.75 V
xnw5 VDD CLKB WLEN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay of the decode phase's start, on VDD so that it tracks the row drivers turning the wordline off
* The falling edges that follow CLK rising are starved by a long NMOS, so the line is slow only in that
* direction and resets within a few stage delays when CLK falls. A starved PMOS would sit below threshold
* at slow PMOS and 0 C.
xpd1 DLY1 CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 DLY1 CLKI ND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns1 ND1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd1 VSS DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 DLY2 DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd2 VSS DLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 DLY3 DLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd3 DLY3 DLY2 ND3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns3 ND3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd3 VSS DLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 CLKDV DLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd4 CLKDV DLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd4 VSS CLKDV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-discharge and latch enable: rise late after CLK rises, fall at once when it falls
xpp1 PDB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NMOS pull-up from the VCCD-level CLKB, so that the pre-discharge turns off ahead of the wordline at low VDD
xnp4 VDD CLKB PDB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp2 PDB CLKDV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp1 PDB CLKI NP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp2 NP CLKDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PDEN drives 16 bitline drivers
xpp3 PDEN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp3 PDEN PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 LE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnl1 LE PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpl2 LEB LE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnl2 LEB LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* write enable, the wordline enable gated by the latched WE
xpe1 WENB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpe2 WENB WEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xne1 WENB WLEN NE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xne2 NE WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* WEN drives 16 write drivers and the 512 footers of the macro
xpe3 WEN WENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne3 WEN WENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input latches, open while LE is high
xlA5 A5 AL5 LE LEB VDD VSS input_latch
xlA4 A4 AL4 LE LEB VDD VSS input_latch
xlA3 A3 AL3 LE LEB VDD VSS input_latch
xlA2 A2 AL2 LE LEB VDD VSS input_latch
xlA1 A1 AL1 LE LEB VDD VSS input_latch
xlA0 A0 AL0 LE LEB VDD VSS input_latch
xlD15 D15 DL15 LE LEB VDD VSS input_latch
xlD14 D14 DL14 LE LEB VDD VSS input_latch
xlD13 D13 DL13 LE LEB VDD VSS input_latch
xlD12 D12 DL12 LE LEB VDD VSS input_latch
xlD11 D11 DL11 LE LEB VDD VSS input_latch
xlD10 D10 DL10 LE LEB VDD VSS input_latch
xlD9 D9 DL9 LE LEB VDD VSS input_latch
xlD8 D8 DL8 LE LEB VDD VSS input_latch
xlD7 D7 DL7 LE LEB VDD VSS input_latch
xlD6 D6 DL6 LE LEB VDD VSS input_latch
xlD5 D5 DL5 LE LEB VDD VSS input_latch
xlD4 D4 DL4 LE LEB VDD VSS input_latch
xlD3 D3 DL3 LE LEB VDD VSS input_latch
xlD2 D2 DL2 LE LEB VDD VSS input_latch
xlD1 D1 DL1 LE LEB VDD VSS input_latch
xlD0 D0 DL0 LE LEB VDD VSS input_latch
xlWE WE WEL LE LEB VDD VSS input_latch
.ends control

* transparent latch whose input pin may sit at VCCD: it only drives gates
.subckt input_latch IN OUT LE LEB VDD VSS
xpi INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpt X LEB INB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnt X LE INB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* output drives the predecoder or a bitline driver
xpo OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper, weak so that the open gate overrides it
xpk1 K1 OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk2 X LE K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnk2 X LEB K2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnk1 K2 OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends input_latch
