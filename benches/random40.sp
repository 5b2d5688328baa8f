random40: a seeded sequence of 40 writes and reads of the whole macro

.include benches/sequence.inc
.include netlists/sequence_random40.sp
.end
