* Boosted node of a small slice with round values: 3 ballast units, 10 fF of wire on it.
.subckt nbl_gen nbl clamp kick_en0 kick_en1 kick_en2 vdd vss
X1 nbl nbl cap_cmim l=1.15u w=1.15u
X2 nbl ba cap_cmim l=1.15u w=1.15u
X3 nbl ba cap_cmim l=1.15u w=1.15u
X4 nbl bb cap_cmim l=1.15u w=1.15u
X5 nbl bb cap_cmim l=1.15u w=1.15u
X6 bc nbl cap_cmim l=1.15u w=1.15u
X7 nbl vss cap_cmim l=1.15u w=1.15u
X8 nbl vss cap_cmim l=1.15u w=1.15u
X9 vss nbl cap_cmim l=1.15u w=1.15u
Cw0 nbl vss 2e-15
Cw1 ba nbl 1e-15
Cw2 ba vdd 5e-15
.ends nbl_gen
.subckt write_driver wen d wt wc nbl vdd vss
Cw0 wc vss 3e-15
Cw1 wc nbl 7e-15
Cw2 wt vss 9e-15
.ends write_driver
.subckt column_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wsel0 wsel1 wsel2 wsel3 rsel_b0 rsel_b1 rsel_b2 rsel_b3 rd wt wc rlt rlc vdda vss
Cw0 blb3 vss 2.5f
Cw1 wc rlc 1.5f
Cw2 blb2 vss 4f
.ends column_mux
.subckt bitcell bl blb wl vdda vss
xcbl bl vss cparasitic c=0.24f
xcblb blb vss cparasitic c=0.25f
.ends bitcell
