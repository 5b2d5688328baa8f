* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1
vsupa supa 0 {vdd}
rsupa supa vdda 1

* TIMING
* The pins follow the macro's write at ss, 1.08 V, -40 C: the wordline enable 1.2 ns after the
* driver, then from its rise the clamp off 0.28 ns later, the wordline enable off at 1.07 ns,
* the clamp back and the driver off at 1.17 ns, precharge at 1.74 ns (design notes, second
* sequencer timing).
.param tr = 50p
.param t_pch = 0.2n
.param t_wen = 0.3n
.param t_wl = {t_wen + 1.2n}
.param t_kick = {t_wl + 0.28n}
.param t_wloff = {t_wl + 1.07n}
.param t_rel = {t_wl + 1.17n}
.param t_pre = {t_wl + 1.74n}
.param t_stop = {t_pre + 1.0n}
.param code = {nbl_code}
.param ken0 = {code > 0 ? vdd : 0}
.param ken1 = {code > 1 ? vdd : 0}
.param ken2 = {code > 2 ? vdd : 0}
.param clamp_off = {code > 0 ? 0 : vdd}

* STIMULUS
* every control reaches its block through 200 ohm with 50 ps edges
vpch pch_s 0 pwl(0 0 {t_pch} 0 {t_pch+tr} {vdd} {t_pre} {vdd} {t_pre+tr} 0)
rpch pch_s pch 200
vwen wen_s 0 pwl(0 0 {t_wen} 0 {t_wen+tr} {vdd} {t_rel} {vdd} {t_rel+tr} 0)
rwen wen_s wen 200
rwsel wen_s wsel3 200
vd d_s 0 {vdd}
rd d_s d 200
vwle wle_s 0 pwl(0 0 {t_wl} 0 {t_wl+tr} {vdd} {t_wloff} {vdd} {t_wloff+tr} 0)
rwle wle_s wl_en 200
vcl cl_s 0 pwl(0 {vdd} {t_kick} {vdd} {t_kick+tr} {clamp_off} {t_rel} {clamp_off} {t_rel+tr} {vdd})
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


* the code and the clamp and wordline edges reach the control section through these sources
vcode code_n 0 {code}
vtkick tkick_n 0 {t_kick}
vtwloff twloff_n 0 {t_wloff}
