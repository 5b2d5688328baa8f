* 6T bitcell, 2.8 um (wordline direction) by 1.6 um (bitline direction)
.subckt bitcell bl blb wl vdda vss

* CROSS-COUPLED PAIR
* pull-down at twice the pass gate for read stability (cell ratio 2)
xpd1 q qb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
xpd2 qb q vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.096p ps=1.18u pd=1.28u
* minimum pull-up so that the pass gate wins a write
xpu1 q qb vdda vdda sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.68u pd=0.98u
xpu2 qb q vdda vdda sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.68u pd=0.98u

* PASS GATES
* bitline contact shared with the cell above, storage diffusion shared with the pull-down
xpg1 bl wl q vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u
xpg2 blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u as=0.038p ad=0.038p ps=0.78u pd=0.58u

* WIRE SHARE
* Metal2 bitlines over one 1.6 um pitch and Metal3 wordline over one 2.8 um pitch, 0.15 fF/um
xcbl bl vss cparasitic c=0.24f
xcblb blb vss cparasitic c=0.24f
xcwl wl vss cparasitic c=0.42f
.ends bitcell
