wm: lowest level of the boosted column in a write at the default code

.include benches/slice.inc

* BOOSTED COLUMN
* select 3 alone: the written cell in row 15 and fifteen more cells holding 0
xcolumn bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 column_cells
.include netlists/column_cells.sp
.include netlists/wm_ic.sp

* The step may grow to 20 ps once the slice is idle. Against 5 ps the boosted minimum moved by
* under 1.1 mV in 240 samples at ss and sf. The written cell resolves well after the write at
* the lowest supplies, hence the 20 ns run.
.tran 5p 20n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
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
