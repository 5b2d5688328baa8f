flip: two writes to the farthest cell, wordline rise to flip

.include benches/macro.inc

* TIMING
* The clock rises at tck/2 and 3tck/2; data changes on the falling edge between.
.param tck = {tck_ns*1n}
.param tr = 50p

* STIMULUS
* every input reaches the macro through 200 ohm with 50 ps edges
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {tck/2-tr} {tck})
rclk clk_s clk 200
* word 63 (row 15, select 3) holds the farthest cell (row 15, column 15) in bit 3
vaddr addr_s 0 {vdd}
ra0 addr_s addr0 200
ra1 addr_s addr1 200
ra2 addr_s addr2 200
ra3 addr_s addr3 200
ra4 addr_s addr4 200
ra5 addr_s addr5 200
vwe we_s 0 {vdd}
rwe we_s we 200
* 0000 then 1111, so the farthest cell flips both ways
vdin din_s 0 pulse(0 {vdd} {tck} {tr} {tr} {2*tck} {4*tck})
rdin0 din_s din0 200
rdin1 din_s din1 200
rdin2 din_s din2 200
rdin3 din_s din3 200

* STORAGE START
.include netlists/checkerboard_ic.sp

.tran 0.2n {2.4*tck}
.control
run
let tck = v(tck_n)[0]
let vdd = v(vdd)[0]
let code = v(code_n)[0]
let vth = 0.5*vdd
echo "vdd $&vdd" > figures.txt
let q = v(xmem.xarray.xr15c15.q)
let qb = v(xmem.xarray.xr15c15.qb)
let diff = q - qb

* FIRST WRITE, 1 TO 0
let t_wl0 = -1
let t_flip0 = -1
let t_done0 = -1
let t_close0 = -1
meas tran t_wl0 when v(xmem.wl15)=$&vth rise=1
meas tran t_flip0 when diff=0 fall=1
meas tran t_done0 when v(xmem.done)=$&vth rise=1
meas tran t_close0 when v(xmem.wl15)=$&vth fall=1
meas tran zero0 max v(xmem.bl15) from=$&t_done0 to=$&t_close0

* SECOND WRITE, 0 TO 1
let t_edge = 1.5*tck
let t_wl1 = -1
let t_flip1 = -1
let t_done1 = -1
let t_close1 = -1
meas tran t_wl1 when v(xmem.wl15)=$&vth rise=1 td=$&t_edge
meas tran t_flip1 when diff=0 rise=1 td=$&t_edge
meas tran t_done1 when v(xmem.done)=$&vth rise=1 td=$&t_edge
meas tran t_close1 when v(xmem.wl15)=$&vth fall=1 td=$&t_edge
meas tran zero1 max v(xmem.blb15) from=$&t_done1 to=$&t_close1

* RELEASE OF THE FIRST WRITE
* Edges of slice 3, which holds the farthest cell, against the wordline rise; the slice
* benches take their timing from these. Each is printed only when it was found.
let t_kick0 = -1
let t_wsel0 = -1
let t_clamp0 = -1
let t_rel0 = -1
let t_pch0 = -1
let t_wen0 = -1
meas tran t_wen0 when v(xmem.wen)=$&vth fall=1 td=$&t_wl0
meas tran t_wsel0 when v(xmem.wsel3)=$&vth fall=1 td=$&t_wl0
meas tran t_pch0 when v(xmem.pch)=$&vth fall=1 td=$&t_wl0
if code > 0
  meas tran t_kick0 when v(xmem.xgen3.ba)=0.9*$&vdd fall=1 td=$&t_wl0
  meas tran t_rel0 when v(xmem.xgen3.ba)=0.1*$&vdd rise=1 td=$&t_kick0
  meas tran t_clamp0 when v(xmem.xgen3.cg)=$&vth rise=1 td=$&t_kick0
