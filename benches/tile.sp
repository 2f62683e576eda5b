pasnwell array tile read
* Read current of a drawn cell into its bitline, against the leakage of the seven held rows of the tile

.option gmin=1e-15
vvdd vdd_rail 0 {vdd}

* row 0 selected, its well at VDD and its wordline falling at 100 ns; rows 1 to 7 held with their wells at VNW
vwls WLBS 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vwlh WLBH 0 {vdd}
vnws NWS 0 {vdd}
vnwh NWH 0 {vnw}

* bitlines held at 0 by sources that measure their current
vbl BL0 0 0
vblb BLB0 0 0
vbl1 BL1 0 0
vblb1 BLB1 0 0

xt BL0 BLB0 BL1 BLB1 WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBS NWH NWH NWH NWH NWH NWH NWH NWS
+ 0 0 0 0 0 0 0 0 vdd_rail 0 array_tile

* selected cell of column 0 stores 1, the held cells of column 0 store 0
.ic v(xt.xc0_0.q)={vdd} v(xt.xc0_0.qb)=0
.ic v(xt.xc1_0.q)=0 v(xt.xc1_0.qb)={vdd}
.ic v(xt.xc2_0.q)=0 v(xt.xc2_0.qb)={vdd}
.ic v(xt.xc3_0.q)=0 v(xt.xc3_0.qb)={vdd}
.ic v(xt.xc4_0.q)=0 v(xt.xc4_0.qb)={vdd}
.ic v(xt.xc5_0.q)=0 v(xt.xc5_0.qb)={vdd}
.ic v(xt.xc6_0.q)=0 v(xt.xc6_0.qb)={vdd}
.ic v(xt.xc7_0.q)=0 v(xt.xc7_0.qb)={vdd}

.control
set num_threads=1
save i(vbl) i(vblb) v(xt.xc0_0.q) v(xt.xc7_0.qb) vdd_rail
tran 0.5n 400n uic
let read = -1e30
meas tran read avg i(vbl) from=300n to=400n
let leak = -1e30
meas tran leak avg i(vblb) from=300n to=400n
let q = -1e30
meas tran q find v(xt.xc0_0.q) at=400n
let held = -1e30
meas tran held find v(xt.xc7_0.qb) at=400n
let supply = -1e30
meas tran supply find v(vdd_rail) at=400n
if read lt -1e29 or leak lt -1e29 or q lt -1e29 or held lt -1e29 or supply lt -1e29
  echo "Error: a measure found nothing"
end
if q lt supply / 2 or held lt supply / 2
  echo "Error: a cell lost its data during the read"
end
if read le 0
  echo "Error: no read current"
end
let read_ua = read * 1e6
let leak_pa = leak * 1e12
echo "read_ua = $&read_ua"
echo "leak_pa = $&leak_pa"
rusage totalcputime
.endc
.end
