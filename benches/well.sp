row well switch bench
.include ../netlist/level_shifter.sp
.include ../netlist/well_switch.sp

* supplies
vvdd vdd 0 {vdd}
vvnw vnw 0 {vnw}

* select the row at 50 ns and release it at 550 ns
vsel drive 0 pwl(0 0 50n 0 51n {vdd} 550n {vdd} 551n 0)
rsel drive in 10k
csel in 0 5f

* shift the select onto the eight switches of one row
xshift in sel selb vdd vnw 0 level_shifter
xsw0 sel selb nw vdd vnw 0 well_switch
xsw1 sel selb nw vdd vnw 0 well_switch
xsw2 sel selb nw vdd vnw 0 well_switch
xsw3 sel selb nw vdd vnw 0 well_switch
xsw4 sel selb nw vdd vnw 0 well_switch
xsw5 sel selb nw vdd vnw 0 well_switch
xsw6 sel selb nw vdd vnw 0 well_switch
xsw7 sel selb nw vdd vnw 0 well_switch

* row well of 16 cells
cwell nw 0 70f

.control
save v(in) v(nw) v(vdd) v(vnw) v(xsw0.gvdd) v(xsw0.gvnw) i(vvdd) i(vvnw)
tran 0.05n 1100n

* take levels from the supplies
let vdd_level = v(vdd)[0]
let vnw_level = v(vnw)[0]
let in_half = vdd_level / 2
let on_vnw = vnw_level - 0.5
let off_vdd = vdd_level - 0.5

* check the well at the end of each phase
let below_vnw = v(vnw) - v(nw)
let above_vdd = v(nw) - v(vdd)
meas tran nw_idle_error find below_vnw at=45n
meas tran nw_selected_error find above_vdd at=545n
meas tran nw_released_error find below_vnw at=1095n
if abs(nw_idle_error) > 0.01 or abs(nw_selected_error) > 0.01 or abs(nw_released_error) > 0.01
  echo "error: the well missed its level by more than 10 mV"
  quit 1
end

* time the select to the last exit from 10 mV about VDD
meas tran t_select when v(in)=$&in_half rise=1
meas tran t_settled_vdd when above_vdd=0.01 cross=last from=50n to=545n
let t_well_ns = (t_settled_vdd - t_select) * 1e9
echo "t_well_ns = $&t_well_ns"

* time the release to the last exit from 10 mV below VNW
meas tran t_release when v(in)=$&in_half fall=1
meas tran t_settled_vnw when below_vnw=0.01 cross=last from=550n to=1095n
let t_unwell_ns = (t_settled_vnw - t_release) * 1e9
echo "t_unwell_ns = $&t_unwell_ns"

* measure the gap between one switch off and the other on, at 0.5 V of gate drive
meas tran t_vnw_off when v(xsw0.gvnw)=$&on_vnw rise=1
meas tran t_vdd_on when v(xsw0.gvdd)=$&on_vnw fall=1
meas tran t_vdd_off when v(xsw0.gvdd)=$&off_vdd rise=1
meas tran t_vnw_on when v(xsw0.gvnw)=$&on_vnw fall=1
let t_break_ns = 1e9 * min(vecmin(t_vdd_on - t_vnw_off), vecmin(t_vnw_on - t_vdd_off))
echo "t_break_ns = $&t_break_ns"

* integrate the VNW charge over one select and release
meas tran q_vnw integ i(vvnw) from=40n to=1040n
let q_vnw_fc = -q_vnw * 1e15
echo "q_vnw_fc = $&q_vnw_fc"

* average both supply currents after the release
meas tran i_vdd_idle avg i(vvdd) from=1000n to=1100n
meas tran i_vnw_idle avg i(vvnw) from=1000n to=1100n
let i_idle_na = (abs(i_vdd_idle) + abs(i_vnw_idle)) * 1e9
echo "i_idle_na = $&i_idle_na"
rusage totalcputime
.endc
.end
