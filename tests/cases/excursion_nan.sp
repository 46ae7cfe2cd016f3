* ============================================================================
* excursion_nan.sp  Excursion must fail on a NaN sample
* ============================================================================
* A NaN is never above the running maximum or below it, so without the check
* this would report the ramp's figures.
* expect error excursion.ctl
Va  a  0 pwl(0 0 10u 0 11u 1.05 12u 1 40u 1)
Ra  a  0 1k

.control
tran 10n 40u 0 10n
let excursion_in    = v(a)
let excursion_huge  = 1e308*10
let excursion_in[1500] = excursion_huge - excursion_huge
let excursion_final = 1
let excursion_from  = 10u
let excursion_to    = 40u
source $ROOT/benches/measure/excursion.ctl
.endc
.end
