pasnwell model sense delay
.include ../netlist/sense_shifter.sp
.include ../netlist/bitline_driver.sp

* bitline of the column, its net read current and the sense trip, from scripts/model.tcl
.param cbl=150f inet=2u vtrip=0.4
.csparam vtrip={vtrip}

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vtb vtb 0 {vccd}

* pre-discharge between reads: read BLB to set Q low, then BL, then BLB again
vpden pden 0 pwl(0 {vdd} 200n {vdd} 201n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1700n 0 1701n {vdd}
+ 2000n {vdd} 2001n 0 2700n 0 2701n {vdd})
vwen wen 0 0
vdata data 0 0
xdriver bl blb pden wen data vdd 0 bitline_driver

* Each bitline is its column's capacitance charged by the selected cell's net current. The capacitance already
* holds this periphery's own share, which is counted here a second time, a few percent of the whole.
cbl bl 0 {cbl}
cblb blb 0 {cbl}
ibl 0 bl pwl(0 0 1001n 0 1002n {inet} 1700n {inet} 1701n 0)
iblb 0 blb pwl(0 0 201n 0 202n {inet} 700n {inet} 701n 0 2001n 0 2002n {inet} 2700n {inet} 2701n 0)

* block under test, loaded by one logic input
xdut bl blb q vdd vccd 0 sense_shifter
xload q 0 0 vtb vtb qn sky130_fd_sc_hd__inv_1

.control
save v(bl) v(blb) v(xdut.s) v(xdut.sb) v(q) v(vdd) v(vccd)
tran 0.2n 3000n
let half_vdd = v(vdd)[0] / 2
let half_vccd = v(vccd)[0] / 2
* bitline at the trip to the sense output 50%, then to Q 50%, for a read of 1 and of 0
let sense1 = -1e30
meas tran sense1 trig v(bl) val=$&vtrip rise=1 td=1000n targ v(xdut.s) val=$&half_vdd rise=1 td=1000n
let shift1 = -1e30
meas tran shift1 trig v(xdut.s) val=$&half_vdd rise=1 td=1000n targ v(q) val=$&half_vccd rise=1 td=1000n
let sense0 = -1e30
meas tran sense0 trig v(blb) val=$&vtrip rise=1 td=2000n targ v(xdut.sb) val=$&half_vdd rise=1 td=2000n
let shift0 = -1e30
meas tran shift0 trig v(xdut.sb) val=$&half_vdd rise=1 td=2000n targ v(q) val=$&half_vccd fall=1 td=2000n
if sense1 lt -1e29 or shift1 lt -1e29 or sense0 lt -1e29 or shift0 lt -1e29
  echo "Error: measure of the sense delay found nothing"
end
let sense1_ns = sense1 * 1e9
let shift1_ns = shift1 * 1e9
let sense0_ns = sense0 * 1e9
let shift0_ns = shift0 * 1e9
echo "sense1_ns = $&sense1_ns"
echo "shift1_ns = $&shift1_ns"
echo "sense0_ns = $&sense0_ns"
echo "shift0_ns = $&shift0_ns"
.endc
.end
