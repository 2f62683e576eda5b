row well switch bench
.include ../netlist/control.sp
.include ../netlist/predecoder.sp
.include ../netlist/row_driver.sp
.include ../netlist/level_shifter.sp
.include ../netlist/well_switch.sp
.include ../netlist/write_assist.sp
.include ../netlist/bitcell.sp

* supplies; the shifter and switch have their own VDD source, so that their idle current is seen alone
vvdd vdd 0 {vdd}
vvddwell vdd_well 0 {vdd}
vvnw vnw 0 {vnw}
vvccd vccd 0 {vccd}
vtb tb 0 {vccd}

* pins through kit buffers on the logic supply: reads of row 20, then row 21 (this row), then row 20
* The phases are 200 ns rather than the macro's 500 ns, since the well settles well inside them and the run's
* time step is short. Addresses move 2 ns after each CLK rise, as the driving logic launches them.
vclk clks 0 pwl(0 {vccd} 40n {vccd} 41n 0 240n 0 241n {vccd} 440n {vccd} 441n 0 640n 0 641n {vccd})
xbclk clks 0 0 tb tb clk sky130_fd_sc_hd__buf_2
va0 as0 0 pwl(0 0 242n 0 243n {vccd} 642n {vccd} 643n 0)
xba0 as0 0 0 tb tb a0 sky130_fd_sc_hd__buf_2
va1 as1 0 0
xba1 as1 0 0 tb tb a1 sky130_fd_sc_hd__buf_2
va2 as2 0 {vccd}
xba2 as2 0 0 tb tb a2 sky130_fd_sc_hd__buf_2
va3 as3 0 0
xba3 as3 0 0 tb tb a3 sky130_fd_sc_hd__buf_2
va4 as4 0 {vccd}
xba4 as4 0 0 tb tb a4 sky130_fd_sc_hd__buf_2
va5 as5 0 0
xba5 as5 0 0 tb tb a5 sky130_fd_sc_hd__buf_2
vdata ds 0 0
xbd ds 0 0 tb tb d sky130_fd_sc_hd__buf_2
vwe wes 0 0
xbwe wes 0 0 tb tb we sky130_fd_sc_hd__buf_2

* control and decoder
xctl clk a5 a4 a3 a2 a1 a0 d d d d d d d d d d d d d d d d we al5 al4 al3 al2 al1 al0
+ dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 pden wlen wen vdd vccd 0 control
xlow al2 al1 al0 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 vdd 0 predecoder
xhigh al5 al4 al3 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd 0 predecoder

* estimated loads of the other 63 row drivers and the 16 bitline drivers
cpden pden 0 50f
cwlen wlen 0 100f
cwen wen 0 160f
cpl0 pl0 0 20f
cpl1 pl1 0 20f
cpl2 pl2 0 20f
cpl3 pl3 0 20f
cpl4 pl4 0 20f
cpl5 pl5 0 20f
cpl6 pl6 0 20f
cpl7 pl7 0 20f
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f

* row 21: driver, level shifter, the row's one well switch and footer
xrow pl5 ph2 wlen wen row wlb wsel wselb vdd 0 row_driver
xshift row sel selb vdd_well vnw 0 level_shifter
xswitch sel selb nw vdd_well vnw 0 well_switch
xassist wsel wselb vssr vdd 0 write_assist

* wire of the row over 8 tiles: the wire of 7 tiles from the extracted array, 13.7 fF on WLB, 0.8 fF on NW and
* 12.3 fF on VSSR (signoff sim of array_loads and loads at tt, commit 12fb581), scaled to 8 tiles
cwlb wlb 0 15.7f
cnw nw 0 0.9f
cvssr vssr 0 14.1f

