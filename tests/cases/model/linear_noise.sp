linear amplifier with a noisy 50 ohm source and a silent load, noise in both modes
.include values.spice
.include linear_core.spice
.include linear_match.spice
.include linear_fixture.spice
.param lowgain = 0

xcore pad_rfin pad_src pad_drain linear_core share={lowgain ? share_lg : share_hg}
+ output_g={lowgain ? output_g_lg : output_g_hg} output_c={lowgain ? output_c_lg : output_c_hg}
xmatch pad_drain pad_rfout pad_rfgnd linear_match
xfix in 0 rfout 0 0 pad_rfin pad_src pad_drain pad_rfout pad_rfgnd 0 linear_fixture

* TERMINATIONS
vsrc emf 0 dc 0 ac 1
rsrc emf in 50
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin 3 1574.42e6 1576.42e6
setplot previous
wrdata hg_input_noise.dat inoise_spectrum
setplot const
alterparam lowgain = 1
reset
noise v(rfout) vsrc lin 3 1574.42e6 1576.42e6
setplot previous
wrdata lg_input_noise.dat inoise_spectrum
.endc
.end
