checkerboard: checkerboard and inverse on 16 words, written and read at the corner's clock

.include benches/macro.inc

* ACCURACY
* reltol 1e-3 here only: on the second sequencer every corner ran through with the same words
* and the write energy within 1.5% of 3e-4 (design notes, checkerboard CPU at two tolerances).
.options reltol=1e-3

* TIMING
* The clock rises at tck/2 and every tck after; inputs change half a period after each rise.
* It stays high for half the period, and never less than the 3.5 ns that the macro needs.
.param tck = {tck_ns*1n}
.param tr = 50p
.param thigh = {max(tck/2, 3.5n)}

* STIMULUS
* every input reaches the macro through 200 ohm with 50 ps edges
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {thigh-tr} {tck})
rclk clk_s clk 200
* word k = cycle mod 16 sits at row k and select k mod 4
va0 a0_s 0 pulse(0 {vdd} {tck} {tr} {tr} {tck-tr} {2*tck})
ra0 a0_s addr0 200
va1 a1_s 0 pulse(0 {vdd} {2*tck} {tr} {tr} {2*tck-tr} {4*tck})
ra1 a1_s addr1 200
va2 a2_s 0 pulse(0 {vdd} {tck} {tr} {tr} {tck-tr} {2*tck})
ra2 a2_s addr2 200
va3 a3_s 0 pulse(0 {vdd} {2*tck} {tr} {tr} {2*tck-tr} {4*tck})
ra3 a3_s addr3 200
va4 a4_s 0 pulse(0 {vdd} {4*tck} {tr} {tr} {4*tck-tr} {8*tck})
ra4 a4_s addr4 200
va5 a5_s 0 pulse(0 {vdd} {8*tck} {tr} {tr} {8*tck-tr} {16*tck})
ra5 a5_s addr5 200
* 16 writes, 16 reads, then again with the inverse
vwe we_s 0 pulse({vdd} 0 {16*tck} {tr} {tr} {16*tck-tr} {32*tck})
rwe we_s we 200
vdin din_s 0 pulse(0 {vdd} {32*tck} {tr} {tr} {40*tck} {80*tck})
rdin0 din_s din0 200
rdin1 din_s din1 200
rdin2 din_s din2 200
rdin3 din_s din3 200

* STORAGE START
.include netlists/checkerboard_ic.sp

* SAVED NODES
* only what the control section reads, every storage node for the end check
.save v(vdd) v(vdda) i(vpin) i(vpina) v(tck_n) v(code_n) v(clk) v(dout0) v(dout1) v(dout2) v(dout3)
.save v(xmem.pch) v(xmem.wsel0) v(xmem.wsel1) v(xmem.wsel2) v(xmem.wsel3) v(xmem.xseq.start_clear_b)
.save v(xmem.xgen0.cg) v(xmem.xgen0.ba)
.include netlists/checkerboard_saves.sp

* The largest step is 0.5 ns. At 2 ns the merged macro stopped at ff and fs with no step
* small enough to converge, as a recorded random sequence had; the design notes keep the runs.
.tran 0.2n {64.5*tck - 0.1n} 0 0.5n
.control
run
rusage all
let tck = v(tck_n)[0]
let code = v(code_n)[0]
let vdd = v(vdd)[0]
let vth = 0.5*vdd
let p = v(vdd)*i(vpin) + v(vdda)*i(vpina)
echo "vdd $&vdd" > figures.txt
echo "code $&code" >> figures.txt
echo "# cycle dout0 dout1 dout2 dout3" > reads.txt

