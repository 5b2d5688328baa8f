* Row decoder gate and wordline driver
.subckt wl_driver pa pb en wl vdd vss

* NAND3 of the two predecoded lines and the wordline enable
xpa n pa vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpb n pb vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpc n en vdd vdd sg13_lv_pmos w=0.40u l=0.13u
* triple stack at three times the unit width
xna n pa m1 vss sg13_lv_nmos w=0.90u l=0.13u
xnb m1 pb m2 vss sg13_lv_nmos w=0.90u l=0.13u
xnc m2 en vss vss sg13_lv_nmos w=0.90u l=0.13u

* DRIVER
* 32 pass gates and 45 um of wordline, about 20 fF; target rise under 50 ps at ss
xpo wl n vdd vdd sg13_lv_pmos w=2.00u l=0.13u
xno wl n vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends wl_driver
