* ============================================================================
* staircase_missing.sp  Staircase must fail without its levels
* ============================================================================
* expect error staircase.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
source $ROOT/benches/measure/staircase.ctl
.endc
.end
