bairo model ports
* The model command puts the corner's header and the netlist under test
* above this line.
.include $ROOT/benches/fixture.spice

* CORE, PORTS RFIN SRC DRAIN
* Each port is a voltage source, so the port currents give the Y-parameters
* with the other ports shorted. The src and drain sources also hold the DC
* bias that the coils give in the amplifier. The load coil's resistance
* drops about 0.1 V in high gain, and the source coil's lifts src by about
* 10 mV, which lowers M1's current by several percent. Both pads are held at
* the voltage that the amplifier bench finds in each mode (drain_hg,
* drain_lg, src_hg, src_lg), which the model command puts above this deck.
xcore rfin src drain iref gain en vdd 0 bairo_core
vrfin rfin 0 dc 0 ac 0
vsrc src 0 dc {src_hg} ac 0
vdrain drain 0 dc {drain_hg} ac 0
hsense drain_noise 0 vdrain 1

* MATCH, PORTS DRAIN RFOUT
xmatch match_drain match_rfout 0 bairo_match
vmatch_drain match_drain 0 dc 0 ac 0
vmatch_rfout match_rfout 0 dc 0 ac 0

* BOARD
* Each end of the five RF paths has its own source (source lead and rfin
* pad, srcret and src pad, vdd and drain pad, rfout lead and pad, board
* ground and rfgnd pad), and the pads are driven one at a time. The driven
* path's current is read at its far end and every other path's at its pad,
* where the pad's shunt has no voltage across it. The driven pad's shunt is
* what its source gives beyond that path's current. The pads sit at 0 V DC
* as in the amplifier, so their diodes have the same bias.
xboard board_in board_srcret board_rfout board_iref board_gain board_en board_vdd vddio board_ground
+ board_rfin board_src board_drain board_pad_rfout board_rfgnd board_pad_iref board_pad_gain board_pad_en
+ board_pad_vdd board_vss bairo_fixture
vboard_in board_in 0 dc 0 ac 0
vboard_rfin board_rfin 0 dc 0 ac 0
vboard_srcret board_srcret 0 dc 0 ac 0
vboard_src board_src 0 dc 0 ac 0
vboard_vdd board_vdd 0 dc 0 ac 0
vboard_drain board_drain 0 dc 0 ac 0
vboard_rfout board_rfout 0 dc 0 ac 0
vboard_pad_rfout board_pad_rfout 0 dc 0 ac 0
vboard_ground board_ground 0 dc 0 ac 0
vboard_rfgnd board_rfgnd 0 dc 0 ac 0
vboard_vss board_vss 0 dc 0 ac 0
rboard_iref board_iref 0 1meg
rboard_gain board_gain 0 1meg
rboard_pad_iref board_pad_iref 0 1meg
rboard_pad_gain board_pad_gain 0 1meg
rboard_en board_en 0 1meg
rboard_pad_en board_pad_en 0 1meg
rboard_pad_vdd board_pad_vdd 0 1meg

* SUPPLY, REFERENCE AND GAIN PIN
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* pad bias for the control block
.csparam drain_hg = {drain_hg}
.csparam drain_lg = {drain_lg}
.csparam src_hg = {src_hg}
.csparam src_lg = {src_lg}

.control
set wr_singlescale
set wr_vecnames

* 1575.42 MHz sits on grid point 141, as in the sparam bench
set points = 945
set start = "94.5252e6"
set stop = "10009.1684e6"
set board_currents = ( i(vboard_in) i(vboard_rfin) i(vboard_srcret) i(vboard_src) i(vboard_vdd) i(vboard_drain)
+ i(vboard_rfout) i(vboard_pad_rfout) i(vboard_ground) i(vboard_rfgnd) )

* CORE AND MATCH
alter @vrfin[acmag] = 1
alter @vmatch_drain[acmag] = 1
ac lin $points $start $stop
wrdata hg_rfin.dat i(vrfin) i(vsrc) i(vdrain)
wrdata match_drain.dat i(vmatch_drain) i(vmatch_rfout)
alter @vrfin[acmag] = 0
alter @vmatch_drain[acmag] = 0

alter @vsrc[acmag] = 1
alter @vmatch_rfout[acmag] = 1
ac lin $points $start $stop
wrdata hg_src.dat i(vrfin) i(vsrc) i(vdrain)
wrdata match_rfout.dat i(vmatch_drain) i(vmatch_rfout)
alter @vsrc[acmag] = 0
alter @vmatch_rfout[acmag] = 0

