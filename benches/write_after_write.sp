write_after_write: writes to one column select, same and opposite data, then reads

.include benches/sequence.inc
.include netlists/sequence_write_after_write.sp
.end
