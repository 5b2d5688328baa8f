access: clock to ready, done and dout for a write and a read of each data on word 63

.include benches/macro.inc

* TIMING
* The clock rises at tck/2 and every tck after, high for half the period and never less
* than 3.5 ns; inputs change half a period after each rise.
.param tck = {tck_ns*1n}
.param tr = 50p
.param thigh = {max(tck/2, 3.5n)}

* STIMULUS
* write 0000, read, write 1111, read, all on word 63 (row 15, select 3), whose bit 3 is
* the farthest cell; the output latches start at 1, so the reads move dout both ways
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {thigh-tr} {tck})
rclk clk_s clk 200
vaddr addr_s 0 {vdd}
ra0 addr_s addr0 200
ra1 addr_s addr1 200
ra2 addr_s addr2 200
ra3 addr_s addr3 200
ra4 addr_s addr4 200
ra5 addr_s addr5 200
vwe we_s 0 pwl(0 {vdd} {tck} {vdd} {tck+tr} 0 {2*tck} 0 {2*tck+tr} {vdd} {3*tck} {vdd} {3*tck+tr} 0)
rwe we_s we 200
vdin din_s 0 pwl(0 0 {2*tck} 0 {2*tck+tr} {vdd})
rdin0 din_s din0 200
rdin1 din_s din1 200
rdin2 din_s din2 200
rdin3 din_s din3 200

* STORAGE START
.include netlists/checkerboard_ic.sp

.tran 0.2n {4.5*tck - 0.1n} 0 0.5n
.control
run
rusage all
let tck = v(tck_n)[0]
let vdd = v(vdd)[0]
let vth = 0.5*vdd
echo "vdd $&vdd" > figures.txt
echo "tck $&tck" >> figures.txt

* EDGES OF EVERY CYCLE
* Each time is preset to -1 so that an edge not found shows as one before the clock.
echo "# cycle clk ready_fall ready_rise done dout0 dout1 dout2 dout3" > edges.txt
echo "# cycle low0 high0 low1 high1 low2 high2 low3 high3" > levels.txt
let n = 0
while n < 4
  let rise = n + 1
  let t_from = (n + 0.5)*tck - 0.2n
  let t_to = (n + 1.5)*tck - 0.2n
  let t_clk = -1
  let t_rf = -1
  let t_rr = -1
  let t_done = -1
  meas tran t_clk when v(clk)=$&vth rise=$&rise
  meas tran t_rf when v(ready)=$&vth fall=1 td=$&t_clk
  meas tran t_rr when v(ready)=$&vth rise=1 td=$&t_rf
  meas tran t_done when v(xmem.done)=$&vth rise=1 td=$&t_clk
  let t_d0 = -1
  let t_d1 = -1
  let t_d2 = -1
  let t_d3 = -1
  if n = 1
    meas tran t_d0 when v(dout0)=$&vth fall=1 td=$&t_clk
    meas tran t_d1 when v(dout1)=$&vth fall=1 td=$&t_clk
    meas tran t_d2 when v(dout2)=$&vth fall=1 td=$&t_clk
    meas tran t_d3 when v(dout3)=$&vth fall=1 td=$&t_clk
  end
  if n = 3
    meas tran t_d0 when v(dout0)=$&vth rise=1 td=$&t_clk
    meas tran t_d1 when v(dout1)=$&vth rise=1 td=$&t_clk
    meas tran t_d2 when v(dout2)=$&vth rise=1 td=$&t_clk
    meas tran t_d3 when v(dout3)=$&vth rise=1 td=$&t_clk
  end
  echo "$&n $&t_clk $&t_rf $&t_rr $&t_done $&t_d0 $&t_d1 $&t_d2 $&t_d3" >> edges.txt
  meas tran lo0 min v(dout0) from=$&t_from to=$&t_to
  meas tran hi0 max v(dout0) from=$&t_from to=$&t_to
  meas tran lo1 min v(dout1) from=$&t_from to=$&t_to
  meas tran hi1 max v(dout1) from=$&t_from to=$&t_to
  meas tran lo2 min v(dout2) from=$&t_from to=$&t_to
  meas tran hi2 max v(dout2) from=$&t_from to=$&t_to
  meas tran lo3 min v(dout3) from=$&t_from to=$&t_to
  meas tran hi3 max v(dout3) from=$&t_from to=$&t_to
  echo "$&n $&lo0 $&hi0 $&lo1 $&hi1 $&lo2 $&hi2 $&lo3 $&hi3" >> levels.txt
  let n = n + 1
end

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
.end