* the row's 16 cells in checkerboard, each bitline held at 0 as its pre-discharge does
xc0 bl0 blb0 wlb nw vdd vssr 0 bitcell
xc1 bl1 blb1 wlb nw vdd vssr 0 bitcell
xc2 bl2 blb2 wlb nw vdd vssr 0 bitcell
xc3 bl3 blb3 wlb nw vdd vssr 0 bitcell
xc4 bl4 blb4 wlb nw vdd vssr 0 bitcell
xc5 bl5 blb5 wlb nw vdd vssr 0 bitcell
xc6 bl6 blb6 wlb nw vdd vssr 0 bitcell
xc7 bl7 blb7 wlb nw vdd vssr 0 bitcell
xc8 bl8 blb8 wlb nw vdd vssr 0 bitcell
xc9 bl9 blb9 wlb nw vdd vssr 0 bitcell
xc10 bl10 blb10 wlb nw vdd vssr 0 bitcell
xc11 bl11 blb11 wlb nw vdd vssr 0 bitcell
xc12 bl12 blb12 wlb nw vdd vssr 0 bitcell
xc13 bl13 blb13 wlb nw vdd vssr 0 bitcell
xc14 bl14 blb14 wlb nw vdd vssr 0 bitcell
xc15 bl15 blb15 wlb nw vdd vssr 0 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
rbl0 bl0 0 1k
rblb0 blb0 0 1k
rbl1 bl1 0 1k
rblb1 blb1 0 1k
rbl2 bl2 0 1k
rblb2 blb2 0 1k
rbl3 bl3 0 1k
rblb3 blb3 0 1k
rbl4 bl4 0 1k
rblb4 blb4 0 1k
rbl5 bl5 0 1k
rblb5 blb5 0 1k
rbl6 bl6 0 1k
rblb6 blb6 0 1k
rbl7 bl7 0 1k
rblb7 blb7 0 1k
rbl8 bl8 0 1k
rblb8 blb8 0 1k
rbl9 bl9 0 1k
rblb9 blb9 0 1k
rbl10 bl10 0 1k
rblb10 blb10 0 1k
rbl11 bl11 0 1k
rblb11 blb11 0 1k
rbl12 bl12 0 1k
rblb12 blb12 0 1k
rbl13 bl13 0 1k
rblb13 blb13 0 1k
rbl14 bl14 0 1k
rblb14 blb14 0 1k
rbl15 bl15 0 1k
rblb15 blb15 0 1k

.control
save v(row) v(nw) v(vdd) v(vnw) v(xswitch.gvdd) v(xswitch.gvnw) i(vvddwell) i(vvnw)
* A 0.1 ns step limit gave a break-before-make gap 1.4% shorter than 0.02 ns at tt and 0.9 V, in a sixth of the time
tran 0.05n 900n 0 0.1n

* take levels from the supplies
let vdd_level = v(vdd)[0]
let vnw_level = v(vnw)[0]
let row_half = vdd_level / 2
let on_vnw = vnw_level - 0.5
let off_vdd = vdd_level - 0.5

* check the well at the end of each phase
let below_vnw = v(vnw) - v(nw)
let above_vdd = v(nw) - v(vdd)
meas tran nw_idle_error find below_vnw at=235n
meas tran nw_selected_error find above_vdd at=635n
meas tran nw_released_error find below_vnw at=895n
if abs(nw_idle_error) > 0.01 or abs(nw_selected_error) > 0.01 or abs(nw_released_error) > 0.01
  echo "error: the well missed its level by more than 10 mV"
  quit 1
end

* time the row select to the last exit from 10 mV about VDD
meas tran t_select when v(row)=$&row_half rise=1
meas tran t_settled_vdd when above_vdd=0.01 cross=last from=240n to=635n
let t_well_ns = (t_settled_vdd - t_select) * 1e9
echo "t_well_ns = $&t_well_ns"

* time the release to the last exit from 10 mV below VNW
meas tran t_release when v(row)=$&row_half fall=1
meas tran t_settled_vnw when below_vnw=0.01 cross=last from=640n to=895n
let t_unwell_ns = (t_settled_vnw - t_release) * 1e9
echo "t_unwell_ns = $&t_unwell_ns"

* measure the gap between one switch off and the other on, at 0.5 V of gate drive
meas tran t_vnw_off when v(xswitch.gvnw)=$&on_vnw rise=1
meas tran t_vdd_on when v(xswitch.gvdd)=$&on_vnw fall=1
meas tran t_vdd_off when v(xswitch.gvdd)=$&off_vdd rise=1
meas tran t_vnw_on when v(xswitch.gvnw)=$&on_vnw fall=1
let t_break_ns = 1e9 * min(vecmin(t_vdd_on - t_vnw_off), vecmin(t_vnw_on - t_vdd_off))
echo "t_break_ns = $&t_break_ns"

* integrate the VNW charge over one select and release
meas tran q_vnw integ i(vvnw) from=240n to=840n
let q_vnw_fc = -q_vnw * 1e15
echo "q_vnw_fc = $&q_vnw_fc"

* average the shifter's and switch's supply currents after the release
meas tran i_vdd_idle avg i(vvddwell) from=800n to=900n
meas tran i_vnw_idle avg i(vvnw) from=800n to=900n
let i_idle_na = (abs(i_vdd_idle) + abs(i_vnw_idle)) * 1e9
echo "i_idle_na = $&i_idle_na"
rusage totalcputime
.endc
.end
