dynamic: one slice writing 1 into its farthest cell on the whole macro's timing

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1
vsupa supa 0 {vdd}
rsupa supa vdda 1

* TIMING
* The row gives the whole macro's edges at its corner, each after the wordline rise at the
* farthest cell (flip and disturb print them): kick_ns, close_ns, driver_off_ns (wen),
* mux_off_ns (wsel), clamp_on_ns and precharge_ns. Each source leads its edge by the delay
* of the block that it drives, and the slack makes the slice harder than the macro: the kick
* comes later, the wordline closes earlier (the driver release with it), and the clamp, the
* write mux and precharge come later.
* The leads are in ns, measured on this slice at ss and 1.08 V. The gate chains of the row
* driver and the NBL generator slow down at low supply, so a run there gives that supply's
* leads with --at (scripts/pulse_sweep.py holds them). For the same reason such a run sets a
* later wordline rise (wl_at_ns), because the driver enabled at 0.3 ns needs more time there
* to bring the zero-side line to ground.
.param tr = 50p
.param slack = 50p
.param wl_at_ns = 1.0
.param wl_lead = 0.20
.param close_lead = 0.31
.param kick_lead = 0.40
.param driver_lead = 0.03
.param mux_lead = 0.03
.param clamp_lead = 0.16
.param precharge_lead = 0.03
.param kick_after = {kick_ns}
.param close_after = {close_ns}
.param driver_off_after = {driver_off_ns}
.param mux_off_after = {mux_off_ns}
.param clamp_on_after = {clamp_on_ns}
.param precharge_after = {precharge_ns}
.param t_wl = {wl_at_ns*1n}
.param wl_ahead = {wl_lead*1n}
.param close_ahead = {close_lead*1n}
.param kick_ahead = {kick_lead*1n}
.param driver_ahead = {driver_lead*1n}
.param mux_ahead = {mux_lead*1n}
.param clamp_ahead = {clamp_lead*1n}
.param precharge_ahead = {precharge_lead*1n}
.param t_wlon = {t_wl - wl_ahead}
.param t_wloff = {t_wl + close_after*1n - slack - close_ahead}
.param t_kick = {t_wl + kick_after*1n + slack - kick_ahead}
.param t_driveroff = {t_wl + driver_off_after*1n - slack - driver_ahead}
.param t_muxoff = {t_wl + mux_off_after*1n + slack - mux_ahead}
.param t_clampon = {t_wl + clamp_on_after*1n + slack - clamp_ahead}
.param t_pre = {t_wl + precharge_after*1n + slack - precharge_ahead}
* The run ends 1 ns after precharge, because at 0.75 V the generator's gate chain releases the
* kick up to 0.5 ns after precharge returns, and the post needs that edge.
.param t_stop = {t_pre + 1.0n}
.param code = {nbl_code}
.param ken0 = {code > 0 ? vdd : 0}
.param ken1 = {code > 1 ? vdd : 0}
.param ken2 = {code > 2 ? vdd : 0}
.param clamp_off = {code > 0 ? 0 : vdd}

* STIMULUS
* every control reaches its block through 200 ohm with 50 ps edges
vpch pch_s 0 pwl(0 0 0.2n 0 {0.2n+tr} {vdd} {t_pre} {vdd} {t_pre+tr} 0)
rpch pch_s pch 200
vwen wen_s 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} {t_driveroff} {vdd} {t_driveroff+tr} 0)
rwen wen_s wen 200
vwsel wsel_s 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} {t_muxoff} {vdd} {t_muxoff+tr} 0)
rwsel wsel_s wsel3 200
vd d_s 0 {vdd}
rd d_s d 200
vwle wle_s 0 pwl(0 0 {t_wlon} 0 {t_wlon+tr} {vdd} {t_wloff} {vdd} {t_wloff+tr} 0)
rwle wle_s wl_en 200
vcl cl_s 0 pwl(0 {vdd} {t_kick} {vdd} {t_kick+tr} {clamp_off} {t_clampon} {clamp_off} {t_clampon+tr} {vdd})
rcl cl_s clamp 200
vk0 k0_s 0 {ken0}
rk0 k0_s kick_en0 200
vk1 k1_s 0 {ken1}
rk1 k1_s kick_en1 200
vk2 k2_s 0 {ken2}
rk2 k2_s kick_en2 200
vhi hi_s 0 {vdd}
rhi hi_s hi 200

* SLICE
xdrv wen d wt wc nblnode vdd 0 write_driver
xgen nblnode clamp kick_en0 kick_en1 kick_en2 vdd 0 nbl_gen
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 wsel3 hi hi hi hi 0 wt wc rlt rlc vdda 0 column_mux
xsa rlt rlc 0 dout vdd 0 sense_amp
xpre0 bl0 blb0 pch vdda precharge
xpre1 bl1 blb1 pch vdda precharge
xpre2 bl2 blb2 pch vdda precharge
xpre3 bl3 blb3 pch vdda precharge
xwl hi hi wl_en wl15 vdd 0 wl_driver

