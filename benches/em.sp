bairo em
.include $ROOT/spice/bairo_core.spice

xcore rfin src drain iref gain en core_vdd vss bairo_core

* PORTS
* Every coil is a short at DC, so src and vss sit at ground and drain at vdd.
* The fixture's coils carry their RF loss as series resistors, which at DC
* lower the stack current from about 7.8 to 7.2 mA at tt. They are left out
* here, so every path takes the larger current. Each port has its own
* zero-volt source to read its current.
rrfin rfin 0 50
vsrc src 0 0
vdrain vdd drain 0
vcore core_vdd_feed core_vdd 0
vss vss 0 0
vdd vdd 0 {vdd}
vfeed vdd core_vdd_feed 0
iref vdd iref 200u
vgain gain 0 {vdd}
ven en 0 {vdd}

.control
* high gain, then low gain; currents in mA, each positive in the direction it flows
set mode = hg
repeat 2
  op
  let src_ma = i(vsrc) * 1e3
  let drain_ma = i(vdrain) * 1e3
  let vdd_ma = i(vcore) * 1e3
  let vss_ma = i(vss) * 1e3
  let input_ma = @m.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
  let main_ma = max(abs(@m.xcore.xcascode.xm2a.msky130_fd_pr__nfet_01v8[id]), abs(@m.xcore.xcascode.xm2b.msky130_fd_pr__nfet_01v8[id])) * 1e3
  * the steering units are one device repeated, so the first stands for all
  let steering_ma = abs(@m.xcore.xcascode.xm3a.msky130_fd_pr__nfet_01v8[id]) * 1e3
  let divider_ma = abs(@m.xcore.xvcas.xsw.msky130_fd_pr__pfet_01v8[id]) * 1e3
  let mirror_ma = abs(@m.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[id]) * 1e3
  echo "{$mode}_src_ma = $&src_ma"
  echo "{$mode}_drain_ma = $&drain_ma"
  echo "{$mode}_vdd_ma = $&vdd_ma"
  echo "{$mode}_vss_ma = $&vss_ma"
  echo "{$mode}_input_ma = $&input_ma"
  echo "{$mode}_main_ma = $&main_ma"
  echo "{$mode}_steering_ma = $&steering_ma"
  echo "{$mode}_divider_ma = $&divider_ma"
  echo "{$mode}_mirror_ma = $&mirror_ma"
  alter vgain dc = 0
  set mode = lg
end
.endc
.end
