* bitcell

* one access, pull-up and pull-down
.subckt bitcell_half BL WLB Q QB NW VDD VSSR VSS
* access sized for the read current at slow PMOS and cold
xpa BL WLB Q NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up wider than the access so that the 1-node holds while it charges its bitline
xpu Q QB VDD NW sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pull-down at twice the minimum length, which halves its mismatch and raises the read margin at slow NMOS
xpd Q QB VSSR VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends bitcell_half

* cross-coupled halves
.subckt bitcell BL BLB WLB NW VDD VSSR VSS
xleft BL WLB Q QB NW VDD VSSR VSS bitcell_half
xright BLB WLB QB Q NW VDD VSSR VSS bitcell_half
.ends bitcell