* COLUMNS
* row 15 is the written row, the other rows keep their wordlines low
xcells bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 slice_cells
.include netlists/slice_cells.sp

* ROW LOAD
* the twelve cells of row 15 in the other slices, on bitlines that stay near vdda
xload0 vdda vdda wl15 vdda 0 bitcell
xload1 vdda vdda wl15 vdda 0 bitcell
xload2 vdda vdda wl15 vdda 0 bitcell
xload3 vdda vdda wl15 vdda 0 bitcell
xload4 vdda vdda wl15 vdda 0 bitcell
xload5 vdda vdda wl15 vdda 0 bitcell
xload6 vdda vdda wl15 vdda 0 bitcell
xload7 vdda vdda wl15 vdda 0 bitcell
xload8 vdda vdda wl15 vdda 0 bitcell
xload9 vdda vdda wl15 vdda 0 bitcell
xload10 vdda vdda wl15 vdda 0 bitcell
xload11 vdda vdda wl15 vdda 0 bitcell
.ic v(xload0.q)={0} v(xload0.qb)={vdd}
.ic v(xload1.q)={vdd} v(xload1.qb)={0}
.ic v(xload2.q)={0} v(xload2.qb)={vdd}
.ic v(xload3.q)={vdd} v(xload3.qb)={0}
.ic v(xload4.q)={0} v(xload4.qb)={vdd}
.ic v(xload5.q)={vdd} v(xload5.qb)={0}
.ic v(xload6.q)={0} v(xload6.qb)={vdd}
.ic v(xload7.q)={vdd} v(xload7.qb)={0}
.ic v(xload8.q)={0} v(xload8.qb)={vdd}
.ic v(xload9.q)={vdd} v(xload9.qb)={0}
.ic v(xload10.q)={0} v(xload10.qb)={vdd}
.ic v(xload11.q)={vdd} v(xload11.qb)={0}

* STORAGE START
* The written cell and the rest of its column hold 0, so every unselected cell on the
* boosted column faces the negative bitline with its high node.
.include netlists/nbl_ic.sp

* the code reaches the control section through this source
vcode code_n 0 {code}

* A 10 ps largest step moved the margin by at most 1.1 ps against 5 ps over the 240 runs of
* the dynamic rows. The bitline's least level after the close, which no row judges, reads up
* to 12 mV shallower, because the coarser points miss the bottom of its dip.
.tran 5p {t_stop} 0 10p
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)[0]
let code = v(code_n)[0]
echo "vdd $&vdd" > figures.txt
echo "code $&code" >> figures.txt
wrdata written.txt v(wl15) v(xcells.xr15c3.q) v(xcells.xr15c3.qb) v(blb3) v(xgen.ba) v(xgen.cg) v(wen) v(wsel3) v(pch)
wrdata column.txt v(xcells.xr0c3.qb)-v(xcells.xr0c3.q) v(xcells.xr1c3.qb)-v(xcells.xr1c3.q) v(xcells.xr2c3.qb)-v(xcells.xr2c3.q) v(xcells.xr3c3.qb)-v(xcells.xr3c3.q) v(xcells.xr4c3.qb)-v(xcells.xr4c3.q) v(xcells.xr5c3.qb)-v(xcells.xr5c3.q) v(xcells.xr6c3.qb)-v(xcells.xr6c3.q) v(xcells.xr7c3.qb)-v(xcells.xr7c3.q) v(xcells.xr8c3.qb)-v(xcells.xr8c3.q) v(xcells.xr9c3.qb)-v(xcells.xr9c3.q) v(xcells.xr10c3.qb)-v(xcells.xr10c3.q) v(xcells.xr11c3.qb)-v(xcells.xr11c3.q) v(xcells.xr12c3.qb)-v(xcells.xr12c3.q) v(xcells.xr13c3.qb)-v(xcells.xr13c3.q) v(xcells.xr14c3.qb)-v(xcells.xr14c3.q)

* STORAGE PAIRS
* every cell but the written one, which the post judges from its waveform
let last = length(time) - 1
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let r = 0
while r < 16
  let c = 0
  while c < 4
    if r < 15 or c < 3
      set cell = "xcells.xr$&r"
      set cell = "{$cell}c$&c"
      let qf = v({$cell}.q)[0]
      let qbf = v({$cell}.qb)[0]
      let ql = v({$cell}.q)[last]
      let qbl = v({$cell}.qb)[last]
      echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
    end
    let c = c + 1
  end
  let r = r + 1
end
let k = 0
while k < 12
  set cell = "xload$&k"
  let qf = v({$cell}.q)[0]
  let qbf = v({$cell}.qb)[0]
  let ql = v({$cell}.q)[last]
  let qbl = v({$cell}.qb)[last]
  echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
  let k = k + 1
end
rusage all
.endc
.end
