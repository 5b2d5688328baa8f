core_nbl: the extracted NBL generator, driver and mux in one slice, writing its farthest cell

* SLICE LOAD
* The blocks around the core are not drawn yet and load it as schematics.
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/wl_driver.sp
.include cells/sense_amp.sp

.include benches/nbl_slice.inc
.end
