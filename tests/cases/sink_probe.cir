* the conversion deck's guard on a sink's v_dsat, with the probed device named
* DEVICE; tests/sink_probe.test fills it in
.subckt sink d g s
msink d g s s nm w=1u l=1u
.ends
.model nm nmos level=1 vto=0.5 kp=100u
vdrain d 0 dc 0.8
vgate g 0 dc 1.0
xbuf d g 0 sink
.tran 1n 10n
.save v(d) @m.xbuf.DEVICE[vdsat]
.control
op
set points = ( $&@m.xbuf.DEVICE[vdsat] )
run
if $#points gt 0
  let vdsat = @m.xbuf.DEVICE[vdsat]
  let margin = vecmin(v(d) - vdsat)
  print margin
end
.endc
