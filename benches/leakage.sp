leakage: array standby current on vdda, both solid patterns, from a transient

* SUPPLY
* one array holds all zeros and the other all ones, each on its own vdda source
vsup sup 0 {vdd}
rsup sup vdd 1
vsupa0 supa0 0 {vdd}
rsupa0 supa0 vdda0 1
vsupa1 supa1 0 {vdd}
rsupa1 supa1 vdda1 1

* IDLE CONTROLS
* precharge on, every wordline driver disabled, as between accesses
vpch pch_s 0 0
rpch pch_s pch 200
ven en_s 0 0
ren en_s wl_en 200

* ARRAYS
.include netlists/leakage_arrays.sp
.include netlists/array.sp

* STORAGE START
.include netlists/leakage_ic.sp

.tran 0.1n 20n
.control
run
let vdd = v(vdd)[0]
echo "vdd $&vdd" > figures.txt
meas tran i_zeros avg i(vsupa0) from=10n to=20n
meas tran i_ones avg i(vsupa1) from=10n to=20n
let ua_zeros = -1e6*i_zeros
let ua_ones = -1e6*i_ones
echo "zeros_ua $&ua_zeros" >> figures.txt
echo "ones_ua $&ua_ones" >> figures.txt

* STORAGE PAIRS
let last = length(time) - 1
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let a = 0
while a < 2
  let r = 0
  while r < 16
    let c = 0
    while c < 16
      set cell = "xarr$&a"
      set cell = "{$cell}.xr$&r"
      set cell = "{$cell}c$&c"
      let qf = v({$cell}.q)[0]
      let qbf = v({$cell}.qb)[0]
      let ql = v({$cell}.q)[last]
      let qbl = v({$cell}.qb)[last]
      echo "$cell $&qf $&qbf $&ql $&qbl" >> pairs.txt
      let c = c + 1
    end
    let r = r + 1
  end
  let a = a + 1
end
rusage all
.endc
.end
