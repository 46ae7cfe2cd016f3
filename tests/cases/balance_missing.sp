* ============================================================================
* balance_missing.sp  Balance point must fail without the core current
* ============================================================================
* expect error balance.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let balance_floor = 1u
compose balance_va  values 0 0.60 0.62 0.63
compose balance_vb  values 0 0.58 0.63 0.66
compose balance_vbg values 0 1.0 1.2 1.3
source $ROOT/benches/measure/balance.ctl
.endc
.end
