disturb: one write of 0000 to word 63 at the deepest code, counting the cells that keep their data

.include benches/macro.inc

* TIMING
.param tck = {tck_ns*1n}
.param tr = 50p

* STIMULUS
* every input reaches the macro through 200 ohm with 50 ps edges
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {tck/2-tr} {tck})
rclk clk_s clk 200
* word 63 is row 15, select 3: bit i in column 4i+3, whose bl is boosted when 0 is written
vaddr addr_s 0 {vdd}
ra0 addr_s addr0 200
ra1 addr_s addr1 200
ra2 addr_s addr2 200
ra3 addr_s addr3 200
ra4 addr_s addr4 200
ra5 addr_s addr5 200
vwe we_s 0 {vdd}
rwe we_s we 200
vdin din_s 0 0
rdin0 din_s din0 200
rdin1 din_s din1 200
rdin2 din_s din2 200
rdin3 din_s din3 200

* STORAGE START
* every cell on the boosted columns holds 1, so its high node faces the negative bitline
.include netlists/disturb_ic.sp

.tran 0.2n {1.4*tck}
.control
run
let vdd = v(vdd)[0]
let code = v(code_n)[0]
echo "vdd $&vdd" > figures.txt
echo "code $&code" >> figures.txt
* the least deep of the four boosted bitlines
let shallowest = -1
let i = 0
while i < 4
  let c = 4*i + 3
  meas tran vneg min v(xmem.bl$&c)
  if vneg > shallowest
    let shallowest = vneg
  end
  let i = i + 1
end
let depth_mv = -1000*shallowest
echo "boosted_depth_mv $&depth_mv" >> figures.txt

* RELEASE TIMING
* Edges of slice 3 (column 15) against the wordline rise, for the slice benches; each is
* printed only when it was found.
let vth = 0.5*vdd
let t_wl = -1
let t_close = -1
let t_kick = -1
let t_rel = -1
let t_clamp = -1
let t_wsel = -1
let t_pch = -1
let t_wen = -1
meas tran t_wl when v(xmem.wl15)=$&vth rise=1
meas tran t_close when v(xmem.wl15)=$&vth fall=1 td=$&t_wl
meas tran t_wsel when v(xmem.wsel3)=$&vth fall=1 td=$&t_wl
meas tran t_wen when v(xmem.wen)=$&vth fall=1 td=$&t_wl
meas tran t_pch when v(xmem.pch)=$&vth fall=1 td=$&t_wl
meas tran t_kick when v(xmem.xgen3.ba)=0.9*$&vdd fall=1 td=$&t_wl
meas tran t_rel when v(xmem.xgen3.ba)=0.1*$&vdd rise=1 td=$&t_kick
meas tran t_clamp when v(xmem.xgen3.cg)=$&vth rise=1 td=$&t_kick
if t_wl > 0
  if t_close > t_wl
    let x = 1e9*(t_close - t_wl)
    echo "close_after_wl_ns $&x" >> figures.txt
  end
  if t_kick > t_wl
    let x = 1e9*(t_kick - t_wl)
    echo "kick_after_wl_ns $&x" >> figures.txt
    if t_rel > t_kick
      let x = 1e9*(t_rel - t_wl)
      echo "release_after_wl_ns $&x" >> figures.txt
    end
    if t_clamp > t_kick
      let x = 1e9*(t_clamp - t_wl)
      echo "clamp_on_after_wl_ns $&x" >> figures.txt
    end
  end
  if t_wen > t_wl
    let x = 1e9*(t_wen - t_wl)
    echo "driver_off_after_wl_ns $&x" >> figures.txt
  end
  if t_kick > t_wl and t_rel > t_kick and t_wsel > t_wl
    let x = 1e9*(t_wsel - t_rel)
    echo "release_to_mux_off_ns $&x" >> figures.txt
  end
  if t_wsel > t_wl
    let x = 1e9*(t_wsel - t_wl)
    echo "write_mux_off_after_wl_ns $&x" >> figures.txt
  end
  if t_pch > t_wl
    let x = 1e9*(t_pch - t_wl)
    echo "precharge_after_wl_ns $&x" >> figures.txt
  end
  if t_close > t_wl and t_pch > t_close
    meas tran low min v(xmem.bl15) from=$&t_close to=$&t_pch
    let x = 1000*low
    echo "after_close_min_mv $&x" >> figures.txt
    meas tran pre find v(xmem.bl15) at=$&t_pch
    let x = 1000*pre
    echo "at_precharge_mv $&x" >> figures.txt
  end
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
rusage all
.endc
.end
