* ============================================================================
* settle_nan.sp  Settling must fail on a NaN sample
* ============================================================================
* A NaN is never outside the band, so without the check this would pass.
* expect error settle.ctl
Va  a  0 pwl(0 1 10u 1 10.002u 0.5 20u 1 40u 1)
Ra  a  0 1k

.control
tran 10n 40u 0 10n
let settle_in    = v(a)
let settle_huge  = 1e308*10
let settle_in[500] = settle_huge - settle_huge
let settle_final = 1
let settle_band  = 0.005
let settle_edges = 10.002e-6
let settle_ends  = 40e-6
source $ROOT/benches/measure/settle.ctl
.endc
.end
