nbl: one slice writing 1 into its farthest cell, boosted at the default code

.include benches/nbl_slice.inc
.end
