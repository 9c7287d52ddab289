limiter first-stage loop, broken at the feedback resistor

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* lo source impedance
rlo lo 0 50

xstage1 vdd 0 pd pdb lo out fb jq_lo_input_stage1
xstage2 vdd 0 out next jq_lo_input_stage2

* series voltage and shunt current injection at the resistor
vinj fb out dc 0 ac 1
iinj 0 fb dc 0 ac 0

* the stage output impedance is comparable to the feedback resistor (far above
* it at ss and -40 C), so the voltage ratio alone has a false floor near unity
* above 100 MHz; the current run corrects it, T = (Tv*Ti - 1)/(Tv + Ti + 2)
.control
set num_threads=1
ac dec 100 1e3 1e11
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1e3 1e11

let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

let unity_hz = -1
meas ac unity_hz when loop_mag=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find loop_phase at=$&unity_hz
  let pm = 180 + phase_at_unity_deg
  echo "phase_margin_deg = $&pm"
end
.endc

.end
