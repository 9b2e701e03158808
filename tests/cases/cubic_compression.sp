cubic amplifier with the terminations and files of the compression bench
* vout = a1 vin - a3 vin^3 at a matched input, in two modes of different gain.
.param a1 = 10
.param a3 = 1450

vpin pin_dbm 0 pwl(0 -40 20n -40 20.001n -30 40n -30 40.001n -25 60n -25 60.001n -22
+ 80n -22 80.001n -21 100n -21 100.001n -20.5 120n -20.5 120.001n -20 140n -20
+ 140.001n -19.5 160n -19.5 160.001n -19 180n -19 180.001n -18 200n -18
+ 200.001n -16 220n -16 220.001n -15 240n -15 240.001n -14.5 260n -14.5
+ 260.001n -14 280n -14 280.001n -13.5 300n -13.5 300.001n -13 320n -13
+ 320.001n -12.5 340n -12.5 340.001n -12 360n -12)
bsource source_emf 0 v = sqrt(0.4 * pow(10, v(pin_dbm) / 10)) * sin(2 * pi * 1575.42e6 * time)
rsource source_emf rfin 50
rinput rfin 0 50
bamplifier rfout_load 0 v = {a1} * v(rfin) - {a3} * v(rfin) * v(rfin) * v(rfin)
rload rfout_load 0 50

* probe device: drain at 1 V plus 7 times the source EMF, gate at 0.5 V
bdrain d 0 v = 1 + 7 * v(source_emf)
vgate g 0 0.5
vsource s 0 0

* source return of the low-gain mode: 7 mA of bias and 50 mS from rfin
bstack 0 stack i = 7m + 0.05 * v(rfin)
vstack stack 0 0

.control
set wr_singlescale
set wr_vecnames
set levels = ( -40 -30 -25 -22 -21 -20.5 -20 -19.5 -19 -18 -16 -15 -14.5 -14 -13.5 -13 -12.5 -12 )

shell rm -f hg_compression_steps.dat
let start = 0
foreach level $levels
  let stop = start + 20e-9
  echo $&start $&stop $level >> hg_compression_steps.dat
  let start = stop
end
shell cp hg_compression_steps.dat lg_compression_steps.dat
echo "probe d g s" > devices.dat

tran 1.9835980246537432e-11 360n 0 1.9835980246537432e-11
linearize v(rfout_load) v(source_emf) v(d) v(g) v(s)
wrdata hg_compression.dat v(rfout_load) v(source_emf)
wrdata hg_terminals.dat v(d) v(g) v(s)

alterparam a1 = 3
alterparam a3 = 100
reset
tran 1.9835980246537432e-11 360n 0 1.9835980246537432e-11
linearize v(rfout_load) v(source_emf) i(vstack) v(d) v(g) v(s)
wrdata lg_compression.dat v(rfout_load) v(source_emf)
wrdata lg_source_current.dat i(vstack)
wrdata lg_terminals.dat v(d) v(g) v(s)
.endc
.end
