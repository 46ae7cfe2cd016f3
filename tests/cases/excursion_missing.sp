* ============================================================================
* excursion_missing.sp  Excursion must fail without a settled value
* ============================================================================
* expect error excursion.ctl
Va  a  0 pwl(0 0 10u 0 11u 1.05 12u 1 40u 1)
Ra  a  0 1k

.control
tran 10n 40u 0 10n
let excursion_in   = v(a)
let excursion_from = 10u
let excursion_to   = 40u
source $ROOT/benches/measure/excursion.ctl
.endc
.end
