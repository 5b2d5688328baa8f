setup_hold: least input setup and hold of the sequencer's input latches, by bisection

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1

* TIMING
* The input latches are transparent while the clock is low and follow pattern A, and the one
* clock edge at t2 must leave them holding B, the inverse of A. The inputs change from A to B
* tsu before the edge and back to A th after it (50% points of the sources).
.param tr = 50p
.param t2 = 2n
.param thigh = 3.5n
.param tsu = 1.5n
.param th = 2n
vclk clk_s 0 pulse(0 {vdd} {t2-tr/2} {tr} {tr} {thigh-tr} {4*thigh})
rclk clk_s clk 200

* STIMULUS
* Inputs of the rising group hold 0 in A, those of the falling group 1, so every latch
* moves and both directions are timed in each run.
vrise rise_s 0 pwl(0 0 {t2-tsu-tr/2} 0 {t2-tsu+tr/2} {vdd} {t2+th-tr/2} {vdd} {t2+th+tr/2} 0)
vfall fall_s 0 pwl(0 {vdd} {t2-tsu-tr/2} {vdd} {t2-tsu+tr/2} 0 {t2+th-tr/2} 0 {t2+th+tr/2} {vdd})
ra0 rise_s addr0 200
ra1 fall_s addr1 200
ra2 rise_s addr2 200
ra3 fall_s addr3 200
ra4 rise_s addr4 200
ra5 fall_s addr5 200
rdin0 rise_s din0 200
rdin1 fall_s din1 200
rdin2 rise_s din2 200
rdin3 fall_s din3 200
rwe rise_s we 200
rnbl0 fall_s nbl0 200
rnbl1 rise_s nbl1 200
vdone done_s 0 0
rdone done_s done 200
rwdone done_s wdone 200

* SEQUENCER
xseq clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we nbl0 nbl1 done wdone
+ row0 row1 row2 row3 wl_en pch wen wsel0 wsel1 wsel2 wsel3 rd rsel_b0 rsel_b1 rsel_b2 rsel_b3
+ sae dq0 dq1 dq2 dq3 clamp kick_en0 kick_en1 kick_en2 ready vdd 0 sequencer
.include build/sequencer.sp
.include build/stdcells.sp

* OUTPUT LOADS
* The latches' setup and hold do not depend on what the outputs drive. Each carries
* an estimated 10 fF of next-stage gates and wire.
xcr0 row0 0 cparasitic c=10f
xcr1 row1 0 cparasitic c=10f
xcr2 row2 0 cparasitic c=10f
xcr3 row3 0 cparasitic c=10f
xcwl wl_en 0 cparasitic c=10f
xcpch pch 0 cparasitic c=10f
xcwen wen 0 cparasitic c=10f
xcws0 wsel0 0 cparasitic c=10f
xcws1 wsel1 0 cparasitic c=10f
xcws2 wsel2 0 cparasitic c=10f
xcws3 wsel3 0 cparasitic c=10f
xcrd rd 0 cparasitic c=10f
xcrs0 rsel_b0 0 cparasitic c=10f
xcrs1 rsel_b1 0 cparasitic c=10f
xcrs2 rsel_b2 0 cparasitic c=10f
xcrs3 rsel_b3 0 cparasitic c=10f
xcsae sae 0 cparasitic c=10f
xcdq0 dq0 0 cparasitic c=10f
xcdq1 dq1 0 cparasitic c=10f
xcdq2 dq2 0 cparasitic c=10f
xcdq3 dq3 0 cparasitic c=10f
xccl clamp 0 cparasitic c=10f
xck0 kick_en0 0 cparasitic c=10f
xck1 kick_en1 0 cparasitic c=10f
xck2 kick_en2 0 cparasitic c=10f
xcrdy ready 0 cparasitic c=10f

* With the default solver the operating point failed at ss, -40 C, with the first
* sequencer's registers holding 1; KLU found it, as it does for the whole macro.
.options klu

