* Latch-type sense amplifier with isolated (gate) inputs and a set-reset output latch
.subckt sense_amp rlt rlc sae dout vdd vss

* INPUT PAIR AND TAIL
* 2 um by 0.26 um for an offset sigma well under 15 mV
xn1 a rlt tail vss sg13_lv_nmos w=2.00u l=0.26u
xn2 b rlc tail vss sg13_lv_nmos w=2.00u l=0.26u
xnt tail sae vss vss sg13_lv_nmos w=1.50u l=0.13u

* LATCH
xn3 sn sp a vss sg13_lv_nmos w=0.80u l=0.13u
xn4 sp sn b vss sg13_lv_nmos w=0.80u l=0.13u
xp3 sn sp vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp4 sp sn vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* RESET
* every inner node back to vdd while sae is low, so no history is carried
xr1 sn sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr2 sp sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr3 a sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr4 b sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u

* OUTPUT LATCH
* NAND set-reset latch holds dout while both latch nodes are reset high
xps1 q sn vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xps2 q qb vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xns1 q sn ms vss sg13_lv_nmos w=0.40u l=0.13u
xns2 ms qb vss vss sg13_lv_nmos w=0.40u l=0.13u
xpr1 qb sp vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpr2 qb q vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xnr1 qb sp mr vss sg13_lv_nmos w=0.40u l=0.13u
xnr2 mr q vss vss sg13_lv_nmos w=0.40u l=0.13u

* OUTPUT BUFFER
xpo1 qo q vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xno1 qo q vss vss sg13_lv_nmos w=0.20u l=0.13u
xpo2 dout qo vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xno2 dout qo vss vss sg13_lv_nmos w=0.50u l=0.13u
.ends sense_amp
