wm: bitline-sweep trip point of one cell, less the boosted column's most negative level

.include benches/slice.inc

* SWEPT CELL
* Wordline and blb at vdda, bl ramped down from vdda until the cell that holds 1 flips.
* The sweep is a 20 ns ramp in the transient, not a .dc: the DC operating point of the
* whole deck needs gmin stepping, which drops the cell's nodeset and left it in either
* state. The cell settles in about 30 ps, so the ramp lags a static sweep by under 2 mV.
vbl bl_dut 0 pwl(0 {vdd} 20n -0.3)
xdut bl_dut vdda vdda vdda 0 bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* BOOSTED COLUMN
* select 3 alone: the written cell in row 15 and fifteen more cells holding 0
xcolumn bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 column_cells
.include netlists/column_cells.sp
.include netlists/wm_ic.sp

* The step may grow to 20 ps once the slice is idle. Against 5 ps the trip point moved by
* under 0.3 mV and the boosted minimum by under 1.1 mV in 240 samples at ss and sf.
.tran 5p 20n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(bl_dut) v(xdut.q) v(xdut.qb)
wrdata boost.txt v(blb3)
let vdd = v(vdd)[0]
echo "vdd $&vdd" > figures.txt

* STORAGE PAIRS
let last = length(time) - 1
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let r = 0
while r < 16
  set cell = "xcolumn.xr$&r"
  set cell = "{$cell}c0"
  let qf = v({$cell}.q)[0]
  let qbf = v({$cell}.qb)[0]
  let ql = v({$cell}.q)[last]
  let qbl = v({$cell}.qb)[last]
  echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
  let r = r + 1
end
rusage all
.endc
.end
