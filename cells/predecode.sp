* 2-to-4 predecoder, static CMOS
.subckt predecode a0 a1 p0 p1 p2 p3 vdd vss

* INPUT COMPLEMENTS
xpi0 a0b a0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xni0 a0b a0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpi1 a1b a1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xni1 a1b a1 vss vss sg13_lv_nmos w=0.30u l=0.13u

* p0 = !a1 & !a0
* each output drives four NAND3 inputs and 25 um of vertical wire, about 9 fF
xpa0 n0 a0b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb0 n0 a1b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xna0 n0 a0b m0 vss sg13_lv_nmos w=0.60u l=0.13u
xnb0 m0 a1b vss vss sg13_lv_nmos w=0.60u l=0.13u
xpo0 p0 n0 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xno0 p0 n0 vss vss sg13_lv_nmos w=0.60u l=0.13u

* p1 = !a1 & a0
xpa1 n1 a0 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb1 n1 a1b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xna1 n1 a0 m1 vss sg13_lv_nmos w=0.60u l=0.13u
xnb1 m1 a1b vss vss sg13_lv_nmos w=0.60u l=0.13u
xpo1 p1 n1 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xno1 p1 n1 vss vss sg13_lv_nmos w=0.60u l=0.13u

* p2 = a1 & !a0
xpa2 n2 a0b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb2 n2 a1 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xna2 n2 a0b m2 vss sg13_lv_nmos w=0.60u l=0.13u
xnb2 m2 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpo2 p2 n2 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xno2 p2 n2 vss vss sg13_lv_nmos w=0.60u l=0.13u

* p3 = a1 & a0
xpa3 n3 a0 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb3 n3 a1 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xna3 n3 a0 m3 vss sg13_lv_nmos w=0.60u l=0.13u
xnb3 m3 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpo3 p3 n3 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xno3 p3 n3 vss vss sg13_lv_nmos w=0.60u l=0.13u

* PREDECODED LINES
xc0 p0 vss cparasitic c=4f
xc1 p1 vss cparasitic c=4f
xc2 p2 vss cparasitic c=4f
xc3 p3 vss cparasitic c=4f
.ends predecode