end
if t_wl0 > 0 and t_close0 > t_wl0
  let close_ns = 1e9*(t_close0 - t_wl0)
  echo "close_after_wl_ns $&close_ns" >> figures.txt
end
if t_wl0 > 0 and t_kick0 > t_wl0
  let kick_ns = 1e9*(t_kick0 - t_wl0)
  echo "kick_after_wl_ns $&kick_ns" >> figures.txt
end
if t_wl0 > 0 and t_rel0 > t_kick0 and t_kick0 > t_wl0
  let rel_ns = 1e9*(t_rel0 - t_wl0)
  echo "release_after_wl_ns $&rel_ns" >> figures.txt
end
if t_wl0 > 0 and t_clamp0 > t_kick0 and t_kick0 > t_wl0
  let clamp_ns = 1e9*(t_clamp0 - t_wl0)
  echo "clamp_on_after_wl_ns $&clamp_ns" >> figures.txt
end
if t_wl0 > 0 and t_wen0 > t_wl0
  let wen_ns = 1e9*(t_wen0 - t_wl0)
  echo "driver_off_after_wl_ns $&wen_ns" >> figures.txt
end
* negative when the kick is released after the write mux has closed
if t_wsel0 > t_wl0 and t_rel0 > t_kick0 and t_kick0 > t_wl0 and t_wl0 > 0
  let order_ns = 1e9*(t_wsel0 - t_rel0)
  echo "release_to_mux_off_ns $&order_ns" >> figures.txt
end
if t_wl0 > 0 and t_wsel0 > t_wl0
  let wsel_ns = 1e9*(t_wsel0 - t_wl0)
  echo "write_mux_off_after_wl_ns $&wsel_ns" >> figures.txt
end
if t_wl0 > 0 and t_pch0 > t_wl0
  let pch_ns = 1e9*(t_pch0 - t_wl0)
  echo "precharge_after_wl_ns $&pch_ns" >> figures.txt
end

* ISOLATED BITLINE
* the zero-side bitline's lowest level from wordline close until precharge returns
if t_close0 > t_wl0 and t_pch0 > t_close0
  meas tran low0 min v(xmem.bl15) from=$&t_close0 to=$&t_pch0
  let low0_mv = 1000*low0
  echo "after_close_min_mv $&low0_mv" >> figures.txt
  meas tran pre0 find v(xmem.bl15) at=$&t_pch0
  let pre0_mv = 1000*pre0
  echo "at_precharge_mv $&pre0_mv" >> figures.txt
end

let flip0 = 1e9*(t_flip0 - t_wl0)
let flip1 = 1e9*(t_flip1 - t_wl1)
echo "first_flip_ns $&flip0" >> figures.txt
echo "second_flip_ns $&flip1" >> figures.txt
echo "first_edge_ns $&t_wl0" >> figures.txt
let z0 = 1000*zero0
let z1 = 1000*zero1
echo "zero_side_first_mv $&z0" >> figures.txt
echo "zero_side_second_mv $&z1" >> figures.txt
let times_ok = 1
if t_wl0 < 0 or t_flip0 < 0 or t_wl1 < 0 or t_flip1 < 0 or t_done0 < 0 or t_done1 < 0
  let times_ok = 0
end
if t_flip0 > t_edge or t_wl0 > t_edge
  let times_ok = 0
end
echo "times_ok $&times_ok" >> figures.txt

* STORAGE PAIRS
let last = length(time) - 1
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let r = 0
while r < 16
  let c = 0
  while c < 16
    set cell = "xr$&r"
    set cell = "{$cell}c$&c"
    let qf = v(xmem.xarray.{$cell}.q)[0]
    let qbf = v(xmem.xarray.{$cell}.qb)[0]
    let ql = v(xmem.xarray.{$cell}.q)[last]
    let qbl = v(xmem.xarray.{$cell}.qb)[last]
    echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
    let c = c + 1
  end
  let r = r + 1
end
rusage all
.endc
.end
