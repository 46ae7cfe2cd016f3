* ============================================================================
* window_nan.sp  Core window check must fail on a NaN
* ============================================================================
* A NaN passes every comparison, so without the check this would read in window.
* expect error window.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let window_huge = 1e308*10
let window_vbg  = window_huge - window_huge
let window_vref = 1.2
let window_core = 3u
source $ROOT/benches/measure/window.ctl
.endc
.end
