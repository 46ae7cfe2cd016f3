* ============================================================================
* window_missing.sp  Core window check must fail without the core current
* ============================================================================
* expect error window.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let window_vbg  = 1.2
let window_vref = 1.2
source $ROOT/benches/measure/window.ctl
.endc
.end
