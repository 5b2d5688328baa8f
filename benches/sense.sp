sense: input offset of the sense amplifier, read lines stepped from -44 mV to +44 mV and back

* SUPPLY
vsup sup 0 {vdd}
rsup sup vdd 1

* TIMING
* One sense event every t_ev: the lower line falls at t_low, sae is high from t_sae to
* t_sae_off, and both lines are back at vdd from t_up until the next event. Sae stays high
* for 3 ns because at ss and -40 C an input within 1 mV of the switch takes over 1 ns to
* resolve, and an unresolved output voids the sample.
.param tr = 50p
.param t_ev = 4.5n
.param t_low = 0.1n
.param t_sae = 0.5n
.param t_sae_off = 3.5n
.param t_up = 3.6n
.param dv_first = -44m
.param dv_step = 2m
.param events = 45

* STIMULUS
* The event's difference dv = v(rlt) - v(rlc) is a staircase in time that only steps while
* the window is low, so each line moves by the pulse window's 50 ps edges alone. It rises
* over the first half of the events and falls back over the second, because the output
* latch's state could pull the next decision toward itself.
vwin win 0 pulse(0 1 {t_low} {tr} {tr} {t_up-t_low-tr} {t_ev})
bdv dv 0 v = floor(time/{t_ev}) < {events} ? {dv_first} + {dv_step}*floor(time/{t_ev})
+ : -({dv_first} + {dv_step}*(floor(time/{t_ev}) - {events}))
brlt rlt_s 0 v = {vdd} - v(win)*max(0, -v(dv))
brlc rlc_s 0 v = {vdd} - v(win)*max(0, v(dv))
rrlt rlt_s rlt 200
rrlc rlc_s rlc 200
vsae sae_s 0 pulse(0 {vdd} {t_sae} {tr} {tr} {t_sae_off-t_sae-tr} {t_ev})
rsae sae_s sae 200

* AMPLIFIER
xsa rlt rlc sae dout vdd 0 sense_amp
xcl dout 0 cparasitic c=10f

* STORAGE START
* The output latch starts at 0, the decision below the switch. Its state biases the next
* decision toward itself, so a start at 1 would move the switch of the first events.
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

* the event count reaches the control section through this source
vevents events_n 0 {events}

* the 20 ps step also caps the internal step; 1 ps moved the switch by one step in 1 of 15 samples
.tran 20p {2*events*t_ev}
.control
run
let vdd = v(vdd)[0]
let events = v(events_n)[0]
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
echo "vdd $&vdd" > figures.txt
echo "events $&events" >> figures.txt

* DECISIONS
* Each event is read at three edges: the input difference as sae starts to rise, the
* decision as sae starts to fall, and the held output as the next event lowers a line (the
* last event at the final point).
let vin = v(rlt) - v(rlc)
let last = length(time) - 1
echo "# direction dv_mv dout_sense dout_held" > decisions.txt
let n = 1
while n <= 2*events
  let direction = 1
  if n > events
    let direction = -1
  end
  meas tran dv_in find vin when v(sae)=$&vlow rise=$&n
  meas tran dout_sense find v(dout) when v(sae)=$&vhigh fall=$&n
  if n < 2*events
    let next = n + 1
    meas tran dout_held find v(dout) when v(win)=0.5 rise=$&next
  else
    let dout_held = v(dout)[last]
  end
  let dv_mv = 1000*dv_in
  echo "$&direction $&dv_mv $&dout_sense $&dout_held" >> decisions.txt
  let n = n + 1
end

* STORAGE PAIRS
echo "# cell q_first qb_first q_last qb_last" > pairs.txt
let qf = v(xsa.q)[0]
let qbf = v(xsa.qb)[0]
let ql = v(xsa.q)[last]
let qbl = v(xsa.qb)[last]
echo "xsa $&qf $&qbf $&ql $&qbl" >> pairs.txt
rusage all
.endc
.end
