* Negative-bitline generator of one slice: clamp, kick drivers, boost units and ballast
.subckt nbl_gen nbl clamp kick_en0 kick_en1 kick_en2 vdd vss

* CLAMP GATE BUFFER
* the falling edge starts the kick: 2 um pull-down for about 7 fF of drawn wire on cg
xpb1 cgb clamp vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnb1 cgb clamp vss vss sg13_lv_nmos w=0.30u l=0.13u
xpb2 cg cgb vdd vdd sg13_lv_pmos w=2.00u l=0.13u
xnb2 cg cgb vss vss sg13_lv_nmos w=2.00u l=0.13u

* CLAMP
* holds the node near ground while the driver discharges about 25 fF of line and bitline
xcl nbl cg vss vss sg13_lv_nmos w=3.00u l=0.13u

* KICK TIMING
* Low-threshold inverter from the clamp gate: the kick starts only once the gate has
* fallen below the clamp's threshold, so the clamp never returns kick charge from ground.
* Two tapered stages make the sharp edge for the drivers. Every stage is twice the
* schematic's first cut: the drawn wires (5 to 15 fF a net) delayed the kick by 0.4 ns.
xpk k1 cg vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnk k1 cg vss vss sg13_lv_nmos w=1.60u l=0.13u
xpk2 k2 k1 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xnk2 k2 k1 vss vss sg13_lv_nmos w=0.80u l=0.13u
xpk3 kick k2 vdd vdd sg13_lv_pmos w=3.20u l=0.13u
xnk3 kick k2 vss vss sg13_lv_nmos w=1.60u l=0.13u

* KICK DRIVERS
* One NAND2 per unit group: an idle group holds its bottom plates at vdd.
* Half the first cut's width: the kick edge barely moves the depth, the drivers' energy does.
xpa1 ba kick vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpa2 ba kick_en0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna1 ba kick ma vss sg13_lv_nmos w=1.20u l=0.13u
xna2 ma kick_en0 vss vss sg13_lv_nmos w=1.20u l=0.13u
xpbb1 bb kick vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpbb2 bb kick_en1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnbb1 bb kick mb vss sg13_lv_nmos w=1.20u l=0.13u
xnbb2 mb kick_en1 vss vss sg13_lv_nmos w=1.20u l=0.13u
* the one-unit group has as much drawn wire as the others, so the same driver
xpc1 bc kick vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpc2 bc kick_en2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnc1 bc kick mc vss sg13_lv_nmos w=1.20u l=0.13u
xnc2 mc kick_en2 vss vss sg13_lv_nmos w=1.20u l=0.13u

* BOOST UNITS
* 1.15 um squares, 2.17 fF with edge (the kit's smallest area is 1.3 um2)
* top plate on the boosted node, bottom plate driven, groups of 2, 2 and 1
xua1 nbl ba cap_cmim w=1.15u l=1.15u
xua2 nbl ba cap_cmim w=1.15u l=1.15u
xub1 nbl bb cap_cmim w=1.15u l=1.15u
xub2 nbl bb cap_cmim w=1.15u l=1.15u
xuc1 nbl bc cap_cmim w=1.15u l=1.15u

* BALLAST
* four boost-sized units in parallel, so the ballast tracks the units; the count is set from
* the extracted node (no m=, each unit is its own instance)
xbal1 nbl vss cap_cmim w=1.15u l=1.15u
xbal2 nbl vss cap_cmim w=1.15u l=1.15u
xbal3 nbl vss cap_cmim w=1.15u l=1.15u
xbal4 nbl vss cap_cmim w=1.15u l=1.15u
.ends nbl_gen
