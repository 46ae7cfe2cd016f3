* ============================================================================
* balance_cross.sp  Balance point of known sweeps, in both directions
* ============================================================================
* Rising current 0, 1n, 1u, 2u, 3u, 4u A; va - vb is 0, 50m, 20m, -10m,
* -30m, -60m V. The crossing lies 2/3 of the way from 1u to 2u: core
* 1.66667 uA, vbg 1.0 + (2/3)*0.2 = 1.13333 V. The same points swept the other
* way must give the same answer. With va and vb swapped, va - vb rises
* through zero with the current and no balance point is given.
* expect rising_found   1       0
* expect rising_vbg     1.13333 1e-5
* expect rising_core    1.66667 1e-5
* expect falling_found  1       0
* expect falling_vbg    1.13333 1e-5
* expect falling_core   1.66667 1e-5
* expect swapped_found  0       0
* expect swapped_count  0       0
* expect exact_found    1       0
* expect exact_vbg      1.2     1e-9
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let balance_floor = 100n

* ----------------------------------------------------------------------------
* Current rising along the sweep
* ----------------------------------------------------------------------------
compose balance_core values 0 1n 1u 2u 3u 4u
compose balance_va   values 0 0.50 0.60 0.62 0.63 0.64
compose balance_vb   values 0 0.45 0.58 0.63 0.66 0.70
compose balance_vbg  values 0 0.6 1.0 1.2 1.3 1.4
source $ROOT/benches/measure/balance.ctl
let core = balance_at_core*1e6
echo "result rising_found $&balance_found"
echo "result rising_vbg $&balance_at_vbg"
echo "result rising_core $&core"

* ----------------------------------------------------------------------------
* Current falling along the sweep
* ----------------------------------------------------------------------------
compose balance_core values 4u 3u 2u 1u 1n 0
compose balance_va   values 0.64 0.63 0.62 0.60 0.50 0
compose balance_vb   values 0.70 0.66 0.63 0.58 0.45 0
compose balance_vbg  values 1.4 1.3 1.2 1.0 0.6 0
source $ROOT/benches/measure/balance.ctl
let core = balance_at_core*1e6
echo "result falling_found $&balance_found"
echo "result falling_vbg $&balance_at_vbg"
echo "result falling_core $&core"

* ----------------------------------------------------------------------------
* va and vb swapped: wrong sign of the crossing
* ----------------------------------------------------------------------------
compose balance_core values 0 1n 1u 2u 3u 4u
compose balance_vb   values 0 0.50 0.60 0.62 0.63 0.64
compose balance_va   values 0 0.45 0.58 0.63 0.66 0.70
compose balance_vbg  values 0 0.6 1.0 1.2 1.3 1.4
source $ROOT/benches/measure/balance.ctl
echo "result swapped_found $&balance_found"
echo "result swapped_count $&balance_count"

* ----------------------------------------------------------------------------
* Balance exactly on a point of the sweep
* ----------------------------------------------------------------------------
compose balance_va   values 0 0.50 0.60 0.63 0.63 0.64
compose balance_vb   values 0 0.45 0.58 0.63 0.66 0.70
source $ROOT/benches/measure/balance.ctl
echo "result exact_found $&balance_found"
echo "result exact_vbg $&balance_at_vbg"
.endc
.end
