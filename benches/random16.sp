random16: a seeded sequence of 16 writes and reads of the whole macro

.include benches/sequence.inc
.include netlists/sequence_random16.sp
.end
