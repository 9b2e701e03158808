cubic amplifier with the tones and files of the two-tone bench
* vout = a1 vin - a3 vin^3 at a matched input. Tones 20 MHz apart keep the
* windows short: -35 dBm each up to the envelope null at 75 ns, then -30 dBm.
.param a1 = 3
.param a3 = 100

bsource source_emf 0 v = sqrt(0.4 * pow(10, (time < 75n ? -35 : -30) / 10))
+ * (sin(2 * pi * 1565.42e6 * time) + sin(2 * pi * 1585.42e6 * time))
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
tran 9.855432629839412e-12 150n 0 9.855432629839412e-12
linearize v(rfout_load) v(source_emf)
wrdata two_tone.dat v(rfout_load) v(source_emf)
echo "1565.42e6 1585.42e6" > two_tone_tones.dat
echo "0 50e-9 -35" > two_tone_windows.dat
echo "100e-9 150e-9 -30" >> two_tone_windows.dat
.endc
.end
