matched 6.02 dB pi attenuator with the terminations of the noise bench
* The attenuator resistors are held at 290 K through dtemp, because an instance
* temp does not take effect in .noise. Run with -D tcirc=<deg C> for another temperature.
.param tcirc = 27
.temp {tcirc}

vsource source_emf 0 dc 0 ac 1
rsrc source_emf rfin 50
rshunt1 rfin 0 150 dtemp = {16.85 - tcirc}
rseries rfin rfout 37.5 dtemp = {16.85 - tcirc}
rshunt2 rfout 0 150 dtemp = {16.85 - tcirc}
rload rfout 0 50 noisy = 0

.control
if $?tcirc
  alterparam tcirc = $tcirc
  reset
end
noise v(rfout) vsource lin 3 1500e6 1650.84e6 1
* noise leaves the integrated plot current, the spectra are in the one before it
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
wrdata noise_sources.dat all
noise v(rfout) vsource lin 52 1559e6 1610e6
setplot previous
wrdata noise_band.dat inoise_spectrum
.endc
.end
