pasnwell model sense trip
.include ../netlist/sense_shifter.sp

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* read bitline swept, the other one pre-discharged
vbl bl 0 0
xdut bl 0 q vdd vccd 0 sense_shifter
xload q 0 0 vccd vccd qn sky130_fd_sc_hd__inv_1

.control
save v(xdut.sn) v(bl) v(vdd)
dc vbl 0 1.2 0.5m
let half_vdd = v(vdd)[0] / 2
* DC trip: the skewed inverter's output at VDD/2
let trip = -1e30
meas dc trip when v(xdut.sn)=$&half_vdd fall=1
if trip lt -1e29
  echo "Error: measure trip found nothing"
end
let v_trip_mv = trip * 1000
echo "v_trip_mv = $&v_trip_mv"
rusage totalcputime
.endc
.end
