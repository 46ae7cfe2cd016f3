* ============================================================================
* staircase_known.sp  Largest step and linearity of a known staircase
* ============================================================================
* Steps of 0.80, 0.85, 1.00, 0.75, 0.85, 0.85 and 0.85 mV from 1.160 V: the
* end codes give 0.85 mV a code, the largest step is 1.00 mV, and code 3
* lies 0.10 mV, 0.117647 of a step, above the line.
* expect codes   8        0
* expect lsb_mv  0.85     1e-9
* expect step_mv 1.00     1e-9
* expect dnl_lsb 0.117647 1e-6
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose staircase_in values 1.160 1.1608 1.16165 1.16265 1.1634 1.16425 1.1651 1.16595
source $ROOT/benches/measure/staircase.ctl
echo "result codes $&staircase_codes"
echo "result lsb_mv $&staircase_lsb_mv"
echo "result step_mv $&staircase_step_mv"
echo "result dnl_lsb $&staircase_dnl_lsb"
.endc
.end
