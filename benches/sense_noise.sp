sense_noise: input-referred noise of the sense amplifier's preamplifier, from .noise

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1

* INPUTS
* Both read lines sit at vdd as after precharge. The source resistors are made noiseless,
* so that the figure is the amplifier's own. vin is the noise analysis' input and carries
* no signal.
vrl rl_s 0 {vdd}
vin rl_s rlt_s dc 0 ac 1
rrlt rlt_s rlt 200 noisy=0
rrlc rl_s rlc 200 noisy=0
vsae sae_s 0 {vdd}
rsae sae_s sae 200 noisy=0

* AMPLIFIER
xsa rlt rlc sae dout vdd 0 sense_amp
xcl dout 0 cparasitic c=10f

* STORAGE START
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

.control
op
let vdd = v(vdd)
echo "vdd $&vdd" > figures.txt

* BIAS
* ngspice has no periodic noise analysis, so the preamplifier is frozen at one DC point of
* its evaluation. sae is stepped from 0.2 to 1.0 of vdd, and the level with the highest
* differential gain from the read lines to the di pair is kept, the most sensitive point.
* Where the tail barely conducts, the di nodes sit below the tail node and the pair
* gains nothing, so a level chosen by di alone misleads.
set supply = "$&vdd"
set best_level = -1
set best_gain = 0
set step = 0
while $step <= 40
  let level = $supply*(0.2 + 0.02*$step)
  set level = "$&level"
  alter vsae dc = $level
  op
  ac dec 1 1meg 1meg
  let gain = mag(v(xsa.di_t) - v(xsa.di_c))
  if gain > $best_gain
    set best_gain = "$&gain"
    set best_level = $level
  end
  let step = $step + 1
  set step = "$&step"
end
echo "sae_bias_v $best_level" >> figures.txt
echo "gain_1mhz $best_gain" >> figures.txt
alter vsae dc = $best_level
op
let di_t = v(xsa.di_t)
let di_c = v(xsa.di_c)
echo "di_t_v $&di_t" >> figures.txt
echo "di_c_v $&di_c" >> figures.txt

* NOISE
* The band ends at 1 GHz, the noise bandwidth 1/(2T) of an integration over the 0.5 ns
* from sae to the latch's release.
noise v(xsa.di_t, xsa.di_c) vin dec 20 1meg 1g
let total = inoise_total
echo "input_total_v $&total" >> figures.txt
rusage all
.endc
.end
