* ============================================================================
* balance_nan.sp  Balance point must fail on a NaN in the sweep
* ============================================================================
* expect error balance.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let balance_floor = 1u
compose balance_core values 0 1u 2u 3u
compose balance_va   values 0 0.60 0.62 0.63
compose balance_vb   values 0 0.58 0.63 0.66
compose balance_vbg  values 0 1.0 1.2 1.3
let balance_huge = 1e308*10
let balance_vb[1] = balance_huge - balance_huge
source $ROOT/benches/measure/balance.ctl
.endc
.end
