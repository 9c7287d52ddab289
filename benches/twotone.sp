jarrah_quad two-tone intermodulation, two tones of -25 dBm available 1 MHz apart
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_two_tone emf=71.1m freq1=433.92meg freq2=434.92meg peak=0.5u
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* the products lie about 50 dB under the tones, so this record keeps a
* tighter tolerance than the sign-off's
.options reltol=1e-4
.tran 20p 1.5u 0 20p
.save v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n)

* if tones at 4 and 5 mhz, im3 at 3 and 6 mhz, im2 at 1 mhz
* the 1 us window from 0.5 us holds exactly one period of 1 mhz and four of the 4 mhz if
.control
set num_threads=1
run
linearize v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n)
let step = time[1] - time[0]
let first = floor((0.5u - time[0]) / step + 0.5)
let last = first + floor(1u / step + 0.5) - 1
let tw = time[first,last]
let vload = v(xdut.out_p)[first,last] - v(xdut.out_n)[first,last]
let vif = v(if_p)[first,last] - v(if_n)[first,last]
let tone_dbm = -25

* tone amplitudes
foreach mhz 1 3 4 5 6
  let phase = 2 * pi * $mhz * 1e6 * tw
  let load_$mhz = 2 * sqrt(mean(vload * cos(phase))^2 + mean(vload * sin(phase))^2)
  let pins_$mhz = 2 * sqrt(mean(vif * cos(phase))^2 + mean(vif * sin(phase))^2)
end

* worse im3 side, the larger of the two ratios
let im3_load = (load_3 / load_4 + load_6 / load_5 + abs(load_3 / load_4 - load_6 / load_5)) / 2
let im3_pins = (pins_3 / pins_4 + pins_6 / pins_5 + abs(pins_3 / pins_4 - pins_6 / pins_5)) / 2

* figures
let iip3_load_dbm = tone_dbm - 10 * log10(im3_load)
let im3_load_dbc = 20 * log10(im3_load)
let im2_load_dbc = 20 * log10(2 * load_1 / (load_4 + load_5))
let iip3_if_dbm = tone_dbm - 10 * log10(im3_pins)
let im3_if_dbc = 20 * log10(im3_pins)
let im2_if_dbc = 20 * log10(2 * pins_1 / (pins_4 + pins_5))

* print, unlike echo, writes nothing for a vector that was never made
foreach figure iip3_load_dbm im3_load_dbc im2_load_dbc iip3_if_dbm im3_if_dbc im2_if_dbc
  print $figure
end
.endc
.end
