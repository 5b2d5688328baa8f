* ACCURACY
* At reltol 1e-3 the whole macro's time step collapsed at ss and at tt, and no other option
* tried held at every corner; no whole run stopped at 3e-4. KLU orders the matrix from its structure
* alone, so the slow corners factorise as fast as tt (the sparse solver's fill-in grew
* eightfold at sf). The design notes keep the runs.
.options reltol=3e-4 klu
* The operating point goes straight to gmin stepping: the direct attempt failed after its
* 100 iterations in every whole-macro run of CI, and skipping it gave the checkerboard at tt
* the same start and the same figures (design notes, operating point of the whole macro).
.options noopiter

* SUPPLY
* 1 ohm of grid and 1 nF of the chip's decoupling beside the macro; a 0 V source at each
* pin measures the macro's own current, apart from the decoupling's recharge
vsup sup 0 {vdd}
rsup sup dec 1
cdec dec 0 1n
vpin dec vdd 0
vsupa supa 0 {vdd}
rsupa supa deca 1
cdeca deca 0 1n
vpina deca vdda 0

* MACRO
xmem clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we nbl0 nbl1
+ dout0 dout1 dout2 dout3 ready vdd vdda 0 wakram
.include netlists/wakram.sp
.include netlists/array.sp
.include build/sequencer.sp
.include build/stdcells.sp

* OUTPUT LOADS
* each output drives the hub's input register and 50 um of wire
xcd0 dout0 0 cparasitic c=10f
xcd1 dout1 0 cparasitic c=10f
xcd2 dout2 0 cparasitic c=10f
xcd3 dout3 0 cparasitic c=10f
xcrdy ready 0 cparasitic c=10f

* NBL CODE PINS
.param nbl0_level = {nbl_code == 1 || nbl_code == 3 ? vdd : 0}
.param nbl1_level = {nbl_code > 1 ? vdd : 0}
vnbl0 nbl0_s 0 {nbl0_level}
rnbl0 nbl0_s nbl0 200
vnbl1 nbl1_s 0 {nbl1_level}
rnbl1 nbl1_s nbl1 200

* the clock period and code reach the control section through these sources
vtck tck_n 0 {tck_ns*1n}
vcode code_n 0 {nbl_code}
