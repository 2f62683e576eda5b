pasnwell bitline load
* Charge into one bitline of the extracted column as it ramps from 0 to VDD, with every wordline off,
* the wells at VNW and the cells holding checkerboard. Run by hand, not in CI:
* signoff sim signoff/loads.toml loads --corner tt
.option klu
.include ../netlist/array_tile.sp
.include ../netlist/column.sp
vvdd vdd_rail 0 {vdd}
vvnw vnw_rail 0 {vnw}
vwl WLBH 0 {vdd}
vws WSH 0 0
vwsb WSBH 0 {vdd}
vse SELH 0 0
vseb SELBH 0 {vnw}
vbl BL0 0 pwl(0 0 100n 0 200n {vdd} 300n {vdd})
vblb BLB0 0 0
vbl1 BL1 0 0
vblb1 BLB1 0 0
xcol BL0 BLB0 BL1 BLB1 WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WLBH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH WSBH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH NW63 NW62 NW61 NW60 NW59 NW58 NW57 NW56 NW55 NW54 NW53 NW52 NW51 NW50 NW49 NW48 NW47 NW46 NW45 NW44 NW43 NW42 NW41 NW40 NW39 NW38 NW37 NW36 NW35 NW34 NW33 NW32 NW31 NW30 NW29 NW28 NW27 NW26 NW25 NW24 NW23 NW22 NW21 NW20 NW19 NW18 NW17 NW16 NW15 NW14 NW13 NW12 NW11 NW10 NW9 NW8 NW7 NW6 NW5 NW4 NW3 NW2 NW1 NW0 VSSR63 VSSR62 VSSR61 VSSR60 VSSR59 VSSR58 VSSR57 VSSR56 VSSR55 VSSR54 VSSR53 VSSR52 VSSR51 VSSR50 VSSR49 VSSR48 VSSR47 VSSR46 VSSR45 VSSR44 VSSR43 VSSR42 VSSR41 VSSR40 VSSR39 VSSR38 VSSR37 VSSR36 VSSR35 VSSR34 VSSR33 VSSR32 VSSR31 VSSR30 VSSR29 VSSR28 VSSR27 VSSR26 VSSR25 VSSR24 VSSR23 VSSR22 VSSR21 VSSR20 VSSR19 VSSR18 VSSR17 VSSR16 VSSR15 VSSR14 VSSR13 VSSR12 VSSR11 VSSR10 VSSR9 VSSR8 VSSR7 VSSR6 VSSR5 VSSR4 VSSR3 VSSR2 VSSR1 VSSR0 vdd_rail vnw_rail 0 column
.ic v(xcol.xt0.xc0_0_q)=0 v(xcol.xt0.xc0_0_qb)={vdd}
.ic v(xcol.xt0.xc0_1_q)={vdd} v(xcol.xt0.xc0_1_qb)=0
.ic v(xcol.xt0.xc1_0_q)={vdd} v(xcol.xt0.xc1_0_qb)=0
.ic v(xcol.xt0.xc1_1_q)=0 v(xcol.xt0.xc1_1_qb)={vdd}
.ic v(xcol.xt0.xc2_0_q)=0 v(xcol.xt0.xc2_0_qb)={vdd}
.ic v(xcol.xt0.xc2_1_q)={vdd} v(xcol.xt0.xc2_1_qb)=0
.ic v(xcol.xt0.xc3_0_q)={vdd} v(xcol.xt0.xc3_0_qb)=0
.ic v(xcol.xt0.xc3_1_q)=0 v(xcol.xt0.xc3_1_qb)={vdd}
.ic v(xcol.xt0.xc4_0_q)=0 v(xcol.xt0.xc4_0_qb)={vdd}
.ic v(xcol.xt0.xc4_1_q)={vdd} v(xcol.xt0.xc4_1_qb)=0
.ic v(xcol.xt0.xc5_0_q)={vdd} v(xcol.xt0.xc5_0_qb)=0
.ic v(xcol.xt0.xc5_1_q)=0 v(xcol.xt0.xc5_1_qb)={vdd}
.ic v(xcol.xt0.xc6_0_q)=0 v(xcol.xt0.xc6_0_qb)={vdd}
.ic v(xcol.xt0.xc6_1_q)={vdd} v(xcol.xt0.xc6_1_qb)=0
.ic v(xcol.xt0.xc7_0_q)={vdd} v(xcol.xt0.xc7_0_qb)=0
.ic v(xcol.xt0.xc7_1_q)=0 v(xcol.xt0.xc7_1_qb)={vdd}
.ic v(xcol.xt1.xc0_0_q)=0 v(xcol.xt1.xc0_0_qb)={vdd}
.ic v(xcol.xt1.xc0_1_q)={vdd} v(xcol.xt1.xc0_1_qb)=0
.ic v(xcol.xt1.xc1_0_q)={vdd} v(xcol.xt1.xc1_0_qb)=0
.ic v(xcol.xt1.xc1_1_q)=0 v(xcol.xt1.xc1_1_qb)={vdd}
.ic v(xcol.xt1.xc2_0_q)=0 v(xcol.xt1.xc2_0_qb)={vdd}
.ic v(xcol.xt1.xc2_1_q)={vdd} v(xcol.xt1.xc2_1_qb)=0
.ic v(xcol.xt1.xc3_0_q)={vdd} v(xcol.xt1.xc3_0_qb)=0
.ic v(xcol.xt1.xc3_1_q)=0 v(xcol.xt1.xc3_1_qb)={vdd}
.ic v(xcol.xt1.xc4_0_q)=0 v(xcol.xt1.xc4_0_qb)={vdd}
.ic v(xcol.xt1.xc4_1_q)={vdd} v(xcol.xt1.xc4_1_qb)=0
.ic v(xcol.xt1.xc5_0_q)={vdd} v(xcol.xt1.xc5_0_qb)=0
.ic v(xcol.xt1.xc5_1_q)=0 v(xcol.xt1.xc5_1_qb)={vdd}
.ic v(xcol.xt1.xc6_0_q)=0 v(xcol.xt1.xc6_0_qb)={vdd}
.ic v(xcol.xt1.xc6_1_q)={vdd} v(xcol.xt1.xc6_1_qb)=0
.ic v(xcol.xt1.xc7_0_q)={vdd} v(xcol.xt1.xc7_0_qb)=0
.ic v(xcol.xt1.xc7_1_q)=0 v(xcol.xt1.xc7_1_qb)={vdd}
.ic v(xcol.xt2.xc0_0_q)=0 v(xcol.xt2.xc0_0_qb)={vdd}
.ic v(xcol.xt2.xc0_1_q)={vdd} v(xcol.xt2.xc0_1_qb)=0
.ic v(xcol.xt2.xc1_0_q)={vdd} v(xcol.xt2.xc1_0_qb)=0
.ic v(xcol.xt2.xc1_1_q)=0 v(xcol.xt2.xc1_1_qb)={vdd}
.ic v(xcol.xt2.xc2_0_q)=0 v(xcol.xt2.xc2_0_qb)={vdd}
.ic v(xcol.xt2.xc2_1_q)={vdd} v(xcol.xt2.xc2_1_qb)=0
.ic v(xcol.xt2.xc3_0_q)={vdd} v(xcol.xt2.xc3_0_qb)=0
.ic v(xcol.xt2.xc3_1_q)=0 v(xcol.xt2.xc3_1_qb)={vdd}
.ic v(xcol.xt2.xc4_0_q)=0 v(xcol.xt2.xc4_0_qb)={vdd}
.ic v(xcol.xt2.xc4_1_q)={vdd} v(xcol.xt2.xc4_1_qb)=0
.ic v(xcol.xt2.xc5_0_q)={vdd} v(xcol.xt2.xc5_0_qb)=0
.ic v(xcol.xt2.xc5_1_q)=0 v(xcol.xt2.xc5_1_qb)={vdd}
.ic v(xcol.xt2.xc6_0_q)=0 v(xcol.xt2.xc6_0_qb)={vdd}
.ic v(xcol.xt2.xc6_1_q)={vdd} v(xcol.xt2.xc6_1_qb)=0
.ic v(xcol.xt2.xc7_0_q)={vdd} v(xcol.xt2.xc7_0_qb)=0
.ic v(xcol.xt2.xc7_1_q)=0 v(xcol.xt2.xc7_1_qb)={vdd}
.ic v(xcol.xt3.xc0_0_q)=0 v(xcol.xt3.xc0_0_qb)={vdd}
.ic v(xcol.xt3.xc0_1_q)={vdd} v(xcol.xt3.xc0_1_qb)=0
.ic v(xcol.xt3.xc1_0_q)={vdd} v(xcol.xt3.xc1_0_qb)=0
.ic v(xcol.xt3.xc1_1_q)=0 v(xcol.xt3.xc1_1_qb)={vdd}
.ic v(xcol.xt3.xc2_0_q)=0 v(xcol.xt3.xc2_0_qb)={vdd}
.ic v(xcol.xt3.xc2_1_q)={vdd} v(xcol.xt3.xc2_1_qb)=0
.ic v(xcol.xt3.xc3_0_q)={vdd} v(xcol.xt3.xc3_0_qb)=0
.ic v(xcol.xt3.xc3_1_q)=0 v(xcol.xt3.xc3_1_qb)={vdd}
.ic v(xcol.xt3.xc4_0_q)=0 v(xcol.xt3.xc4_0_qb)={vdd}
.ic v(xcol.xt3.xc4_1_q)={vdd} v(xcol.xt3.xc4_1_qb)=0
.ic v(xcol.xt3.xc5_0_q)={vdd} v(xcol.xt3.xc5_0_qb)=0
.ic v(xcol.xt3.xc5_1_q)=0 v(xcol.xt3.xc5_1_qb)={vdd}
.ic v(xcol.xt3.xc6_0_q)=0 v(xcol.xt3.xc6_0_qb)={vdd}
.ic v(xcol.xt3.xc6_1_q)={vdd} v(xcol.xt3.xc6_1_qb)=0
.ic v(xcol.xt3.xc7_0_q)={vdd} v(xcol.xt3.xc7_0_qb)=0
.ic v(xcol.xt3.xc7_1_q)=0 v(xcol.xt3.xc7_1_qb)={vdd}
.ic v(xcol.xt4.xc0_0_q)=0 v(xcol.xt4.xc0_0_qb)={vdd}
.ic v(xcol.xt4.xc0_1_q)={vdd} v(xcol.xt4.xc0_1_qb)=0
.ic v(xcol.xt4.xc1_0_q)={vdd} v(xcol.xt4.xc1_0_qb)=0
.ic v(xcol.xt4.xc1_1_q)=0 v(xcol.xt4.xc1_1_qb)={vdd}
.ic v(xcol.xt4.xc2_0_q)=0 v(xcol.xt4.xc2_0_qb)={vdd}
.ic v(xcol.xt4.xc2_1_q)={vdd} v(xcol.xt4.xc2_1_qb)=0
.ic v(xcol.xt4.xc3_0_q)={vdd} v(xcol.xt4.xc3_0_qb)=0
.ic v(xcol.xt4.xc3_1_q)=0 v(xcol.xt4.xc3_1_qb)={vdd}
.ic v(xcol.xt4.xc4_0_q)=0 v(xcol.xt4.xc4_0_qb)={vdd}
.ic v(xcol.xt4.xc4_1_q)={vdd} v(xcol.xt4.xc4_1_qb)=0
.ic v(xcol.xt4.xc5_0_q)={vdd} v(xcol.xt4.xc5_0_qb)=0
.ic v(xcol.xt4.xc5_1_q)=0 v(xcol.xt4.xc5_1_qb)={vdd}
.ic v(xcol.xt4.xc6_0_q)=0 v(xcol.xt4.xc6_0_qb)={vdd}
.ic v(xcol.xt4.xc6_1_q)={vdd} v(xcol.xt4.xc6_1_qb)=0
.ic v(xcol.xt4.xc7_0_q)={vdd} v(xcol.xt4.xc7_0_qb)=0
.ic v(xcol.xt4.xc7_1_q)=0 v(xcol.xt4.xc7_1_qb)={vdd}
.ic v(xcol.xt5.xc0_0_q)=0 v(xcol.xt5.xc0_0_qb)={vdd}
.ic v(xcol.xt5.xc0_1_q)={vdd} v(xcol.xt5.xc0_1_qb)=0
.ic v(xcol.xt5.xc1_0_q)={vdd} v(xcol.xt5.xc1_0_qb)=0
.ic v(xcol.xt5.xc1_1_q)=0 v(xcol.xt5.xc1_1_qb)={vdd}
.ic v(xcol.xt5.xc2_0_q)=0 v(xcol.xt5.xc2_0_qb)={vdd}
.ic v(xcol.xt5.xc2_1_q)={vdd} v(xcol.xt5.xc2_1_qb)=0
.ic v(xcol.xt5.xc3_0_q)={vdd} v(xcol.xt5.xc3_0_qb)=0
.ic v(xcol.xt5.xc3_1_q)=0 v(xcol.xt5.xc3_1_qb)={vdd}
.ic v(xcol.xt5.xc4_0_q)=0 v(xcol.xt5.xc4_0_qb)={vdd}
.ic v(xcol.xt5.xc4_1_q)={vdd} v(xcol.xt5.xc4_1_qb)=0
.ic v(xcol.xt5.xc5_0_q)={vdd} v(xcol.xt5.xc5_0_qb)=0
.ic v(xcol.xt5.xc5_1_q)=0 v(xcol.xt5.xc5_1_qb)={vdd}
.ic v(xcol.xt5.xc6_0_q)=0 v(xcol.xt5.xc6_0_qb)={vdd}
.ic v(xcol.xt5.xc6_1_q)={vdd} v(xcol.xt5.xc6_1_qb)=0
.ic v(xcol.xt5.xc7_0_q)={vdd} v(xcol.xt5.xc7_0_qb)=0
.ic v(xcol.xt5.xc7_1_q)=0 v(xcol.xt5.xc7_1_qb)={vdd}
.ic v(xcol.xt6.xc0_0_q)=0 v(xcol.xt6.xc0_0_qb)={vdd}
.ic v(xcol.xt6.xc0_1_q)={vdd} v(xcol.xt6.xc0_1_qb)=0
.ic v(xcol.xt6.xc1_0_q)={vdd} v(xcol.xt6.xc1_0_qb)=0
.ic v(xcol.xt6.xc1_1_q)=0 v(xcol.xt6.xc1_1_qb)={vdd}
.ic v(xcol.xt6.xc2_0_q)=0 v(xcol.xt6.xc2_0_qb)={vdd}
.ic v(xcol.xt6.xc2_1_q)={vdd} v(xcol.xt6.xc2_1_qb)=0
.ic v(xcol.xt6.xc3_0_q)={vdd} v(xcol.xt6.xc3_0_qb)=0
.ic v(xcol.xt6.xc3_1_q)=0 v(xcol.xt6.xc3_1_qb)={vdd}
.ic v(xcol.xt6.xc4_0_q)=0 v(xcol.xt6.xc4_0_qb)={vdd}
.ic v(xcol.xt6.xc4_1_q)={vdd} v(xcol.xt6.xc4_1_qb)=0
.ic v(xcol.xt6.xc5_0_q)={vdd} v(xcol.xt6.xc5_0_qb)=0
.ic v(xcol.xt6.xc5_1_q)=0 v(xcol.xt6.xc5_1_qb)={vdd}
.ic v(xcol.xt6.xc6_0_q)=0 v(xcol.xt6.xc6_0_qb)={vdd}
.ic v(xcol.xt6.xc6_1_q)={vdd} v(xcol.xt6.xc6_1_qb)=0
.ic v(xcol.xt6.xc7_0_q)={vdd} v(xcol.xt6.xc7_0_qb)=0
.ic v(xcol.xt6.xc7_1_q)=0 v(xcol.xt6.xc7_1_qb)={vdd}
.ic v(xcol.xt7.xc0_0_q)=0 v(xcol.xt7.xc0_0_qb)={vdd}
.ic v(xcol.xt7.xc0_1_q)={vdd} v(xcol.xt7.xc0_1_qb)=0
.ic v(xcol.xt7.xc1_0_q)={vdd} v(xcol.xt7.xc1_0_qb)=0
.ic v(xcol.xt7.xc1_1_q)=0 v(xcol.xt7.xc1_1_qb)={vdd}
.ic v(xcol.xt7.xc2_0_q)=0 v(xcol.xt7.xc2_0_qb)={vdd}
.ic v(xcol.xt7.xc2_1_q)={vdd} v(xcol.xt7.xc2_1_qb)=0
.ic v(xcol.xt7.xc3_0_q)={vdd} v(xcol.xt7.xc3_0_qb)=0
.ic v(xcol.xt7.xc3_1_q)=0 v(xcol.xt7.xc3_1_qb)={vdd}
.ic v(xcol.xt7.xc4_0_q)=0 v(xcol.xt7.xc4_0_qb)={vdd}
.ic v(xcol.xt7.xc4_1_q)={vdd} v(xcol.xt7.xc4_1_qb)=0
.ic v(xcol.xt7.xc5_0_q)={vdd} v(xcol.xt7.xc5_0_qb)=0
.ic v(xcol.xt7.xc5_1_q)=0 v(xcol.xt7.xc5_1_qb)={vdd}
.ic v(xcol.xt7.xc6_0_q)=0 v(xcol.xt7.xc6_0_qb)={vdd}
.ic v(xcol.xt7.xc6_1_q)={vdd} v(xcol.xt7.xc6_1_qb)=0
.ic v(xcol.xt7.xc7_0_q)={vdd} v(xcol.xt7.xc7_0_qb)=0
.ic v(xcol.xt7.xc7_1_q)=0 v(xcol.xt7.xc7_1_qb)={vdd}
.control
set num_threads=1
save i(vbl) v(BL0)
tran 0.5n 300n
* charge of the ramp, less the leakage of the held window scaled to the ramp
meas tran q_ramp integ i(vbl) from=100n to=300n
meas tran q_hold integ i(vbl) from=250n to=300n
meas tran vend find v(BL0) at=299n
let c_ff = -(q_ramp - 4*q_hold)/vend*1e15
echo "c_bitline_ff = $&c_ff"
rusage totalcputime
.endc
.end
