* ============================================================================
* excursion_step.sp  Known overshoot, known dip and a monotonic rise
* ============================================================================
* Each source is released at 10 us and ends at 1 V. Before the release every
* source sits at 1.5 V, above any later sample, so a window that starts too
* early reports a 1.5 V peak. Samples are 10 ns apart.
* overshoot: 1.05 V at 11 us, then 1 V. Peak 1.05 V, 5 % over, 5 % fall.
* dip: 0.8 V at 11 us, 0.5 V at 12 us, 1 V at 15 us. 0 % over, 30 % fall.
* rise: straight ramp to 1 V at 14 us. 0 % over, 0 % fall.
* expect over_peak   1.05  0.001
* expect over_over   5     0.1
* expect over_fall   5     0.1
* expect dip_peak    1     0.001
* expect dip_over    0     0.01
* expect dip_fall    30    0.1
* expect rise_peak   1     0.001
* expect rise_over   0     0.01
* expect rise_fall   0     0.01
Vo  o  0 pwl(0 1.5 9.99u 1.5 10u 0 11u 1.05 12u 1 40u 1)
Vd  d  0 pwl(0 1.5 9.99u 1.5 10u 0 11u 0.8 12u 0.5 15u 1 40u 1)
Vr  r  0 pwl(0 1.5 9.99u 1.5 10u 0 14u 1 40u 1)
Ro  o  0 1k
Rd  d  0 1k
Rr  r  0 1k

.control
tran 10n 40u 0 10n
let excursion_final = 1
let excursion_from  = 10u
let excursion_to    = 40u

let excursion_in = v(o)
source $ROOT/benches/measure/excursion.ctl
echo "result over_peak $&excursion_peak"
echo "result over_over $&excursion_over"
echo "result over_fall $&excursion_fall"

let excursion_in = v(d)
source $ROOT/benches/measure/excursion.ctl
echo "result dip_peak $&excursion_peak"
echo "result dip_over $&excursion_over"
echo "result dip_fall $&excursion_fall"

let excursion_in = v(r)
source $ROOT/benches/measure/excursion.ctl
echo "result rise_peak $&excursion_peak"
echo "result rise_over $&excursion_over"
echo "result rise_fall $&excursion_fall"
.endc
.end
