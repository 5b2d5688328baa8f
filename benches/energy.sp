energy: one write of word 63 split into the energy of each block group

* ACCURACY
.options reltol=3e-4 klu

* SUPPLY
* The grid, decoupling and pin sources of the macro set-up, so that the pin figure is taken
* as the checkerboard takes it. Behind the vdd pin's source each block group has its own
* 0 V source; the vdda pin's source is that of the array, precharge and column muxes.
vsup sup 0 {vdd}
rsup sup dec 1
cdec dec 0 1n
vpin dec vdd 0
vsequencer vdd vdd_sequencer 0
vdecode vdd vdd_decode 0
vdriver vdd vdd_driver 0
vnbl vdd vdd_nbl 0
vsense vdd vdd_sense 0
vreplica vdd vdd_replica 0
vsupa supa 0 {vdd}
rsupa supa deca 1
cdeca deca 0 1n
vpina deca vdda 0

* MACRO
xmem clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we nbl0 nbl1
+ dout0 dout1 dout2 dout3 ready vdd_sequencer vdd_decode vdd_driver vdd_nbl vdd_sense
+ vdd_replica vdda 0 wakram_split
.include netlists/wakram_split.sp
.include netlists/array.sp
.include build/sequencer.sp
.include build/stdcells.sp

* OUTPUT LOADS
xcd0 dout0 0 cparasitic c=10f
xcd1 dout1 0 cparasitic c=10f
xcd2 dout2 0 cparasitic c=10f
xcd3 dout3 0 cparasitic c=10f
xcrdy ready 0 cparasitic c=10f

* NBL CODE PINS
.param nbl0_level = {nbl_code == 1 || nbl_code == 3 ? vdd : 0}
.param nbl1_level = {nbl_code > 1 ? vdd : 0}
vnbl0 nbl0_s 0 {nbl0_level}
rnbl0 nbl0_s nbl0 200
vnbl1 nbl1_s 0 {nbl1_level}
rnbl1 nbl1_s nbl1 200

* the clock period reaches the control section through this source
vtck tck_n 0 {tck_ns*1n}

* TIMING
.param tck = {tck_ns*1n}
.param tr = 50p
.param thigh = {max(tck/2, 3.5n)}

* STIMULUS
* The settling cycle writes 1100 to word 0 (row 0, select 0). The measured cycle writes 0011
* to word 63 (row 15, select 3), which starts at 1100, so every address and data register,
* both predecoders and every written cell switch in it.
vclk clk_s 0 pulse(0 {vdd} {tck/2} {tr} {tr} {thigh-tr} {tck})
rclk clk_s clk 200
vaddr addr_s 0 pwl(0 0 {tck} 0 {tck+tr} {vdd})
ra0 addr_s addr0 200
ra1 addr_s addr1 200
ra2 addr_s addr2 200
ra3 addr_s addr3 200
ra4 addr_s addr4 200
ra5 addr_s addr5 200
vwe we_s 0 {vdd}
rwe we_s we 200
vdin_low din_low_s 0 pwl(0 0 {tck} 0 {tck+tr} {vdd})
rdin0 din_low_s din0 200
rdin1 din_low_s din1 200
vdin_high din_high_s 0 pwl(0 {vdd} {tck} {vdd} {tck+tr} 0)
rdin2 din_high_s din2 200
rdin3 din_high_s din3 200

* STORAGE START
.include netlists/checkerboard_ic.sp

.save v(tck_n) v(vdd) v(vdda) v(ready)
.save i(vpin) i(vpina) i(vsequencer) i(vdecode) i(vdriver) i(vnbl) i(vsense) i(vreplica)
.save v(xmem.xarray.xr15c3.q) v(xmem.xarray.xr15c3.qb) v(xmem.xarray.xr15c7.q) v(xmem.xarray.xr15c7.qb)
.save v(xmem.xarray.xr15c11.q) v(xmem.xarray.xr15c11.qb) v(xmem.xarray.xr15c15.q) v(xmem.xarray.xr15c15.qb)

.tran 0.2n {2*tck} 0 0.5n
.control
run
rusage all
let tck = v(tck_n)[0]
let vdd = v(vdd)[0]
let vth = 0.5*vdd
let t_edge = 1.5*tck
let t_from = tck
let t_to = 2*tck
echo "vdd $&vdd" > figures.txt
echo "tck $&tck" >> figures.txt

* ENERGY OF THE MEASURED CYCLE
* One period from the input change half a period before the measured edge. The input latches
* pass new inputs while the clock is low, so the write's address and data switch the
* registers and the decode before its edge; the next inputs do not change.
let p_pin = v(vdd)*i(vpin) + v(vdda)*i(vpina)
let p_sequencer = v(vdd)*i(vsequencer)
let p_decode = v(vdd)*i(vdecode)
let p_driver = v(vdd)*i(vdriver)
let p_nbl = v(vdd)*i(vnbl)
let p_sense = v(vdd)*i(vsense)
let p_replica = v(vdd)*i(vreplica)
let p_array = v(vdda)*i(vpina)
meas tran e_pin integ p_pin from=$&t_from to=$&t_to
meas tran e_sequencer integ p_sequencer from=$&t_from to=$&t_to
meas tran e_decode integ p_decode from=$&t_from to=$&t_to
meas tran e_driver integ p_driver from=$&t_from to=$&t_to
meas tran e_nbl integ p_nbl from=$&t_from to=$&t_to
meas tran e_sense integ p_sense from=$&t_from to=$&t_to
meas tran e_replica integ p_replica from=$&t_from to=$&t_to
meas tran e_array integ p_array from=$&t_from to=$&t_to
foreach group pin sequencer decode driver nbl sense replica array
  let pj = 1e12*e_{$group}
  echo "{$group}_pj $&pj" >> figures.txt
end

* READY
* The write must end inside the measured period, or its energy runs past it.
let t_ready_fall = -1
let t_ready = -1
meas tran t_ready_fall when v(ready)=$&vth fall=1 td=$&t_edge
meas tran t_ready when v(ready)=$&vth rise=1 td=$&t_ready_fall
echo "ready_fall_s $&t_ready_fall" >> figures.txt
echo "ready_s $&t_ready" >> figures.txt

* WRITTEN CELLS
* each pair at the measured edge and at the last point
let last = length(time) - 1
echo "# cell q_edge qb_edge q_last qb_last" > pairs.txt
foreach column 3 7 11 15
  set cell = "xr15c{$column}"
  meas tran q_edge find v(xmem.xarray.{$cell}.q) at=$&t_edge
  meas tran qb_edge find v(xmem.xarray.{$cell}.qb) at=$&t_edge
  let q_last = v(xmem.xarray.{$cell}.q)[last]
  let qb_last = v(xmem.xarray.{$cell}.qb)[last]
  echo "$cell $&q_edge $&qb_edge $&q_last $&qb_last" >> pairs.txt
end
.endc
.end
