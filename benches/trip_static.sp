trip_static: static bitline-sweep trip point of one cell alone, the reference of the trip sweep

.include benches/trip_cell.inc

.dc vbl {vdd} -0.3 -0.1m
.end