alter @vdrain[acmag] = 1
ac lin $points $start $stop
wrdata hg_drain.dat i(vrfin) i(vsrc) i(vdrain)
alter @vdrain[acmag] = 0

* BOARD, ONE PAD AT A TIME
alter @vboard_rfin[acmag] = 1
ac lin $points $start $stop
wrdata board_rfin.dat $board_currents
alter @vboard_rfin[acmag] = 0

alter @vboard_src[acmag] = 1
ac lin $points $start $stop
wrdata board_src.dat $board_currents
alter @vboard_src[acmag] = 0

alter @vboard_drain[acmag] = 1
ac lin $points $start $stop
wrdata board_drain.dat $board_currents
alter @vboard_drain[acmag] = 0

alter @vboard_pad_rfout[acmag] = 1
ac lin $points $start $stop
wrdata board_rfout.dat $board_currents
alter @vboard_pad_rfout[acmag] = 0

alter @vboard_rfgnd[acmag] = 1
ac lin $points $start $stop
wrdata board_rfgnd.dat $board_currents
alter @vboard_rfgnd[acmag] = 0

* DRAIN NOISE, RFIN AND SRC SHORTED
alter @vrfin[acmag] = 1
noise v(drain_noise) vrfin lin 3 1574.42e6 1576.42e6
setplot previous
wrdata hg_noise.dat onoise_spectrum
setplot const

* M1 TRANSFER AND THE CASCODE KNEE
dc vsrc -0.4 0.4 0.01
wrdata hg_transfer.dat i(vsrc) i(vdrain)
dc vdrain 0 2.7 0.02
wrdata hg_knee.dat i(vdrain)
alter @vrfin[acmag] = 0

* DRAIN ADMITTANCE AT f0 AGAINST DRAIN BIAS
* Near the knee the cascode's drain conductance and capacitance at RF rise
* well above what the DC sweep shows, because node x is no longer held
* by M1's output resistance at 1575.42 MHz.
alter @vdrain[acmag] = 1
setplot const
let step = 0
while step <= 27
  let drain_bias = 0.1*step
  alter vdrain dc = drain_bias
  ac lin 1 1575.42e6 1575.42e6
  let admittance = -i(vdrain)
  let conductance = real(admittance)
  let capacitance = imag(admittance)/(2*pi*1575.42e6)
  echo "$&drain_bias $&conductance $&capacitance" >> hg_knee_rf.dat
  destroy
  setplot const
  let step = step + 1
end
alter vdrain dc = drain_hg
alter @vdrain[acmag] = 0

* LOW GAIN
alter vgain dc = 0
alter vdrain dc = drain_lg
alter vsrc dc = src_lg
alter @vrfin[acmag] = 1
ac lin $points $start $stop
wrdata lg_rfin.dat i(vrfin) i(vsrc) i(vdrain)
alter @vrfin[acmag] = 0
alter @vsrc[acmag] = 1
ac lin $points $start $stop
wrdata lg_src.dat i(vrfin) i(vsrc) i(vdrain)
alter @vsrc[acmag] = 0
alter @vdrain[acmag] = 1
ac lin $points $start $stop
wrdata lg_drain.dat i(vrfin) i(vsrc) i(vdrain)
alter @vdrain[acmag] = 0
alter @vrfin[acmag] = 1
noise v(drain_noise) vrfin lin 3 1574.42e6 1576.42e6
setplot previous
wrdata lg_noise.dat onoise_spectrum
setplot const
dc vsrc -0.4 0.4 0.01
wrdata lg_transfer.dat i(vsrc) i(vdrain)
dc vdrain 0 2.7 0.02
wrdata lg_knee.dat i(vdrain)
alter @vrfin[acmag] = 0
alter @vdrain[acmag] = 1
setplot const
let step = 0
while step <= 27
  let drain_bias = 0.1*step
  alter vdrain dc = drain_bias
  ac lin 1 1575.42e6 1575.42e6
  let admittance = -i(vdrain)
  let conductance = real(admittance)
  let capacitance = imag(admittance)/(2*pi*1575.42e6)
  echo "$&drain_bias $&conductance $&capacitance" >> lg_knee_rf.dat
  destroy
  setplot const
  let step = step + 1
end
.endc
.end
