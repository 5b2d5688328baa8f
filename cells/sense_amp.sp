* Double-tail latch sense amplifier with isolated (gate) inputs and a set-reset output latch
.subckt sense_amp rlt rlc sae dout vdd vss

* PREAMPLIFIER
* The di nodes are reset to vdd while sae is low and fall at rates set by the inputs once
* it rises. A 4 um pair did not lower the offset (its stage 2 sensitivity doubled) and
* loads the read lines twice as much, so the pair stays at 2 um.
xn1 di_t rlt tail vss sg13_lv_nmos w=2.00u l=0.26u
xn2 di_c rlc tail vss sg13_lv_nmos w=2.00u l=0.26u
* Narrow long tail: at ff the di nodes reach 0.4 V 640 ps after sae, against 53 ps from sae
* to sae_b, so the latch tail is on long before they release the outputs. With a
* 3 um by 0.13 um tail they fell within 50 ps and the decision took the wrong polarity.
xnt tail sae vss vss sg13_lv_nmos w=0.30u l=0.50u
xr1 di_t sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xr2 di_c sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u

* LOCAL SAE_B
xpi sae_b sae vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xni sae_b sae vss vss sg13_lv_nmos w=0.40u l=0.13u

* LATCH
* The outputs are held at 0 while the di nodes are high; the side whose di falls first is
* released first and its output rises. Every device here reaches the input about once over
* at ff (the preamplifier gains little at a 1.32 V input level), so all are 4 um by 0.26 um.
xpt ltail sae_b vdd vdd sg13_lv_pmos w=8.00u l=0.13u
xp3 out_t out_c ltail vdd sg13_lv_pmos w=4.00u l=0.26u
xp4 out_c out_t ltail vdd sg13_lv_pmos w=4.00u l=0.26u
xn3 out_t out_c vss vss sg13_lv_nmos w=4.00u l=0.26u
xn4 out_c out_t vss vss sg13_lv_nmos w=4.00u l=0.26u
xm1 out_t di_t vss vss sg13_lv_nmos w=4.00u l=0.26u
xm2 out_c di_c vss vss sg13_lv_nmos w=4.00u l=0.26u

* ISOLATION
* Equal inverters load out_t and out_c the same whatever the output latch holds.
xpi1 sn out_t vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xni1 sn out_t vss vss sg13_lv_nmos w=0.20u l=0.13u
xpi2 rn out_c vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xni2 rn out_c vss vss sg13_lv_nmos w=0.20u l=0.13u

* OUTPUT LATCH
* NAND set-reset latch holds dout while both outputs are reset low (sn and rn high)
xps1 q sn vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xps2 q qb vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xns1 q sn m1 vss sg13_lv_nmos w=0.60u l=0.13u
xns2 m1 qb vss vss sg13_lv_nmos w=0.60u l=0.13u
xpr1 qb rn vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpr2 qb q vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xnr1 qb rn m2 vss sg13_lv_nmos w=0.60u l=0.13u
xnr2 m2 q vss vss sg13_lv_nmos w=0.60u l=0.13u

* OUTPUT BUFFER
xpo1 qo q vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xno1 qo q vss vss sg13_lv_nmos w=0.20u l=0.13u
xpo2 dout qo vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xno2 dout qo vss vss sg13_lv_nmos w=0.50u l=0.13u
.ends sense_amp
