model_trip: bitline-sweep trip point of one cell alone, without the assist

* SUPPLY
vsupa supa 0 {vdd}
rsupa supa vdda 1

* SWEPT CELL
* the sweep of the wm bench: wordline and blb at vdda, bl ramped down until the cell flips
vbl bl_dut 0 pwl(0 {vdd} 20n -0.3)
xdut bl_dut vdda vdda vdda 0 bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* the wm bench's largest step
.tran 5p 20n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(bl_dut) v(xdut.q) v(xdut.qb)
let vdd = v(vdda)[0]
let last = length(time) - 1
let qf = v(xdut.q)[0]
let qbf = v(xdut.qb)[0]
let ql = v(xdut.q)[last]
let qbl = v(xdut.qb)[last]
echo "vdd $&vdd" > figures.txt
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
echo "xdut $&qf $&qbf $&ql $&qbl" >> pairs.txt
rusage all
.endc
.end
