* ============================================================================
* settle_edges.sp  Settling after known ramps, worst edge first and last
* ============================================================================
* A ramp from the edge at 10.002 us back to 1 V over 9.998 us leaves the
* 0.5 % band after 0.99*9.998 = 9.89802 us from 0.5 V, and after
* 0.98*4.998 = 4.89804 us over 4.998 us from 1.25 V. Samples are 10 ns apart.
* expect long_first_0      9.89802e-6 0.02e-6
* expect long_first_1      4.89804e-6 0.02e-6
* expect long_first_worst  9.89802e-6 0.02e-6
* expect long_last_0       4.89804e-6 0.02e-6
* expect long_last_1       9.89802e-6 0.02e-6
* expect long_last_worst   9.89802e-6 0.02e-6
* expect clipped           4.998e-6   0.02e-6
* expect quiet             0          0
Va  a  0 pwl(0 1 10u 1 10.002u 0.5 20u 1 40u 1 40.002u 1.25 45u 1 60u 1)
Vb  b  0 pwl(0 1 10u 1 10.002u 1.25 15u 1 40u 1 40.002u 0.5 50u 1 60u 1)
Ra  a  0 1k
Rb  b  0 1k

.control
tran 10n 60u 0 10n
let settle_final = 1
let settle_band  = 0.005

* ----------------------------------------------------------------------------
* Two edges, the slow one first and then last
* ----------------------------------------------------------------------------
compose settle_edges values 10.002e-6 40.002e-6
compose settle_ends  values 40e-6 60e-6
let settle_in = v(a)
source $ROOT/benches/measure/settle.ctl
let first = settle_times[0]
let second = settle_times[1]
echo "result long_first_0 $&first"
echo "result long_first_1 $&second"
echo "result long_first_worst $&settle_worst"

let settle_in = v(b)
source $ROOT/benches/measure/settle.ctl
let first = settle_times[0]
let second = settle_times[1]
echo "result long_last_0 $&first"
echo "result long_last_1 $&second"
echo "result long_last_worst $&settle_worst"

* ----------------------------------------------------------------------------
* A window that ends before the ramp, and one after all excursions
* ----------------------------------------------------------------------------
let settle_in = v(a)
let settle_edges = 10.002e-6
let settle_ends  = 15e-6
source $ROOT/benches/measure/settle.ctl
echo "result clipped $&settle_worst"

let settle_edges = 25e-6
let settle_ends  = 39e-6
source $ROOT/benches/measure/settle.ctl
echo "result quiet $&settle_worst"
.endc
.end
