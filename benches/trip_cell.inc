* SUPPLY
vsupa supa 0 {vdd}
rsupa supa vdda 1

* SWEPT CELL
* Wordline and blb at vdda, bl swept down from vdda by the deck's analysis until the cell that
* holds 1 flips. Alone, the cell keeps its nodeset through the first operating point; beside a
* slice it does not.
vbl bl_dut 0 {vdd}
xdut bl_dut vdda vdda vdda 0 bitcell
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(bl_dut) v(xdut.q) v(xdut.qb)
let vdd = v(vdda)[0]
let last = length(v(bl_dut)) - 1
let qf = v(xdut.q)[0]
let qbf = v(xdut.qb)[0]
let ql = v(xdut.q)[last]
let qbl = v(xdut.qb)[last]
echo "vdd $&vdd" > figures.txt
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
echo "xdut $&qf $&qbf $&ql $&qbl" >> pairs.txt
rusage all
.endc
