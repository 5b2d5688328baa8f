* Bitline precharge and equaliser of one column, on vdda
.subckt precharge bl blb pch vdda
* target: a bitline back from the NBL level to within 5% of vdda in 0.5 ns at ss
xp1 bl pch vdda vdda sg13_lv_pmos w=0.60u l=0.13u
xp2 blb pch vdda vdda sg13_lv_pmos w=0.60u l=0.13u
xeq bl pch blb vdda sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
