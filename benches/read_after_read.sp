read_after_read: reads of opposite data on one column, back to back

.include benches/sequence.inc
.include netlists/sequence_read_after_read.sp
.end
