* SOLVER
* The sparse solver found no operating point for the second read of one mismatch sample at
* ss, where gmin and source stepping both failed; KLU finds it.
.options klu

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1
vsupa supa 0 {vdd}
rsupa supa vdda 1

* TIMING
* The sequencer's read edges as the whole macro makes them at ss: the read phase and the
* wordline enable 0.27 ns after precharge turns off, a 2.4 ns wordline pulse, and precharge
* back 0.65 ns after the wordline closes (design notes, second sequencer timing). At tt and
* ff the macro's pulse is shorter, so the half-selected cells see at least the macro's pulse
* at every corner.
.param tr = 50p
.param t_pch = 0.1n
.param t_go = 0.37n
.param t_close = 2.77n
.param t_pre = 3.42n
.param wordline = 1

* STIMULUS
* every control reaches its block through 200 ohm with 50 ps edges
vpch pch_s 0 pwl(0 0 {t_pch} 0 {t_pch+tr} {vdd} {t_pre} {vdd} {t_pre+tr} 0)
rpch pch_s pch 200
vgo go_s 0 pwl(0 0 {t_go} 0 {t_go+tr} {vdd} {t_close} {vdd} {t_close+tr} 0)
rrd go_s rd 200
vwle wle_s 0 pwl(0 0 {t_go} 0 {t_go+tr} {vdd*wordline} {t_close} {vdd*wordline} {t_close+tr} 0)
rwle wle_s wl_en 200
* the replica's wordline enable pulses in the offset runs too, so that done fires sae
vwlr wlr_s 0 pwl(0 0 {t_go} 0 {t_go+tr} {vdd} {t_close} {vdd} {t_close+tr} 0)
rwlr wlr_s wl_rep 200
vrsel rsel_s 0 pwl(0 {vdd} {t_go} {vdd} {t_go+tr} {vdd*(1-wordline)} {t_close} {vdd*(1-wordline)} {t_close+tr} {vdd})
rrsel rsel_s rsel_b3 200
vhi hi_s 0 {vdd}
rhi hi_s hi 200

* ROW
* Row 15's driver, with the twelve cells of the other slices as their 24 pass gates and
* their share of the wordline wire.
xwl hi hi wl_en wl15 vdd 0 wl_driver
xgl1 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl2 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl3 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl4 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl5 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl6 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl7 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl8 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl9 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl10 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl11 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl12 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl13 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl14 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl15 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl16 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl17 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl18 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl19 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl20 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl21 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl22 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl23 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xgl24 0 wl15 0 0 sg13_lv_nmos w=0.20u l=0.13u
xcwl wl15 0 cparasitic c=5f

* SLICE PERIPHERY
* column 3 is read; the write driver and the NBL generator stay idle with the clamp on
xpre0 bl0 blb0 pch vdda precharge
xpre1 bl1 blb1 pch vdda precharge
xpre2 bl2 blb2 pch vdda precharge
xpre3 bl3 blb3 pch vdda precharge
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 hi hi hi rsel_b3 rd wt wc rlt rlc vdda 0 column_mux
xdrv 0 0 wt wc nblnode vdd 0 write_driver
xgen nblnode hi 0 0 0 vdd 0 nbl_gen
xsa rlt rlc sae dout vdd 0 sense_amp
xcd dout 0 cparasitic c=10f
