cubic amplifier with the tones and files of the desense bench
* vout = a1 vin - a3 vin^3 at a matched input, a -50 dBm wanted tone at
* 1575.42 MHz and a 1.85 GHz blocker at -40 dBm, then -20 to -13 dBm.
.param a1 = 3
.param a3 = 100
.param dwell = 20n

bsource source_emf 0 v = 2m * sin(2 * pi * 1575.42e6 * time)
+ + sqrt(0.4 * pow(10, (time < dwell ? -40 : -21 + floor(time / dwell)) / 10)) * sin(2 * pi * 1.85e9 * time)
rsource source_emf rfin 50
rinput rfin 0 50
bamplifier rfout_load 0 v = {a1} * v(rfin) - {a3} * v(rfin) * v(rfin) * v(rfin)
rload rfout_load 0 50

* Newton stops within reltol of each node, and at the default 1e-3 that
* moved the IM3 line of this deck by 1%, so the reference is solved tighter.
.options reltol=1e-6 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
tran 8.445945945945946e-12 180n 0 8.445945945945946e-12
linearize v(rfout_load) v(source_emf)
wrdata desense.dat v(rfout_load) v(source_emf)

echo "1575.42e6 1.85e9 -50" > desense_tones.dat
shell rm -f desense_steps.dat
let k = 0
while k < 9
  let start = k * 20e-9
  let stop = start + 20e-9
  let blocker = -21 + k
  if k = 0
    let blocker = -40
  end
  echo "$&start $&stop $&blocker" >> desense_steps.dat
  let k = k + 1
end
.endc
.end
