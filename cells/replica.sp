* Replica column for self-timing, with the write-line replica
.subckt replica wl_en pch wen done wdone vdd vss

* REPLICA WORDLINE DRIVER
* the row driver's NAND3 and inverter with both address inputs high, so it tracks a row
xpa n vdd vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb n vdd vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpc n wl_en vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xna n vdd m1 vss sg13_lv_nmos w=0.90u l=0.13u
xnb m1 vdd m2 vss sg13_lv_nmos w=0.90u l=0.13u
xnc m2 wl_en vss vss sg13_lv_nmos w=0.90u l=0.13u
xpo rwl n vdd vdd sg13_lv_pmos w=2.00u l=0.13u
xno rwl n vss vss sg13_lv_nmos w=0.80u l=0.13u

* REPLICA WORDLINE LOAD
* four pulling pass gates below, 28 dummy gates and 45 um of wire, like a real row
xd1 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd2 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd3 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd4 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd5 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd6 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd7 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd8 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd9 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd10 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd11 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd12 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd13 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd14 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd15 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd16 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd17 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd18 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd19 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd20 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd21 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd22 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd23 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd24 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd25 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd26 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd27 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xd28 vss rwl vss vss sg13_lv_nmos w=0.20u l=0.13u
xcrwl rwl vss cparasitic c=6.7f

* REPLICA CELLS
* Four cells pull the replica bitline through a pass gate and a pull-down held on, so it
* falls four times as fast as a real bitline: VDD/2 here is VDD/8 there.
xpg1 rbl rwl r1 vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpd1 r1 vdd vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
xpg2 rbl rwl r2 vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpd2 r2 vdd vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
xpg3 rbl rwl r3 vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpd3 r3 vdd vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
xpg4 rbl rwl r4 vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpd4 r4 vdd vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
* the other twelve cells only load the bitline with their off pass gates
xpi1 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi2 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi3 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi4 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi5 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi6 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi7 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi8 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi9 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi10 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi11 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpi12 rbl vss vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
* bitline wire, precharge and read-mux drains of a real column
xcrbl rbl vss cparasitic c=5f

* REPLICA BITLINE PRECHARGE
xprb rbl pch vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* DONE DETECTOR
* balanced inverter, threshold near VDD/2, then a buffer for the sequencer's clock pin
xpd1d x1 rbl vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnd1d x1 rbl vss vss sg13_lv_nmos w=0.40u l=0.13u
xpd2d x2 x1 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnd2d x2 x1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xpd3d done x2 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xnd3d done x2 vss vss sg13_lv_nmos w=0.80u l=0.13u

* WRITE-LINE REPLICA
* One write driver, clamp, ballast, mux and bitline, opened by the write phase like a slice.
* Every device and load is half a slice's, so the time constants match at half the energy.
xpw1 wg wen vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xnw1 wg wen mw vss sg13_lv_nmos w=0.60u l=0.13u
xnw2 mw vdd vss vss sg13_lv_nmos w=0.60u l=0.13u
xpw3 wh wg vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnw3 wh wg vss vss sg13_lv_nmos w=0.50u l=0.13u
xnwl wline wh rnode vss sg13_lv_nmos w=0.80u l=0.13u
xpwl wline wh vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xclr rnode vdd vss vss sg13_lv_nmos w=1.50u l=0.13u
xbalr rnode vss cap_cmim w=2.60u l=2.60u
xcrn rnode vss cparasitic c=1f
xmuxr wline wen wbl vss sg13_lv_nmos w=0.40u l=0.13u
xcwline wline vss cparasitic c=1.25f
* The replica bitline carries twice a real bitline's load (at half scale), so that a real
* zero-side bitline is within 10 mV of ground when this one reaches the detector threshold.
xcwbl wbl vss cparasitic c=9f
xpwb wbl pch vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* WRITE DETECTOR
* low-threshold inverter, so wdone waits until the replica is close to ground
xpw4 y1 wbl vdd vdd sg13_lv_pmos w=0.20u l=0.13u
xnw4 y1 wbl vss vss sg13_lv_nmos w=1.00u l=0.13u
xpw5 y2 y1 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnw5 y2 y1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xpw6 wdone y2 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xnw6 wdone y2 vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends replica
