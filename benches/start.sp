start: the start procedure from a worst power-up state of the sequencer, chosen by start_case

.include benches/macro.inc

* TIMING
* Cases 0 to 2 power up with the clock high until tck/2, case 3 with it low. The start
* procedure's read edge is at tck, a write to word 63 at 2tck and its read back at 3tck.
.param tck = {tck_ns*1n}
.param tr = 50p
.param thigh = {max(tck/2, 3.5n)}
.param clk_start = {start_case < 3 ? vdd : 0}

* POWER-UP STATE OF THE SEQUENCER
* hold_set fills the write's end chain as a kick would, d3_set the release chain after d2
.param hold_set = {start_case == 1 || start_case == 3}
.param d3_set = {start_case == 2}
.param hold_odd = {hold_set ? 0 : vdd}
.param hold_even = {hold_set ? vdd : 0}
.param pch_odd = {d3_set ? 0 : vdd}
.param pch_even = {d3_set ? vdd : 0}

* start latch set
.ic v(xmem.xseq.xstart_latch.qint)={vdd} v(xmem.xseq.xstart_latch.qint_b)=0

* input latches: a write of 1010 to word 42 (row 10, select 2) at code 11
.ic v(xmem.xseq.xregister_0_latch.qint)=0 v(xmem.xseq.xregister_0_latch.qint_b)={vdd}
.ic v(xmem.xseq.xregister_1_latch.qint)={vdd} v(xmem.xseq.xregister_1_latch.qint_b)=0
.ic v(xmem.xseq.xregister_2_latch.qint)=0 v(xmem.xseq.xregister_2_latch.qint_b)={vdd}
.ic v(xmem.xseq.xregister_3_latch.qint)={vdd} v(xmem.xseq.xregister_3_latch.qint_b)=0
.ic v(xmem.xseq.xregister_4_latch.qint)=0 v(xmem.xseq.xregister_4_latch.qint_b)={vdd}
.ic v(xmem.xseq.xregister_5_latch.qint)={vdd} v(xmem.xseq.xregister_5_latch.qint_b)=0
.ic v(xmem.xseq.xregister_6_latch.qint)=0 v(xmem.xseq.xregister_6_latch.qint_b)={vdd}
.ic v(xmem.xseq.xregister_7_latch.qint)={vdd} v(xmem.xseq.xregister_7_latch.qint_b)=0
.ic v(xmem.xseq.xregister_8_latch.qint)=0 v(xmem.xseq.xregister_8_latch.qint_b)={vdd}
.ic v(xmem.xseq.xregister_9_latch.qint)={vdd} v(xmem.xseq.xregister_9_latch.qint_b)=0
.ic v(xmem.xseq.xregister_10_latch.qint)={vdd} v(xmem.xseq.xregister_10_latch.qint_b)=0
.ic v(xmem.xseq.xregister_11_latch.qint)={vdd} v(xmem.xseq.xregister_11_latch.qint_b)=0
.ic v(xmem.xseq.xregister_12_latch.qint)={vdd} v(xmem.xseq.xregister_12_latch.qint_b)=0

* chains
* Every chain net is held, busy included, so that the operating point is the power-up state
* and not an access already run to its end with the start latch held set.
.ic v(xmem.xseq.busy)=0 v(xmem.xseq.go_chain_1)={vdd} v(xmem.xseq.d1)=0
.ic v(xmem.xseq.mux_chain_1)={vdd} v(xmem.xseq.mux_chain_2)=0 v(xmem.xseq.mux_chain_3)={vdd}
.ic v(xmem.xseq.d2)=0
.ic v(xmem.xseq.pch_chain_1)={pch_odd} v(xmem.xseq.pch_chain_2)={pch_even}
.ic v(xmem.xseq.pch_chain_3)={pch_odd} v(xmem.xseq.pch_chain_4)={pch_even}
.ic v(xmem.xseq.pch_chain_5)={pch_odd} v(xmem.xseq.d3)={pch_even}
.ic v(xmem.xseq.hold_chain_1)={hold_odd} v(xmem.xseq.hold_chain_2)={hold_even}
.ic v(xmem.xseq.hold_chain_3)={hold_odd} v(xmem.xseq.hold_chain_4)={hold_even}
.ic v(xmem.xseq.hold_chain_5)={hold_odd} v(xmem.xseq.hold_chain_6)={hold_even}
.ic v(xmem.xseq.hold_chain_7)={hold_odd} v(xmem.xseq.hold_chain_8)={hold_even}
.ic v(xmem.xseq.hold_chain_9)={hold_odd} v(xmem.xseq.hold_end)={hold_even}
.ic v(ready)={vdd}

* STIMULUS
* every input reaches the macro through 200 ohm with 50 ps edges
vclk clk_s clk_p pulse(0 {vdd} {tck} {tr} {tr} {thigh-tr} {tck})
vpower clk_p 0 pwl(0 {clk_start} {tck/2} {clk_start} {tck/2+tr} 0)
rclk clk_s clk 200
* read word 3 (row 0, select 3, holding 1100), then write 0011 to word 63 and read it
vsel sel_s 0 {vdd}
ra0 sel_s addr0 200
ra1 sel_s addr1 200
vrow row_s 0 pwl(0 0 {1.5*tck} 0 {1.5*tck+tr} {vdd})
ra2 row_s addr2 200
ra3 row_s addr3 200
ra4 row_s addr4 200
ra5 row_s addr5 200
vwe we_s 0 pwl(0 0 {1.5*tck} 0 {1.5*tck+tr} {vdd} {2.5*tck} {vdd} {2.5*tck+tr} 0)
rwe we_s we 200
vdhigh dhigh_s 0 {vdd}
rdin0 dhigh_s din0 200
rdin1 dhigh_s din1 200
rdin2 0 din2 200
rdin3 0 din3 200
vcase case_n 0 {start_case}