* READS AND WRITE ENERGY
let energy = 0
let writes = 0
let clamp_kick = 1
let wl_release = 1
let phase_precharge = 1
let zero_side = -1
let missing = 0
let recovery = 1
let removal = 1
let high_left = 1
let n = 0
while n < 64
  let t_edge = (n + 0.5)*tck
  let t_end = (n + 1.5)*tck
  let t_sample = t_end - 0.2n
  let k = n - 16*floor(n/16)
  let s = k - 4*floor(k/4)
  let block = floor(n/16)

  * START LATCH RESET
  * stop asserts and releases the start latch's reset inside the high phase; the release
  * must keep clear of both clock edges around it
  let t_rise = -1
  let t_stop = -1
  let t_clear = -1
  let t_fall = -1
  let t_before = t_edge - 0.1n
  meas tran t_rise when v(clk)=$&vth rise=1 td=$&t_before
  meas tran t_stop when v(xmem.xseq.start_clear_b)=$&vth fall=1 td=$&t_edge
  meas tran t_clear when v(xmem.xseq.start_clear_b)=$&vth rise=1 td=$&t_edge
  meas tran t_fall when v(clk)=$&vth fall=1 td=$&t_edge
  if t_rise < 0 or t_stop < 0 or t_clear < t_stop or t_fall < 0
    let missing = 1
  else
    if t_rise + tck - t_clear < recovery
      let recovery = t_rise + tck - t_clear
    end
    if t_clear - t_rise < removal
      let removal = t_clear - t_rise
    end
    if t_fall - t_stop < high_left
      let high_left = t_fall - t_stop
    end
  end
  if block = 1 or block = 3
    meas tran d0 find v(dout0) at=$&t_sample
    meas tran d1 find v(dout1) at=$&t_sample
    meas tran d2 find v(dout2) at=$&t_sample
    meas tran d3 find v(dout3) at=$&t_sample
    echo "$&n $&d0 $&d1 $&d2 $&d3" >> reads.txt
  else
    meas tran e_cycle integ p from=$&t_edge to=$&t_end
    let energy = energy + e_cycle
    let writes = writes + 1
    let t_wsel = -1
    let t_pch = -1
    meas tran t_wsel when v(xmem.wsel$&s)=$&vth fall=1 td=$&t_edge
    meas tran t_pch when v(xmem.pch)=$&vth fall=1 td=$&t_edge
    let m3 = t_pch - t_wsel
    if t_wsel < 0 or t_pch < 0
      let missing = 1
    end
    if m3 < phase_precharge
      let phase_precharge = m3
    end
    if code > 0
      let t_off = -1
      let t_kick = -1
      let t_wl = -1
      let t_rel = -1
      meas tran t_off when v(xmem.xgen0.cg)=0.3 fall=1 td=$&t_edge
      meas tran t_kick when v(xmem.xgen0.ba)=0.9*$&vdd fall=1 td=$&t_edge
      meas tran t_wl when v(xmem.wl$&k)=$&vth fall=1 td=$&t_edge
      meas tran t_rel when v(xmem.xgen0.ba)=0.1*$&vdd rise=1 td=$&t_kick
      let m1 = t_kick - t_off
      let m2 = t_rel - t_wl
      if t_off < 0 or t_kick < 0 or t_wl < 0 or t_rel < 0
        let missing = 1
        let t_off = t_edge
      end
      if m1 < clamp_kick
        let clamp_kick = m1
      end
      if m2 < wl_release
        let wl_release = m2
      end
      let i = 0
      while i < 4
        let c = 4*i + s
        if block = 0
          meas tran vz find v(xmem.bl$&c) at=$&t_off
        else
          meas tran vz find v(xmem.blb$&c) at=$&t_off
        end
        if vz > zero_side
          let zero_side = vz
        end
        let i = i + 1
      end
    end
  end
  let n = n + 1
end
let write_pj = 1e12*energy/writes
echo "write_pj $&write_pj" >> figures.txt
echo "writes $&writes" >> figures.txt
echo "edges_missing $&missing" >> figures.txt
let phase_precharge_ns = 1e9*phase_precharge
echo "write_phase_to_precharge_ns $&phase_precharge_ns" >> figures.txt
let recovery_ns = 1e9*recovery
let removal_ns = 1e9*removal
let high_left_ns = 1e9*high_left
echo "start_reset_recovery_ns $&recovery_ns" >> figures.txt
echo "start_reset_removal_ns $&removal_ns" >> figures.txt
echo "stop_before_clock_fall_ns $&high_left_ns" >> figures.txt
if code > 0
  let clamp_kick_ns = 1e9*clamp_kick
  let wl_release_ns = 1e9*wl_release
  let zero_side_mv = 1000*zero_side
  echo "clamp_off_to_kick_ns $&clamp_kick_ns" >> figures.txt
  echo "wordline_low_to_release_ns $&wl_release_ns" >> figures.txt
  echo "zero_side_at_clamp_off_mv $&zero_side_mv" >> figures.txt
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
