halfsel: least storage difference of the half-selected cells of row 15 during and after a read

.include benches/read.inc

* CELLS
* all four columns with their 16 cells; row 15 of columns 0 to 2 is half-selected
xcells bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 slice_cells
.include netlists/slice_cells.sp

* Sae stays low: the amplifier only loads the read lines here.
vsae sae_s 0 0
rsae sae_s sae 200

* STORAGE START
.param data = 0
.include netlists/halfsel_ic.sp
.ic v(xsa.q)={vdd} v(xsa.qb)=0

* A 10 ps largest step lowered the least storage difference by under 1 mV against 5 ps over
* the 80 runs of the halfsel rows.
.tran 5p {t_pre + 0.6n} 0 10p
.save v(vdd) v(vdda) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2)
+ v(xcells.xr15c0.q) v(xcells.xr15c0.qb) v(xcells.xr15c1.q) v(xcells.xr15c1.qb)
+ v(xcells.xr15c2.q) v(xcells.xr15c2.qb) v(xcells.xr15c3.q) v(xcells.xr15c3.qb)
+ v(xsa.q) v(xsa.qb)
.control
run
rusage all
let vdd = v(vdd)[0]
let last = length(time) - 1
echo "vdd $&vdd" > figures.txt

* HALF-SELECTED CELLS
* the difference of each cell's high node over its low node, least from the precharge
* release on; the cell's bit comes from its first point
echo "# cell bit least_mv" > half.txt
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let lift = -1
let s = 0
while s < 4
  set cell = "xcells.xr15c$&s"
  let qf = v({$cell}.q)[0]
  let qbf = v({$cell}.qb)[0]
  let ql = v({$cell}.q)[last]
  let qbl = v({$cell}.qb)[last]
  echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
  if s < 3
    let stored = 0
    if qf > qbf
      let stored = 1
    end
    let diff = v({$cell}.qb) - v({$cell}.q)
    if stored = 1
      let diff = v({$cell}.q) - v({$cell}.qb)
    end
    meas tran least min diff from=0.1n
    let least_mv = 1000*least
    echo "$cell $&stored $&least_mv" >> half.txt
    meas tran bl_top max v(bl$&s) from=0.1n
    meas tran blb_top max v(blb$&s) from=0.1n
    let top = max(bl_top, blb_top) - v(vdda)[0]
    if top > lift
      let lift = top
    end
  end
  let s = s + 1
end
let lift_mv = 1000*lift
echo "lift_mv $&lift_mv" >> figures.txt
.endc
.end
