* ============================================================================
* path_missing.sp  Path must fail without its drops
* ============================================================================
* expect error path.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose path_off_uv values 0.3 150 200
let path_test_na = 100
let path_step_uv = 850
source $ROOT/benches/measure/path.ctl
.endc
.end
