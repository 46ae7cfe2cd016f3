* ============================================================================
* box_nan.sp  Box TC must fail on a NaN in the sweep
* ============================================================================
* maximum and minimum skip a NaN, so without the check this would pass.
* expect error box.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose box_in values 1.197 1.200 1.201 1.203
let box_huge = 1e308*10
let box_in[2] = box_huge - box_huge
let box_span = 165
source $ROOT/benches/measure/box.ctl
.endc
.end
