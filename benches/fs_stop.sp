fs_stop: the recorded sequence on which the transient once stopped at fs

.include benches/sequence.inc
.include netlists/sequence_fs_stop.sp
.end
