* Write driver of one slice: the zero-side write line is pulled to the NBL node
.subckt write_driver wen d wt wc nbl vdd vss

* DATA GATING
xpdi db d vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xndi db d vss vss sg13_lv_nmos w=0.20u l=0.13u
* gc = !(wen & d) pulls wc low, gt = !(wen & !d) pulls wt low
* The wen-gated pull-ups and the NMOS of the next inverters release the line driver: 0.8 and
* 1.0 um, twice the first cut, since on the drawn cell (about 6 fF on gt) the release took
* 0.33 ns from wen at ss, as long as the delay from driver off to write mux off.
xpc1 gc wen vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpc2 gc d vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xnc1 gc wen mc vss sg13_lv_nmos w=0.60u l=0.13u
xnc2 mc d vss vss sg13_lv_nmos w=0.60u l=0.13u
xpt1 gt wen vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpt2 gt db vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xnt1 gt wen mt vss sg13_lv_nmos w=0.60u l=0.13u
xnt2 mt db vss vss sg13_lv_nmos w=0.60u l=0.13u
xpc3 hc gc vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnc3 hc gc vss vss sg13_lv_nmos w=1.00u l=0.13u
xpt3 ht gt vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnt3 ht gt vss vss sg13_lv_nmos w=1.00u l=0.13u

* LINE DRIVERS
* The pull-down source is the NBL node, not vss, so the kick reaches the bitline.
* 1.6 um for a 20 fF line and bitline at ground within 0.3 ns at ss (target).
xnwc wc hc nbl vss sg13_lv_nmos w=1.60u l=0.13u
xpwc wc hc vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnwt wt ht nbl vss sg13_lv_nmos w=1.60u l=0.13u
xpwt wt ht vdd vdd sg13_lv_pmos w=0.80u l=0.13u
.ends write_driver
