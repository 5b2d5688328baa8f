read: read margin of the farthest cell, the differential at sae less the same amplifier's offset

.include benches/read.inc

* CELLS
* Column 3 with all 16 cells; of columns 0 to 2 the half-selected cells of row 15, with the
* wire of their other 15 cells on each bitline.
xcolumn bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 column_cells
.include netlists/column_cells.sp
xhalf0 bl0 blb0 wl15 vdda 0 bitcell
xhalf1 bl1 blb1 wl15 vdda 0 bitcell
xhalf2 bl2 blb2 wl15 vdda 0 bitcell
xcbl0 bl0 0 cparasitic c=3.6f
xcblb0 blb0 0 cparasitic c=3.6f
xcbl1 bl1 0 cparasitic c=3.6f
xcblb1 blb1 0 cparasitic c=3.6f
xcbl2 bl2 0 cparasitic c=3.6f
xcblb2 blb2 0 cparasitic c=3.6f

* SELF-TIMING
xrep wl_rep pch 0 done wdone vdd 0 replica

* SAE PATH
* The sequencer's own cells from done to sae, as synthesised: the NAND2 with busy, the NOR2
* with the registered write enable (low in a read), and the buf_4 that drives all four
* slices' amplifiers. In the offset runs the replica's wordline still pulses, so done fires
* sae through the same cells.
vbusy busy_s 0 pwl(0 0 {t_pch} 0 {t_pch+tr} {vdd})
rbusy busy_s busy 200
xnand_done done_b done busy vdd 0 sg13g2_nand2_1
xnor_sae sae_i 0 done_b vdd 0 sg13g2_nor2_1
xsae_driver sae sae_i vdd 0 sg13g2_buf_4
.include build/stdcells.sp
xsa1 hi 0 sae dout1 vdd 0 sense_amp
xsa2 hi 0 sae dout2 vdd 0 sense_amp
xsa3 hi 0 sae dout3 vdd 0 sense_amp
xcd1 dout1 0 cparasitic c=10f
xcd2 dout2 0 cparasitic c=10f
xcd3 dout3 0 cparasitic c=10f

* OFFSET INPUTS
* With the wordline off, sources behind 200 ohm lower one read line by |dv| once the
* read-line precharge is off; they sit behind 1 Tohm in a read.
.param data = 0
.param dv = 0
.param r_in = {wordline > 0 ? 1e12 : 200}
vint int_s 0 pwl(0 {vdd} {t_go} {vdd} {t_go+tr} {vdd - max(0, -dv)})
rint int_s rlt {r_in}
vinc inc_s 0 pwl(0 {vdd} {t_go} {vdd} {t_go+tr} {vdd - max(0, dv)})
rinc inc_s rlc {r_in}

* STORAGE START
* The output latch holds the inverse of the data, as after a read of the other value.
.include netlists/read_ic.sp
.ic v(xhalf0.q)={vdd} v(xhalf0.qb)=0 v(xhalf1.q)=0 v(xhalf1.qb)={vdd} v(xhalf2.q)={vdd} v(xhalf2.qb)=0
.ic v(xsa.q)={vdd*(1-data)} v(xsa.qb)={vdd*data}
.ic v(xsa1.q)={vdd} v(xsa1.qb)=0 v(xsa2.q)={vdd} v(xsa2.qb)=0 v(xsa3.q)={vdd} v(xsa3.qb)=0

* A read ends 1.4 ns and an offset run 2.4 ns after sae at ss: within a few mV of the switch
* the latch takes over 1.4 ns to resolve there.
.tran 5p 3.0n
.save v(rlt) v(rlc) v(sae) v(dout) v(vdd) v(xsa.q) v(xsa.qb) v(xcolumn.xr15c0.q) v(xcolumn.xr15c0.qb)
.control
echo "# data dv_mv dout" > reads.txt
echo "# dv_mv dout" > offset.txt
echo "# cell q_first qb_first q_last qb_last" > pairs.txt

* READS OF BOTH VALUES
set sae_missing = 0
set d = 0
while $d < 2
  alterparam data = $d
  alterparam wordline = 1
  reset
  run
  let vdd = v(vdd)[0]
  let vhalf = 0.5*vdd
  let t_sae = -1
  meas tran t_sae when v(sae)=$&vhalf rise=1
  if t_sae < 0
    set sae_missing = 1
    let t_sae = 0
  end
  meas tran vt find v(rlt) at=t_sae
  meas tran vc find v(rlc) at=t_sae
  let dv_mv = 1000*(vc - vt)
  if $d = 1
    let dv_mv = -dv_mv
  end
  let last = length(time) - 1
  let dout = v(dout)[last]
  echo "$d $&dv_mv $&dout" >> reads.txt
  let qf = v(xsa.q)[0]
  let qbf = v(xsa.qb)[0]
  let ql = v(xsa.q)[last]
  let qbl = v(xsa.qb)[last]
  echo "xsa_data$d $&qf $&qbf $&ql $&qbl" >> pairs.txt
  let qf = v(xcolumn.xr15c0.q)[0]
  let qbf = v(xcolumn.xr15c0.qb)[0]
  let ql = v(xcolumn.xr15c0.q)[last]
  let qbl = v(xcolumn.xr15c0.qb)[last]
  echo "xr15c3_data$d $&qf $&qbf $&ql $&qbl" >> pairs.txt
  set vhalf = "$&vhalf"
  echo "vdd $&vdd" > figures.txt
  let d = $d + 1
  set d = "$&d"
end

* OFFSET OF THE SAME AMPLIFIER
* Bisection of v(rlt) - v(rlc) between -48 and +48 mV in six runs, to 1.5 mV. Each run
* starts from the same storage state, so no decision carries over to the next.
alterparam data = 0
alterparam wordline = 0
set low = -0.048
set high = 0.048
set dv = 0
set k = 0
while $k < 6
  alterparam dv = $dv
  reset
  tran 5p 3.4n
  let last = length(time) - 1
  let dout = v(dout)[last]
  let dv_mv = 1000*$dv
  echo "$&dv_mv $&dout" >> offset.txt
  let low = $low
  let high = $high
  if dout > $vhalf
    let high = $dv
  else
    let low = $dv
  end
  let dv = 0.5*(low + high)
  let k = $k + 1
  set low = "$&low"
  set high = "$&high"
  set dv = "$&dv"
  set k = "$&k"
end
echo "sae_missing $sae_missing" >> figures.txt
rusage all
.endc
.end
