rc low-pass written with wrdata in the layout the benches use
vsource rcin 0 dc 0 ac 1 sin(0 1 1e6)
rfilter rcin rcout 1k
cfilter rcout 0 1n

.control
set wr_singlescale
set wr_vecnames
tran 10n 3u 0 10n
linearize v(rcout) i(vsource)
wrdata tran.dat v(rcout) i(vsource)
ac lin 5 1e3 1e6
wrdata ac.dat v(rcout) mag(v(rcout))
.endc
.end
