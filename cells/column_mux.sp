* 4:1 column mux of one slice, with the read-line precharge
.subckt column_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wsel0 wsel1 wsel2 wsel3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 rd wt wc rlt rlc vdda vss

* WRITE MUX
* NMOS so that the negative level passes, wide because it sits in series with the driver
xwt0 bl0 wsel0 wt vss sg13_lv_nmos w=0.80u l=0.13u
xwc0 blb0 wsel0 wc vss sg13_lv_nmos w=0.80u l=0.13u
xwt1 bl1 wsel1 wt vss sg13_lv_nmos w=0.80u l=0.13u
xwc1 blb1 wsel1 wc vss sg13_lv_nmos w=0.80u l=0.13u
xwt2 bl2 wsel2 wt vss sg13_lv_nmos w=0.80u l=0.13u
xwc2 blb2 wsel2 wc vss sg13_lv_nmos w=0.80u l=0.13u
xwt3 bl3 wsel3 wt vss sg13_lv_nmos w=0.80u l=0.13u
xwc3 blb3 wsel3 wc vss sg13_lv_nmos w=0.80u l=0.13u

* READ MUX
* PMOS passes the small swing near vdda without a threshold drop
xrt0 bl0 rsel_b0 rlt vdda sg13_lv_pmos w=0.40u l=0.13u
xrc0 blb0 rsel_b0 rlc vdda sg13_lv_pmos w=0.40u l=0.13u
xrt1 bl1 rsel_b1 rlt vdda sg13_lv_pmos w=0.40u l=0.13u
xrc1 blb1 rsel_b1 rlc vdda sg13_lv_pmos w=0.40u l=0.13u
xrt2 bl2 rsel_b2 rlt vdda sg13_lv_pmos w=0.40u l=0.13u
xrc2 blb2 rsel_b2 rlc vdda sg13_lv_pmos w=0.40u l=0.13u
xrt3 bl3 rsel_b3 rlt vdda sg13_lv_pmos w=0.40u l=0.13u
xrc3 blb3 rsel_b3 rlc vdda sg13_lv_pmos w=0.40u l=0.13u

* READ-LINE PRECHARGE
* on whenever the read phase is closed, so a read never starts from the last one's swing
xpt rlt rd vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xpc rlc rd vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xeq rlt rd rlc vdda sg13_lv_pmos w=0.30u l=0.13u
.ends column_mux
