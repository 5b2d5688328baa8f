* Latch-type sense amplifier with isolated (gate) inputs and a set-reset output latch
.subckt sense_amp rlt rlc sae dout vdd vss

* INPUT PAIR AND TAIL
* 2 um by 0.26 um: a wider pair did not lower the offset and loads the read lines
xn1 a rlt tail vss sg13_lv_nmos w=2.00u l=0.26u
xn2 b rlc tail vss sg13_lv_nmos w=2.00u l=0.26u
xnt tail sae vss vss sg13_lv_nmos w=3.00u l=0.13u

* LATCH
* The cross-coupled devices set the offset: their mismatch reaches the input about twice
* over. 6.4 um by 0.39 um and 2.4 um by 0.39 um bring the sigma to 14 mV at ss.
xn3 sn sp a vss sg13_lv_nmos w=6.40u l=0.39u
xn4 sp sn b vss sg13_lv_nmos w=6.40u l=0.39u
xp3 sn sp vdd vdd sg13_lv_pmos w=2.40u l=0.39u
xp4 sp sn vdd vdd sg13_lv_pmos w=2.40u l=0.39u

* RESET
* every inner node back to vdd while sae is low, so no history is carried
xr1 sn sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr2 sp sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr3 a sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr4 b sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u

* ISOLATION
* Equal inverters load sn and sp the same whatever the output latch holds; a NAND latch
* on them directly loaded them by its state and pulled the decision toward the last one.
xpi1 s sn vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xni1 s sn vss vss sg13_lv_nmos w=0.20u l=0.13u
xpi2 r sp vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xni2 r sp vss vss sg13_lv_nmos w=0.20u l=0.13u

* OUTPUT LATCH
* NOR set-reset latch holds dout while both latch nodes are reset high (s and r low)
xps1 m1 r vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xps2 q qb m1 vdd sg13_lv_pmos w=0.80u l=0.13u
xns1 q r vss vss sg13_lv_nmos w=0.20u l=0.13u
xns2 q qb vss vss sg13_lv_nmos w=0.20u l=0.13u
xpr1 m2 s vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpr2 qb q m2 vdd sg13_lv_pmos w=0.80u l=0.13u
xnr1 qb s vss vss sg13_lv_nmos w=0.20u l=0.13u
xnr2 qb q vss vss sg13_lv_nmos w=0.20u l=0.13u

* OUTPUT BUFFER
xpo1 qo q vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xno1 qo q vss vss sg13_lv_nmos w=0.20u l=0.13u
xpo2 dout qo vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xno2 dout qo vss vss sg13_lv_nmos w=0.50u l=0.13u
.ends sense_amp
