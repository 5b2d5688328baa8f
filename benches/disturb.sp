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
.endc
.end
