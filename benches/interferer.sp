jarrah_quad switch feed under two -25 dBm interferers
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* two tones of -25 dBm available each, 1 MHz apart, phased so that their
* envelope peaks at 0.5 us; only the peak matters for starvation
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_two_tone emf=71.1m freq1=433.92meg freq2=434.92meg peak=0.5u
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* the feed of each switch pair is its gm device current less its bleed
* current, summed over the unit devices; the pair starves where the feed
* falls to zero, so the lowest feed near the envelope peak is printed against
* its mean over the same window
.control
set num_threads=1

* units a side, as gm_units and bleed_units in cells/make_cells.tcl
let gm_units = 20
let bleed_units = 20

* unit drain currents
let k = 1
while k <= gm_units
  save @m.xdut.xcore.xgm.xm_p{$&k}.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xcore.xgm.xm_n{$&k}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let k = 1
while k <= bleed_units
  save @m.xdut.xcore.xgm.xmb_p{$&k}.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xcore.xgm.xmb_n{$&k}.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end

tran 20p 0.7u 0 20p
linearize

* sums over the units
* a unit that was not saved reads as one live value instead of a waveform,
* so only full-length vectors are counted as found
let points = length(time)
let found = 0
let gm_p = 0
let gm_n = 0
let k = 1
while k <= gm_units
  let gm_p = gm_p + @m.xdut.xcore.xgm.xm_p{$&k}.msky130_fd_pr__nfet_01v8[id]
  let gm_n = gm_n + @m.xdut.xcore.xgm.xm_n{$&k}.msky130_fd_pr__nfet_01v8[id]
  let found = found + (length(@m.xdut.xcore.xgm.xm_p{$&k}.msky130_fd_pr__nfet_01v8[id]) eq points)
  let found = found + (length(@m.xdut.xcore.xgm.xm_n{$&k}.msky130_fd_pr__nfet_01v8[id]) eq points)
  let k = k + 1
end
let bleed_p = 0
let bleed_n = 0
let k = 1
while k <= bleed_units
  let bleed_p = bleed_p + @m.xdut.xcore.xgm.xmb_p{$&k}.msky130_fd_pr__pfet_01v8[id]
  let bleed_n = bleed_n + @m.xdut.xcore.xgm.xmb_n{$&k}.msky130_fd_pr__pfet_01v8[id]
  let found = found + (length(@m.xdut.xcore.xgm.xmb_p{$&k}.msky130_fd_pr__pfet_01v8[id]) eq points)
  let found = found + (length(@m.xdut.xcore.xgm.xmb_n{$&k}.msky130_fd_pr__pfet_01v8[id]) eq points)
  let k = k + 1
end
let feed_p = gm_p - abs(bleed_p)
let feed_n = gm_n - abs(bleed_n)

* feed near the envelope peak
let first = floor((0.4u - time[0]) / (time[1] - time[0]))
let last = floor((0.6u - time[0]) / (time[1] - time[0]))
let window_p = feed_p[first,last]
let window_n = feed_n[first,last]
let mean_p = mean(window_p)
let mean_n = mean(window_n)
let ratio_p = vecmin(window_p) / mean_p
let ratio_n = vecmin(window_n) / mean_n
let feed_min_ratio = (ratio_p + ratio_n - abs(ratio_p - ratio_n)) / 2
let feed_mean_ua = 1e6 * (mean_p + mean_n) / 2

if found eq 2 * (gm_units + bleed_units)
  echo "feed_min_ratio = $&feed_min_ratio"
  echo "feed_mean_ua = $&feed_mean_ua"
else
  echo "found $&found of the unit currents"
end
.endc
.end
