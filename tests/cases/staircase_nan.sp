* ============================================================================
* staircase_nan.sp  Staircase must fail on a NaN level
* ============================================================================
* expect error staircase.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let staircase_in = 1.158 + 0.85e-3*vector(32)
let staircase_huge = 1e308*10
let staircase_in[7] = staircase_huge - staircase_huge
source $ROOT/benches/measure/staircase.ctl
.endc
.end
