linear stand-ins measured at their ports in the files of the model bench
.include values.spice
.include linear_core.spice
.include linear_match.spice
.include linear_fixture.spice
.param lowgain = 0

* CORE, PORTS RFIN SRC DRAIN
xcore rfin src drain linear_core share={lowgain ? share_lg : share_hg}
+ output_g={lowgain ? output_g_lg : output_g_hg} output_c={lowgain ? output_c_lg : output_c_hg}
vrfin rfin 0 dc 0 ac 0
vsrc src 0 dc {src_bias} ac 0
vdrain drain 0 dc {vdd} ac 0
hsense drain_noise 0 vdrain 1

* MATCH, PORTS DRAIN RFOUT
xmatch match_drain match_rfout 0 linear_match
vmatch_drain match_drain 0 dc 0 ac 0
vmatch_rfout match_rfout 0 dc 0 ac 0

* BOARD
xboard board_in board_srcret board_rfout board_vdd board_ground board_rfin board_src board_drain
+ board_pad_rfout board_rfgnd board_vss linear_fixture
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

.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* 1575.42 MHz on grid point 141, as in the model bench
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

* M1 TRANSFER AND THE KNEE
dc vsrc -0.4 0.4 0.01
wrdata hg_transfer.dat i(vsrc) i(vdrain)
dc vdrain 0 2.7 0.02
wrdata hg_knee.dat i(vdrain)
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
  echo "$&drain_bias $&conductance $&capacitance" >> hg_knee_rf.dat
  destroy
  setplot const
  let step = step + 1
end
alter vdrain dc = supply
alter @vdrain[acmag] = 0

* LOW GAIN
* The mode is a parameter here, so the circuit is parsed again.
alterparam lowgain = 1
reset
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
alter vdrain dc = supply
alter @vdrain[acmag] = 0
.endc
.end
