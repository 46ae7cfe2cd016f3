* ============================================================================
* excursion_orders.sp  Peak and dip in both orders, against a 1.25 V final
* ============================================================================
* dip_first: 0.6 V at 11 us, dip to 0.35 V at 12 us, peak 1.375 V at 14 us,
* 1.25 V from 15 us. Falls of 20 % then 10 %, peak 10 % over.
* peak_first: peak 1.375 V at 11 us, 1.3125 V at 12 us, dip to 1.1875 V at
* 14 us, 1.25 V from 15 us. Falls of 5 % then 15 % below the same running
* maximum, peak 10 % over.
* expect dip_first_peak   1.375  0.001
* expect dip_first_over   10     0.1
* expect dip_first_fall   20     0.1
* expect peak_first_peak  1.375  0.001
* expect peak_first_over  10     0.1
* expect peak_first_fall  15     0.1
Va  a  0 pwl(0 0 10u 0 11u 0.6 12u 0.35 14u 1.375 15u 1.25 40u 1.25)
Vb  b  0 pwl(0 0 10u 0 11u 1.375 12u 1.3125 13u 1.3125 14u 1.1875 15u 1.25 40u 1.25)
Ra  a  0 1k
Rb  b  0 1k

.control
tran 10n 40u 0 10n
let excursion_final = 1.25
let excursion_from  = 10u
let excursion_to    = 40u

let excursion_in = v(a)
source $ROOT/benches/measure/excursion.ctl
echo "result dip_first_peak $&excursion_peak"
echo "result dip_first_over $&excursion_over"
echo "result dip_first_fall $&excursion_fall"

let excursion_in = v(b)
source $ROOT/benches/measure/excursion.ctl
echo "result peak_first_peak $&excursion_peak"
echo "result peak_first_over $&excursion_over"
echo "result peak_first_fall $&excursion_fall"
.endc
.end
