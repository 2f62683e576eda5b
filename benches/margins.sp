margins bench
.include ../netlist/bitcell.sp
.include ../netlist/write_assist.sp

* draw the kit's mismatch for every device
.param mc_mm_switch=1

* supplies
vsupply vdd_rail 0 {vdd}
vwell nw 0 {vdd}

* wordline driver
vwordline wordline 0 pwl(0 0 50n 0 51n {vdd})
xwordline wordline 0 0 vdd_rail vdd_rail wlb sky130_fd_sc_hd__inv_2

* read margin: one cell as two halves with the loop broken and the wordline held on
xreadword vdd_rail 0 0 vdd_rail vdd_rail readword sky130_fd_sc_hd__inv_2
vinput in 0 0
xhalfa bla readword outa in nw vdd_rail 0 0 bitcell_half
xhalfb blb readword outb in nw vdd_rail 0 0 bitcell_half
rbla bla 0 1k
rblb blb 0 1k

* write margin: the cell under test holds Q = 0, then BL ramps up through the write
* With the lifted VSSR and both bitlines low, the cell drifts to a single state within microseconds,
* so a DC sweep has no held state to start from. The bitline ramps instead over 400 ns, about one
* access phase, because over a longer ramp the flip level follows the drift and not the bitline.
vwrite drive 0 pwl(0 0 50n 0 450n {vdd})
rwrite drive bl 1k
rother blbar 0 1k
xcell bl blbar wlb nw vdd_rail vssr 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* rest of the row, rewritten with its own data
rhigh vdd_rail high 1k
rlow low 0 1k
xcell1 high low wlb nw vdd_rail vssr 0 bitcell
xcell2 low high wlb nw vdd_rail vssr 0 bitcell
xcell3 high low wlb nw vdd_rail vssr 0 bitcell
xcell4 low high wlb nw vdd_rail vssr 0 bitcell
xcell5 high low wlb nw vdd_rail vssr 0 bitcell
xcell6 low high wlb nw vdd_rail vssr 0 bitcell
xcell7 high low wlb nw vdd_rail vssr 0 bitcell
xcell8 low high wlb nw vdd_rail vssr 0 bitcell
xcell9 high low wlb nw vdd_rail vssr 0 bitcell
xcell10 low high wlb nw vdd_rail vssr 0 bitcell
xcell11 high low wlb nw vdd_rail vssr 0 bitcell
xcell12 low high wlb nw vdd_rail vssr 0 bitcell
xcell13 high low wlb nw vdd_rail vssr 0 bitcell
xcell14 low high wlb nw vdd_rail vssr 0 bitcell
xcell15 high low wlb nw vdd_rail vssr 0 bitcell
.ic v(xcell1.q)={vdd} v(xcell3.q)={vdd} v(xcell5.q)={vdd} v(xcell7.q)={vdd} v(xcell9.q)={vdd} v(xcell11.q)={vdd} v(xcell13.q)={vdd} v(xcell15.q)={vdd}
.ic v(xcell2.q)=0 v(xcell4.q)=0 v(xcell6.q)=0 v(xcell8.q)=0 v(xcell10.q)=0 v(xcell12.q)=0 v(xcell14.q)=0
.ic v(xcell1.qb)=0 v(xcell3.qb)=0 v(xcell5.qb)=0 v(xcell7.qb)=0 v(xcell9.qb)=0 v(xcell11.qb)=0 v(xcell13.qb)=0 v(xcell15.qb)=0
.ic v(xcell2.qb)={vdd} v(xcell4.qb)={vdd} v(xcell6.qb)={vdd} v(xcell8.qb)={vdd} v(xcell10.qb)={vdd} v(xcell12.qb)={vdd} v(xcell14.qb)={vdd}

* write-assist selects of the row, asserted with the wordline
vselect select 0 pwl(0 0 50n 0 51n {vdd})
xrowdriver select 0 0 vdd_rail vdd_rail row sky130_fd_sc_hd__buf_2
xwritedriver select 0 0 vdd_rail vdd_rail wselb sky130_fd_sc_hd__inv_2

* the row's eight write-assist footers
xassist1 row wselb vssr vdd_rail 0 write_assist
xassist2 row wselb vssr vdd_rail 0 write_assist
xassist3 row wselb vssr vdd_rail 0 write_assist
xassist4 row wselb vssr vdd_rail 0 write_assist
xassist5 row wselb vssr vdd_rail 0 write_assist
xassist6 row wselb vssr vdd_rail 0 write_assist
xassist7 row wselb vssr vdd_rail 0 write_assist
xassist8 row wselb vssr vdd_rail 0 write_assist

.control
op
let level = v(vdd_rail)
set supply = $&level

* sweep both halves from the same input
dc vinput 0 $supply 5m
let x = v(in)
let n = length(x)
let root = sqrt(2)

* rotate the butterfly by 45 degrees; half B is mirrored about x = y
let ua = (v(outa) - x) / root
let va = (v(outa) + x) / root
let ub = (x - v(outb)) / root
let vb = (x + v(outb)) / root

* diagonal between the curves at each point of half A; ua falls and ub rises along the sweep
let gap = ua * 0
let found = ua * 0
let i = 0
let j = n - 2
while i < n
  while j >= 0
    if ub[j] <= ua[i]
      break
    end
    let j = j - 1
  end
  if j < 0
    break
  end
  if ua[i] <= ub[n - 1]
    let k = j
    if k > n - 2
      let k = n - 2
    end
    let t = (ua[i] - ub[k]) / (ub[k + 1] - ub[k])
    let gap[i] = va[i] - (vb[k] + t * (vb[k + 1] - vb[k]))
    let found[i] = 1
  end
  let i = i + 1
end

* take the metastable crossing nearest x = y; the diagonal is positive in the upper lobe
let middle = -1
let i = 0
while i < n - 1
  if found[i] > 0 and found[i + 1] > 0 and gap[i] > 0 and gap[i + 1] <= 0
    if middle < 0
      let middle = i
    else
      if abs(ua[i]) < abs(ua[middle])
        let middle = i
      end
    end
  end
  let i = i + 1
end

* largest square of each lobe
let upper = 0
let lower = 0
if middle >= 0
  let i = 0
  while i < n
    if found[i] > 0
      if i <= middle and gap[i] > upper
        let upper = gap[i]
      end
      if i > middle and -gap[i] > lower
        let lower = -gap[i]
      end
    end
    let i = i + 1
  end
end
let lobe = upper
if lower < upper
  let lobe = lower
end
if lobe > 0
  let read_snm = 1000 * lobe / root
  echo "read_snm_mv = $&read_snm"
else
  echo "Error: the butterfly has no metastable crossing or lacks a lobe"
end

* ramp the written bitline
tran 1n 500n
let level = v(bl)
let held = v(xcell.q) - v(xcell.qb)
let n = length(level)
let start = 0
while time[start] < 45n
  let start = start + 1
end
if held[start] >= 0
  echo "Error: the cell under test did not hold Q = 0 before the write"
else
  let flip = -1
  let i = start + 1
  while i < n
    if held[i] >= 0
      let flip = i
      break
    end
    let i = i + 1
  end
  if flip > 0
    let t = -held[flip - 1] / (held[flip] - held[flip - 1])
    let written = level[flip - 1] + t * (level[flip] - level[flip - 1])
    let write_margin = 1000 * ($supply - written)
    echo "write_margin_mv = $&write_margin"
  else
    echo "Error: the cell under test never flipped"
  end
end
.endc
.end
