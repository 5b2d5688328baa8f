trip: bitline-sweep trip point of one cell alone, without the assist

.include benches/trip_cell.inc

* Each point is a DC solution from the one before, so the cell holds 1 down to the fold of
* that branch. 1 mV steps put the crossing within 0.3 mV of that of 0.1 mV steps.
.dc vbl {vdd} -0.3 -1m
.end
