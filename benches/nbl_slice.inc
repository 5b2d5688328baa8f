.include benches/slice.inc

* COLUMNS
* row 15 is the written row, the other rows keep their wordlines low
xcells bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 slice_cells
.include netlists/slice_cells.sp

* STORAGE START
* the written cell and the rest of its column hold 0, so every high node faces the boosted bitline
.include netlists/nbl_ic.sp

.tran 5p {t_stop}
.control
run
let code = v(code_n)[0]
let vdd = v(vdd)[0]
echo "vdd $&vdd" > figures.txt
echo "code $&code" >> figures.txt
let t_kick = v(tkick_n)[0]
let t_wloff = v(twloff_n)[0]
meas tran vneg min v(blb3) from=$&t_kick to=$&t_wloff
meas tran vclose find v(blb3) at=$&t_wloff
meas tran vzero find v(blb3) at=$&t_kick
let depth = -1000*vneg
let close = -1000*vclose
let zero = 1000*vzero
echo "depth_mv $&depth" >> figures.txt
echo "close_mv $&close" >> figures.txt
echo "zero_side_at_clamp_off_mv $&zero" >> figures.txt
if code > 0
  meas tran tba when v(xgen.ba)=0.9*vdd fall=1
  meas tran vcg find v(xgen.cg) at=tba
  echo "clamp_gate_at_kick_v $&vcg" >> figures.txt
end

* STORAGE PAIRS
let last = length(time) - 1
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let r = 0
while r < 16
  let c = 0
  while c < 4
    set cell = "xcells.xr$&r"
    set cell = "{$cell}c$&c"
    let qf = v({$cell}.q)[0]
    let qbf = v({$cell}.qb)[0]
    let ql = v({$cell}.q)[last]
    let qbl = v({$cell}.qb)[last]
    echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
    let c = c + 1
  end
  let r = r + 1
end

* NEXT LOWER CODE
if code > 0
  let lower = code - 1
  echo "lower_code $&lower" >> figures.txt
  alterparam code = $&lower
  reset
  run
  let t_kick = v(tkick_n)[0]
  let t_wloff = v(twloff_n)[0]
  meas tran vlow min v(blb3) from=$&t_kick to=$&t_wloff
  let depth_lower = -1000*vlow
  echo "depth_lower_mv $&depth_lower" >> figures.txt
end
rusage all
.endc
