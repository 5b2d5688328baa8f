full_array: checkerboard and inverse on all 64 words of the whole macro

.include benches/sequence.inc
.include netlists/sequence_full_array.sp
.end
