* ============================================================================
* path_nan.sp  Path must fail on a drop that is not a number
* ============================================================================
* expect error path.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose path_drop_uv values 6500 7300 7100
let path_huge = 1e308*10
let path_drop_uv[1] = path_huge - path_huge
compose path_off_uv values 0.3 150 200
let path_test_na = 100
let path_step_uv = 850
source $ROOT/benches/measure/path.ctl
.endc
.end
