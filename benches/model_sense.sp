pasnwell model sense delay
.include ../netlist/sense_shifter.sp
.include ../netlist/bitline_driver.sp
.include ../netlist/bitcell.sp

* bitline of the column, the held rows' leakage against the read and the sense trip, from scripts/model.tcl
.param cbl=150f ileak=0 vtrip=0.4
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

* Each bitline is its column's capacitance, charged by a selected cell of its own, so that it slows as the column's
* does once the cell's access device leaves saturation. The capacitance already holds the column's access drains
* and this periphery, which are counted here a second time, a few percent of the whole.
cbl bl 0 {cbl}
cblb blb 0 {cbl}
ileakbl bl 0 {ileak}
ileakblb blb 0 {ileak}

* one cell reads 1 onto BL and the other 0 onto BLB, each with its well at VDD and its other bitline at 0
vwlone wlone 0 pwl(0 {vdd} 1004n {vdd} 1005n 0 1698n 0 1699n {vdd})
vwlzero wlzero 0 pwl(0 {vdd} 204n {vdd} 205n 0 698n 0 699n {vdd} 2004n {vdd} 2005n 0 2698n 0 2699n {vdd})
xone bl 0 wlone vdd vdd 0 0 bitcell
xzero 0 blb wlzero vdd vdd 0 0 bitcell
.ic v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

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
rusage totalcputime
.endc
.end