* STORAGE START
.include netlists/checkerboard_ic.sp

* SAVED NODES
* the storage pairs are added in the control section
.save v(vdd) v(tck_n) v(case_n) v(clk) v(ready) v(dout0) v(dout1) v(dout2) v(dout3)
.save v(xmem.xseq.armed) v(xmem.xseq.busy) v(xmem.xseq.start_clear_b) v(xmem.xseq.hold_end)
.save v(xmem.xseq.d3) v(xmem.xseq.latch_open) v(xmem.pch) v(xmem.wl_en)

.tran 0.2n {4*tck - 0.1n} 0 0.5n
.control
let r = 0
while r < 16
  let c = 0
  while c < 16
    set cell = "xr$&r"
    set cell = "{$cell}c$&c"
    save v(xmem.xarray.{$cell}.q) v(xmem.xarray.{$cell}.qb)
    let c = c + 1
  end
  let r = r + 1
end
let i = 0
while i < 4
  set cell = "xsa$&i"
  save v(xmem.{$cell}.q) v(xmem.{$cell}.qb)
  let i = i + 1
end
let b = 0
while b < 13
  set cell = "xregister_$&b"
  set cell = "{$cell}_latch"
  save v(xmem.xseq.{$cell}.qint) v(xmem.xseq.{$cell}.qint_b)
  let b = b + 1
end
save v(xmem.xseq.xstart_latch.qint) v(xmem.xseq.xstart_latch.qint_b)
run
rusage all
let tck = v(tck_n)[0]
let vdd = v(vdd)[0]
let start_case = v(case_n)[0]
let vth = 0.5*vdd
echo "vdd $&vdd" > figures.txt
echo "tck $&tck" >> figures.txt
echo "case $&start_case" >> figures.txt

* START PROCEDURE READ
* Times are preset to -1, so an edge that is not found shows as one before the clock.
let t_edge = tck - 0.2n
let t_next = 2*tck
let t_clk = -1
let t_ready_fall = -1
let t_ready_rise = -1
meas tran t_clk when v(clk)=$&vth rise=1 td=$&t_edge
meas tran t_ready_fall when v(ready)=$&vth fall=1 td=$&t_clk
meas tran t_ready_rise when v(ready)=$&vth rise=1 td=$&t_ready_fall
echo "t_clk $&t_clk" >> figures.txt
echo "t_ready_fall $&t_ready_fall" >> figures.txt
echo "t_ready_rise $&t_ready_rise" >> figures.txt
let t_sample = t_next - 0.6n
meas tran ready_start find v(ready) at=$&t_sample
echo "ready_start $&ready_start" >> figures.txt

* OUTPUT LEVELS
* after the start read, 0.6 ns before the write's edge, and at the end of the read back
echo "# access dout0 dout1 dout2 dout3" > reads.txt
meas tran d0 find v(dout0) at=$&t_sample
meas tran d1 find v(dout1) at=$&t_sample
meas tran d2 find v(dout2) at=$&t_sample
meas tran d3 find v(dout3) at=$&t_sample
echo "start $&d0 $&d1 $&d2 $&d3" >> reads.txt
let t_sample = 4*tck - 0.2n
meas tran d0 find v(dout0) at=$&t_sample
meas tran d1 find v(dout1) at=$&t_sample
meas tran d2 find v(dout2) at=$&t_sample
meas tran d3 find v(dout3) at=$&t_sample
echo "back $&d0 $&d1 $&d2 $&d3" >> reads.txt

* POWER-UP EVENTS
* first edges of the start loop before the start edge, kept for reading a failed case
let t_look = tck - 0.2n
echo "# node level_at_0 first_rise first_fall level_before_edge" > events.txt
foreach node xmem.xseq.armed xmem.xseq.busy xmem.xseq.start_clear_b xmem.xseq.hold_end xmem.xseq.d3 xmem.pch xmem.wl_en xmem.xseq.latch_open ready
  let t_up = -1
  let t_down = -1
  meas tran t_up when v($node)=$&vth rise=1 from=0 to=$&t_look
  meas tran t_down when v($node)=$&vth fall=1 from=0 to=$&t_look
  meas tran level_first find v($node) at=0
  meas tran level_look find v($node) at=$&t_look
  echo "$node $&level_first $&t_up $&t_down $&level_look" >> events.txt
end

* STORAGE PAIRS
let last = length(time) - 1
echo "# cell a_first b_first a_last b_last" > pairs.txt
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
let b = 0
while b < 13
  set cell = "xregister_$&b"
  set cell = "{$cell}_latch"
  let qf = v(xmem.xseq.{$cell}.qint)[0]
  let qbf = v(xmem.xseq.{$cell}.qint_b)[0]
  let ql = v(xmem.xseq.{$cell}.qint)[last]
  let qbl = v(xmem.xseq.{$cell}.qint_b)[last]
  echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
  let b = b + 1
end
let qf = v(xmem.xseq.xstart_latch.qint)[0]
let qbf = v(xmem.xseq.xstart_latch.qint_b)[0]
let ql = v(xmem.xseq.xstart_latch.qint)[last]
let qbl = v(xmem.xseq.xstart_latch.qint_b)[last]
echo "xstart_latch $&qf $&qbf $&ql $&qbl" >> pairs.txt
.endc
.end
