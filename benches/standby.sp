standby: whole macro idle with the clock low, current of vdd and vdda from a transient

.include benches/macro.inc

* IDLE INPUTS
* the clock rests low and every input holds, as between accesses
vclk clk_s 0 0
rclk clk_s clk 200
vaddr addr_s 0 0
ra0 addr_s addr0 200
ra1 addr_s addr1 200
ra2 addr_s addr2 200
ra3 addr_s addr3 200
ra4 addr_s addr4 200
ra5 addr_s addr5 200
vwe we_s 0 0
rwe we_s we 200
vdin din_s 0 0
rdin0 din_s din0 200
rdin1 din_s din1 200
rdin2 din_s din2 200
rdin3 din_s din3 200

* STORAGE START
.include netlists/checkerboard_ic.sp

* The current is taken from a transient, because a failed operating point falls back to a
* transient one without a word; the post script voids such a run from its log.
.tran 0.5n 40n 0 0.5n
.control
run
rusage all
let vdd = v(vdd)[0]
echo "vdd $&vdd" > figures.txt
meas tran i_vdd avg i(vpin) from=20n to=40n
meas tran i_vdda avg i(vpina) from=20n to=40n
meas tran i_vdd_early avg i(vpin) from=10n to=20n
meas tran i_vdda_early avg i(vpina) from=10n to=20n
let ua_vdd = 1e6*i_vdd
let ua_vdda = 1e6*i_vdda
let ua_vdd_early = 1e6*i_vdd_early
let ua_vdda_early = 1e6*i_vdda_early
echo "vdd_ua $&ua_vdd" >> figures.txt
echo "vdda_ua $&ua_vdda" >> figures.txt
echo "vdd_early_ua $&ua_vdd_early" >> figures.txt
echo "vdda_early_ua $&ua_vdda_early" >> figures.txt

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
