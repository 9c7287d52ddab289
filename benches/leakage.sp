jarrah_quad lo leakage into the rf source, lo only
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=0 freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* no device bypass here: it moved single samples by up to 1.5 dB. The 100 ps
* step moved the worst sample by 0.26 dB against 50 ps
.tran 20p 200n 0 100p
.save v(rf_p) v(rf_n)

* with the emf at zero, each leg's voltage is the drop across its 100 ohm
* resistor; the window holds exactly 43 lo periods
.control
set num_threads=1
run
linearize v(rf_p) v(rf_n)
let flo = 429.92e6
let first = length(time) - 1 - floor(43 / flo / (time[1] - time[0]))
let last = length(time) - 1
let tw = time[first,last]
let phase = 2 * pi * flo * tw
let vp = v(rf_p)[first,last] - mean(v(rf_p)[first,last])
let vn = v(rf_n)[first,last] - mean(v(rf_n)[first,last])
let ap = 2 * sqrt(mean(vp * cos(phase))^2 + mean(vp * sin(phase))^2)
let an = 2 * sqrt(mean(vn * cos(phase))^2 + mean(vn * sin(phase))^2)
let watts = (ap^2 + an^2) / (2 * 100)
let lo_leak_dbm = 10 * log10(watts / 1e-3)
echo "lo_leak_dbm = $&lo_leak_dbm"
.endc
.end
