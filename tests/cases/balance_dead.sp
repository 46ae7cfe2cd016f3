* ============================================================================
* balance_dead.sp  No balance point from the dead solution or below the floor
* ============================================================================
* dead: va = vb only where no current flows, so nothing is found.
* low: va - vb crosses zero only between 10 nA and 50 nA, under the 1 uA
* floor. two: two live crossings, which leave no single balance point.
* expect dead_found  0 0
* expect dead_count  0 0
* expect low_found   0 0
* expect two_found   0 0
* expect two_count   2 0
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let balance_floor = 1u

compose balance_core values 0 0 1n 1u 2u 4u
compose balance_va   values 0 0 0.40 0.60 0.62 0.64
compose balance_vb   values 0 0 0.35 0.58 0.60 0.61
compose balance_vbg  values 0 0 0.6 1.0 1.2 1.4
source $ROOT/benches/measure/balance.ctl
echo "result dead_found $&balance_found"
echo "result dead_count $&balance_count"

compose balance_core values 0 10n 50n 1u 2u 4u
compose balance_va   values 0 0.40 0.45 0.58 0.60 0.62
compose balance_vb   values 0 0.39 0.46 0.60 0.63 0.66
source $ROOT/benches/measure/balance.ctl
echo "result low_found $&balance_found"

compose balance_core values 0 1u 2u 3u 4u 5u
compose balance_va   values 0 0.60 0.60 0.60 0.60 0.60
compose balance_vb   values 0 0.59 0.61 0.59 0.61 0.62
source $ROOT/benches/measure/balance.ctl
echo "result two_found $&balance_found"
echo "result two_count $&balance_count"
.endc
.end
