* ============================================================================
* box_sweep.sp  Box TC of a known sweep, rising and falling
* ============================================================================
* Sweep of 1.197, 1.200, 1.201 and 1.203 V: (1.203 - 1.197)/(1.20025*165)*1e6
* = 30.2967 ppm/C, and 49.9896 ppm/C over a 100 C span.
* expect rising_ppm    30.2967 0.001
* expect rising_max    1.203   1e-9
* expect rising_min    1.197   1e-9
* expect rising_mean   1.20025 1e-9
* expect rising_points 4       0
* expect falling_ppm   30.2967 0.001
* expect falling_max   1.203   1e-9
* expect falling_min   1.197   1e-9
* expect middle_ppm    30.2967 0.001
* expect span_ppm      49.9896 0.001
Vdummy a 0 1
Rdummy a 0 1k

.control
op

* minimum first, maximum last
compose box_in values 1.197 1.200 1.201 1.203
let box_span = 165
source $ROOT/benches/measure/box.ctl
echo "result rising_ppm $&box_ppm"
echo "result rising_max $&box_max"
echo "result rising_min $&box_min"
echo "result rising_mean $&box_mean"
echo "result rising_points $&box_points"

* maximum first, minimum last
compose box_in values 1.203 1.201 1.200 1.197
source $ROOT/benches/measure/box.ctl
echo "result falling_ppm $&box_ppm"
echo "result falling_max $&box_max"
echo "result falling_min $&box_min"

* both extremes inside the sweep
compose box_in values 1.200 1.203 1.197 1.201
source $ROOT/benches/measure/box.ctl
echo "result middle_ppm $&box_ppm"

let box_span = 100
source $ROOT/benches/measure/box.ctl
echo "result span_ppm $&box_ppm"
.endc
.end
