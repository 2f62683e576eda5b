sense stage bench
.include ../netlist/sense_shifter.sp

* read 0 to set Q, then read 1, read 0, read 1 with a pre-discharge phase after each
.param tread0=100n tread1=1100n tread2=2100n tread3=3100n
.param access=500n ramp=30n fall=10n

* supplies, each with an ammeter on the block under test
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vdd_meter vdd vdd_dut 0
vccd_meter vccd vccd_dut 0

* drive the bitlines
* The read bitline ramps to VDD at about 30 mV/ns through 100 kohm. The other one is left to the leakage of the
* 63 held cells, 52 nA at ff, 70 C and 1.1 V, which would raise it by 0.26 V over the access phase without the
* keeper. Each bitline is pre-discharged through the same 100 kohm after every access.
.param ileak=52n
vbl drive_bl 0 pwl(0 0
+ {tread1} 0 {tread1+ramp} {vdd} {tread1+access} {vdd} {tread1+access+fall} 0
+ {tread3} 0 {tread3+ramp} {vdd} {tread3+access} {vdd} {tread3+access+fall} 0)
vblb drive_blb 0 pwl(0 0
+ {tread0} 0 {tread0+ramp} {vdd} {tread0+access} {vdd} {tread0+access+fall} 0
+ {tread2} 0 {tread2+ramp} {vdd} {tread2+access} {vdd} {tread2+access+fall} 0)
vconbl con_bl 0 pwl(0 1 {tread0} 1 {tread0+1n} 0 {tread0+access} 0 {tread0+access+1n} 1
+ {tread2} 1 {tread2+1n} 0 {tread2+access} 0 {tread2+access+1n} 1)
vconblb con_blb 0 pwl(0 1 {tread1} 1 {tread1+1n} 0 {tread1+access} 0 {tread1+access+1n} 1
+ {tread3} 1 {tread3+1n} 0 {tread3+access} 0 {tread3+access+1n} 1)
sbl drive_bl bl con_bl 0 drive
sblb drive_blb blb con_blb 0 drive
.model drive sw vt=0.5 vh=0.1 ron=100k roff=1e15
ileakbl 0 bl pwl(0 0 {tread0} 0 {tread0+1n} {ileak} {tread0+access} {ileak} {tread0+access+1n} 0
+ {tread2} 0 {tread2+1n} {ileak} {tread2+access} {ileak} {tread2+access+1n} 0)
ileakblb 0 blb pwl(0 0 {tread1} 0 {tread1+1n} {ileak} {tread1+access} {ileak} {tread1+access+1n} 0
+ {tread3} 0 {tread3+1n} {ileak} {tread3+access} {ileak} {tread3+access+1n} 0)
cbl bl 0 100f
cblb blb 0 100f

* block under test, loaded by its wire and one logic input
xdut bl blb q vdd_dut vccd_dut 0 sense_shifter
cwire q 0 5f
xload q 0 0 vccd vccd qn sky130_fd_sc_hd__inv_1

* second copy for the DC trip
vtrip trip_in 0 0
xtrip trip_in 0 trip_q vdd vccd 0 sense_shifter

.control
tran 0.1n 4100n
let vhalf = @vdd[dc]/2
let chalf = @vccd[dc]/2

* time each read from its bitline at VDD/2 to Q at VCCD/2
meas tran delay_read1 trig v(bl) val=$&vhalf rise=1 td=1100n targ v(q) val=$&chalf rise=1 td=1100n
meas tran delay_read0 trig v(blb) val=$&vhalf rise=1 td=2100n targ v(q) val=$&chalf fall=1 td=2100n
meas tran delay_reread1 trig v(bl) val=$&vhalf rise=1 td=3100n targ v(q) val=$&chalf rise=1 td=3100n
let t_sense_ns = max(max(delay_read1, delay_read0), delay_reread1) * 1e9

* average the supply currents over the settled end of each hold
meas tran vccd_hold1 avg i(vccd_meter) from=1940n to=2090n
meas tran vccd_hold0 avg i(vccd_meter) from=2940n to=3090n
meas tran vdd_hold1 avg i(vdd_meter) from=1940n to=2090n
meas tran vdd_hold0 avg i(vdd_meter) from=2940n to=3090n
let i_hold_vccd_na = max(vccd_hold1, vccd_hold0) * 1e9
let i_hold_vdd_na = max(vdd_hold1, vdd_hold0) * 1e9

* take the energy of a read 1 and a read 0 cycle from both supplies
meas tran charge_vdd1 integ i(vdd_meter) from=1100n to=2100n
meas tran charge_vccd1 integ i(vccd_meter) from=1100n to=2100n
meas tran charge_vdd0 integ i(vdd_meter) from=2100n to=3100n
meas tran charge_vccd0 integ i(vccd_meter) from=2100n to=3100n
let energy1 = charge_vdd1 * @vdd[dc] + charge_vccd1 * @vccd[dc]
let energy0 = charge_vdd0 * @vdd[dc] + charge_vccd0 * @vccd[dc]
let e_read_fj = max(energy1, energy0) * 1e15

* check Q at the end of every access and pre-discharge phase
meas tran q_after_init find v(q) at=590n
meas tran q_before_read1 find v(q) at=1090n
meas tran q_after_read1 find v(q) at=1590n
meas tran q_held1 find v(q) at=2090n
meas tran q_after_read0 find v(q) at=2590n
meas tran q_held0 find v(q) at=3090n
meas tran q_after_reread1 find v(q) at=3590n
meas tran q_held_end find v(q) at=4090n
let qlow = 0.1 * @vccd[dc]
let qhigh = 0.9 * @vccd[dc]
let wrong_low = (q_after_init gt qlow) + (q_before_read1 gt qlow) + (q_after_read0 gt qlow) + (q_held0 gt qlow)
let wrong_high = (q_after_read1 lt qhigh) + (q_held1 lt qhigh) + (q_after_reread1 lt qhigh) + (q_held_end lt qhigh)
let wrong = wrong_low + wrong_high
if wrong gt 0
  echo "Error: Q took the wrong value at $&wrong of 8 checks"
end

* highest level of the bitline left to leakage, over every access
meas tran wrong0 max v(bl) from=100n to=600n
meas tran wrong1 max v(blb) from=1100n to=1600n
meas tran wrong2 max v(bl) from=2100n to=2600n
meas tran wrong3 max v(blb) from=3100n to=3600n
let wrong_bitline_mv = max(max(wrong0, wrong1), max(wrong2, wrong3)) * 1000

echo "t_sense_ns = $&t_sense_ns"
echo "wrong_bitline_mv = $&wrong_bitline_mv"
echo "i_hold_vccd_na = $&i_hold_vccd_na"
echo "i_hold_vdd_na = $&i_hold_vdd_na"
echo "e_read_fj = $&e_read_fj"

* sweep the copy for the trip of its skewed inverter
set trip_level = "$&vhalf"
let vsupply = @vdd[dc]
dc vtrip 0 $&vsupply 1m
meas dc trip_in_v when v(xtrip.sn)=$trip_level fall=1
let sense_trip_mv = trip_in_v * 1000
echo "sense_trip_mv = $&sense_trip_mv"
rusage totalcputime
.endc
.end
