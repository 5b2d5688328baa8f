* Whole macro running an access sequence; the deck includes its stimulus after this file.

.include benches/macro.inc

* TIMING
* The clock rises at tck/2 and every tck after; inputs change half a period after each rise.
.param tck = {tck_ns*1n}
.param tr = 50p
.param thigh = {max(tck/2, 3.5n)}
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {thigh-tr} {tck})
rclk clk_s clk 200

* The largest step is 0.5 ns. At 1 and 2 ns a recorded sequence stopped at fs with no step
* small enough to converge; the design notes keep the runs.
.tran 0.2n {(cycles+0.5)*tck - 0.1n} 0 0.5n
.control
run
rusage all
let tck = v(tck_n)[0]
let cycles = v(cycles_n)[0]
let vdd = v(vdd)[0]
let vdda = v(vdda)[0]
echo "vdd $&vdd" > figures.txt
echo "vdda $&vdda" >> figures.txt
echo "cycles $&cycles" >> figures.txt

* OUTPUTS AT THE END OF EVERY CYCLE
echo "# cycle dout0 dout1 dout2 dout3" > reads.txt
let n = 0
while n < cycles
  let t_sample = (n + 1.5)*tck - 0.2n
  meas tran d0 find v(dout0) at=$&t_sample
  meas tran d1 find v(dout1) at=$&t_sample
  meas tran d2 find v(dout2) at=$&t_sample
  meas tran d3 find v(dout3) at=$&t_sample
  echo "$&n $&d0 $&d1 $&d2 $&d3" >> reads.txt
  let n = n + 1
end

* PRECHARGE AT EACH NEXT EDGE
* the lowest bitline and read line as each access after the first starts, and at the end
echo "# cycle bitline_low readline_low" > precharge.txt
let last = length(time) - 1
let n = 1
while n <= cycles
  let bl_low = vdda
  let rl_low = vdda
  let c = 0
  while c < 16
    if n < cycles
      let t_edge = (n + 0.5)*tck
      meas tran vt find v(xmem.bl$&c) at=$&t_edge
      meas tran vc find v(xmem.blb$&c) at=$&t_edge
    else
      let vt = v(xmem.bl$&c)[last]
      let vc = v(xmem.blb$&c)[last]
    end
    if vt < bl_low
      let bl_low = vt
    end
    if vc < bl_low
      let bl_low = vc
    end
    let c = c + 1
  end
  let i = 0
  while i < 4
    if n < cycles
      meas tran vt find v(xmem.rlt$&i) at=$&t_edge
      meas tran vc find v(xmem.rlc$&i) at=$&t_edge
    else
      let vt = v(xmem.rlt$&i)[last]
      let vc = v(xmem.rlc$&i)[last]
    end
    if vt < rl_low
      let rl_low = vt
    end
    if vc < rl_low
      let rl_low = vc
    end
    let i = i + 1
  end
  echo "$&n $&bl_low $&rl_low" >> precharge.txt
  let n = n + 1
end

* STORAGE PAIRS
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
let i = 0
while i < 4
  set cell = "xsa$&i"
  let qf = v(xmem.{$cell}.q)[0]
  let qbf = v(xmem.{$cell}.qb)[0]
  let ql = v(xmem.{$cell}.q)[last]
  let qbl = v(xmem.{$cell}.qb)[last]
  echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
  let i = i + 1
end
.endc
