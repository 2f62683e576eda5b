pasnwell row end well switching
* Row 0 of the extracted row end is selected and released while rows 1 to 7 are held

vvdd vdd_rail 0 {vdd}
vvnw vnw_rail 0 {vnw}

* row 0 selected from 50 ns to 600 ns; selects at VNW levels with 1 ns edges through 10 kohm
vsel SELD 0 pwl(0 0 50n 0 51n {vnw} 600n {vnw} 601n 0)
vselb SELBD 0 pwl(0 {vnw} 50n {vnw} 51n 0 600n 0 601n {vnw})
rsel SELD SEL0 10k
rselb SELBD SELB0 10k

* held rows, and the wordline and write selects of every row off as in the decode phase
vselh SELH 0 0
vselbh SELBH 0 {vnw}
vwlb WLB 0 {vdd}
vwsel WSEL 0 0
vwselb WSELB 0 {vdd}

xe WLB WLB WLB WLB WLB WLB WLB WLB WSEL WSEL WSEL WSEL WSEL WSEL WSEL WSEL
+ WSELB WSELB WSELB WSELB WSELB WSELB WSELB WSELB SELH SELH SELH SELH SELH SELH SELH SEL0
+ SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELB0 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0
+ VSSR7 VSSR6 VSSR5 VSSR4 VSSR3 VSSR2 VSSR1 VSSR0 vdd_rail vnw_rail 0 row_end

* Load of the row's well: row 0 of eight extracted compact tiles (tile commit 9c93255, signoff extract)
* acts as 190.4 to 193.6 fF while its well falls from 1.8 V to VDD at tt, ss_cold and ff_hot
cnw NW0 0 194f

.control
set num_threads=1
save v(NW0) v(NW1) v(SEL0) vdd_rail vnw_rail
tran 0.2n 1100n
let supply = -1e30
meas tran supply find v(vdd_rail) at=1000n
let well = -1e30
meas tran well find v(vnw_rail) at=1000n
let selected = -1e30
meas tran selected find v(NW0) at=550n
let released = -1e30
meas tran released find v(NW0) at=1050n
let held = -1e30
meas tran held min v(NW1) from=40n to=1100n
if supply lt -1e29 or well lt -1e29 or selected lt -1e29 or released lt -1e29 or held lt -1e29
  echo "Error: a measure found nothing"
end
let half = well / 2
let near_vdd = supply + 0.01
let near_vnw = well - 0.01
let t_select = -1e30
meas tran t_select trig v(SEL0) val=$&half rise=1 targ v(NW0) val=$&near_vdd fall=last
let t_release = -1e30
meas tran t_release trig v(SEL0) val=$&half fall=1 targ v(NW0) val=$&near_vnw rise=last
if t_select lt -1e29 or t_release lt -1e29
  echo "Error: the well of row 0 never settled"
end
if abs(selected - supply) gt 0.01 or abs(released - well) gt 0.01
  echo "Error: the well of row 0 did not reach its level"
end
let t_select_ns = t_select * 1e9
let t_release_ns = t_release * 1e9
let held_droop_mv = (well - held) * 1e3
echo "t_select_ns = $&t_select_ns"
echo "t_release_ns = $&t_release_ns"
echo "held_droop_mv = $&held_droop_mv"
rusage totalcputime
.endc
.end
