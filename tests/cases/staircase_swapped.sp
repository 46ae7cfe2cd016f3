* ============================================================================
* staircase_swapped.sp  Two neighbouring taps swapped read one step off
* ============================================================================
* 32 codes of 0.85 mV with the levels of codes 10 and 11 exchanged: each sits
* one step off the line, and the step from code 9 to 10 is two steps.
* expect step_mv 1.70 1e-9
* expect dnl_lsb 1    1e-6
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let staircase_in = 1.158 + 0.85e-3*vector(32)
let swapped = staircase_in[10]
let staircase_in[10] = staircase_in[11]
let staircase_in[11] = swapped
source $ROOT/benches/measure/staircase.ctl
echo "result step_mv $&staircase_step_mv"
echo "result dnl_lsb $&staircase_dnl_lsb"
.endc
.end
