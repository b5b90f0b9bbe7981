Kawfold reference start-up
* every case starts from all nodes at 0 V (uic), so the loop must leave its zero-current state

.param ramp=10n bias_start=5n bias_ramp=10n

* platform
vvdd VDD 0 pwl(0 0 {ramp} {vdd})
vvss VSS 0 0
vsp sp 0 pwl(0 0 {ramp} 1.0)
vsn sn 0 pwl(0 0 {ramp} 1.0)
rsp sp INP 50
rsn sn INN 50
vref vref_source 0 pwl(0 0 {ramp} 0.625)
rref vref_source VREF 100
iibias VDD IBIAS pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} 20u)
ribias VDD IBIAS 10meg

xbias VDD VSS IBIAS NB bias
xref VDD VSS VREF NB PS NS refgen
xstringp VDD VSS INP PS NS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20
+ P21 P22 P23 P24 P25 string
xstringn VDD VSS INN PS NS N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20
+ N21 N22 N23 N24 N25 string

.control
set num_threads=1
save v(xref.SENSE) v(VREF) v(P25) v(P0) v(N25) v(N0)

* cases
* a case is up once both VDD and IBIAS have finished their ramps
let case_ramp = vector(3)
let case_bias_start = vector(3)
let case_bias_ramp = vector(3)
let case_stop = vector(3)
let case_step = vector(3)

* fast supply, IBIAS along with it
let case_ramp[0] = 10e-9
let case_bias_start[0] = 5e-9
let case_bias_ramp[0] = 10e-9
let case_stop[0] = 10e-6
let case_step[0] = 5e-9

* slow supply, IBIAS along with it
let case_ramp[1] = 100e-6
let case_bias_start[1] = 50e-6
let case_bias_ramp[1] = 50e-6
let case_stop[1] = 110e-6
let case_step[1] = 10e-9

* IBIAS 5 us after a fast supply
let case_ramp[2] = 10e-9
let case_bias_start[2] = 5e-6
let case_bias_ramp[2] = 1e-6
let case_stop[2] = 16e-6
let case_step[2] = 5e-9

let index = 0
while index < 3
  let ramp_now = case_ramp[index]
  let bias_start_now = case_bias_start[index]
  let bias_ramp_now = case_bias_ramp[index]
  let stop_now = case_stop[index]
  let step_now = case_step[index]
  alterparam ramp = $&ramp_now
  alterparam bias_start = $&bias_start_now
  alterparam bias_ramp = $&bias_ramp_now
  reset
  tran $&step_now $&stop_now 0 $&step_now uic

  * settling
  * settled means near the final values, and the replica top within 1 % of VREF so that a case that
  * never starts reads the run length; the loop's own offset is left to the final errors
  let bias_up = bias_start_now + bias_ramp_now
  let up = (ramp_now gt bias_up) * ramp_now + (ramp_now le bias_up) * bias_up
  let last = length(time) - 1
  let span_p = v(P25) - v(P0)
  let span_n = v(N25) - v(N0)
  let final_p = span_p[last]
  let final_n = span_n[last]
  let sense = v(xref.SENSE)
  let sense_final = sense[last]
  let miss = (abs(sense - sense_final) gt 1e-3) or (abs(sense - v(VREF)) gt 0.01 * v(VREF)) or (abs(span_p - final_p) gt 0.01 * abs(final_p)) or (abs(span_n - final_n) gt 0.01 * abs(final_n))
  let missed_until = vecmax(time * miss)
  let startup_time_us = 0
  if missed_until > up
    let startup_time_us = 1e6 * (missed_until - up)
  end
  if miss[last] > 0
    let startup_time_us = 1e6 * (stop_now - up)
  end

  * final errors
  let target = v(VREF)[last]
  let startup_sense_error_mv = 1e3 * abs(sense_final - target)
  let error_p = abs(final_p - target)
  let error_n = abs(final_n - target)
  let startup_span_error_mv = 1e3 * ((error_p gt error_n) * error_p + (error_p le error_n) * error_n)

  echo "case $&index up at $&up s"
  echo "startup_time_us = $&startup_time_us"
  echo "startup_sense_error_mv = $&startup_sense_error_mv"
  echo "startup_span_error_mv = $&startup_span_error_mv"
  setplot const
  destroy all
  let index = index + 1
end
rusage totalcputime
.endc
.end