.tran 20p {t2 + 2.5n} 0 0.1n
.save v(vdd) v(clk) v(addr0) v(ready) v(xseq.d1) v(xseq.addr_q_0) v(xseq.addr_q_1) v(row0)
+ v(row1) v(row2) v(row3) v(dq0) v(dq1) v(dq2) v(dq3) v(xseq.we_q) v(xseq.nbl_q_0) v(kick_en1)
.control
echo "# search value_ns passed accepted pin_ns" > steps.txt

* BISECTIONS
* Search 0 moves tsu with th at 2 ns, and search 1 moves th with tsu at 1.5 ns. Each runs
* its upper bound (which must pass), its lower bound (which must fail) and eight midpoints,
* to 8 ps. The latches close a gate and a buffer after the edge, so a setup can be negative
* and the setup search reaches 1 ns after the edge.
set search = 0
while $search < 2
  if $search = 0
    alterparam th = 2e-9
    set low = -1.0e-9
    set high = 1.0e-9
  else
    alterparam tsu = 1.5e-9
    set low = -1.0e-9
    set high = 1.0e-9
  end
  set k = 0
  while $k < 10
    if $k = 0
      set value = $high
    else
      if $k = 1
        set value = $low
      else
        let mid = 0.5*($low + $high)
        set value = "$&mid"
      end
    end
    if $search = 0
      alterparam tsu = $value
    else
      alterparam th = $value
    end
    reset
    run
    let vdd = v(vdd)[0]
    let vth = 0.5*vdd
    let t_clk = -1
    let t_d1 = -1
    let t_pin = -1
    meas tran t_clk when v(clk)=$&vth rise=1
    meas tran t_d1 when v(xseq.d1)=$&vth rise=1 td=$&t_clk
    if $search = 0
      meas tran t_pin when v(addr0)=$&vth rise=1
      let pin_ns = 1e9*(t_clk - t_pin)
    else
      let t_from = -1
      meas tran t_from when v(addr0)=$&vth rise=1
      meas tran t_pin when v(addr0)=$&vth fall=1 td=$&t_from
      let pin_ns = 1e9*(t_pin - t_clk)
    end
    let t_before = t_clk - 0.2n
    meas tran ready_before find v(ready) at=$&t_before
    let accepted = 0
    if ready_before > 0.8*vdd and t_d1 > t_clk
      let accepted = 1
    end

    * LATCHES WHEN THE PHASES OPEN (D1) AND 2 NS LATER
    let passed = 1
    let t_late = t_clk + 2n
    if t_d1 < t_clk
      let passed = 0
      let t_d1 = t_late
    end
    set times = ( t_d1 t_late )
    foreach when $times
      let t_at = $when
      meas tran q0 find v(xseq.addr_q_0) at=$&t_at
      meas tran q1 find v(xseq.addr_q_1) at=$&t_at
      meas tran q2 find v(row0) at=$&t_at
      meas tran q3 find v(row1) at=$&t_at
      meas tran q4 find v(row2) at=$&t_at
      meas tran q5 find v(row3) at=$&t_at
      meas tran q6 find v(dq0) at=$&t_at
      meas tran q7 find v(dq1) at=$&t_at
      meas tran q8 find v(dq2) at=$&t_at
      meas tran q9 find v(dq3) at=$&t_at
      meas tran q10 find v(xseq.we_q) at=$&t_at
      meas tran q11 find v(xseq.nbl_q_0) at=$&t_at
      meas tran q12 find v(kick_en1) at=$&t_at
      foreach q q0 q2 q4 q6 q8 q10 q12
        if $q < 0.8*vdd
          let passed = 0
        end
      end
      foreach q q1 q3 q5 q7 q9 q11
        if $q > 0.2*vdd
          let passed = 0
        end
      end
    end
    let value_ns = 1e9*$value
    echo "$search $&value_ns $&passed $&accepted $&pin_ns" >> steps.txt
    if $k > 0
      if passed = 1
        set high = $value
      else
        set low = $value
      end
    end
    echo "vdd $&vdd" > figures.txt
    let k = $k + 1
    set k = "$&k"
  end
  let search = $search + 1
  set search = "$&search"
end
rusage all
.endc
.end
