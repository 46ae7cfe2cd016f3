* ============================================================================
* window_points.sp  Core window check at, inside and beyond each limit
* ============================================================================
* Window: vbg and vref 1.14 to 1.26 V, core current 1.5 to 4.5 uA, inclusive.
* expect inside      1 0
* expect low_limits  1 0
* expect high_limits 1 0
* expect vbg_low     0 0
* expect vbg_high    0 0
* expect vref_low    0 0
* expect vref_high   0 0
* expect core_low    0 0
* expect core_high   0 0
* expect bad_first   0 0
* expect bad_last    0 0
* expect sweep_good  1 0
Vdummy a 0 1
Rdummy a 0 1k

.control
op

* ----------------------------------------------------------------------------
* Single points
* ----------------------------------------------------------------------------
let window_vbg  = 1.2
let window_vref = 1.2
let window_core = 3u
source $ROOT/benches/measure/window.ctl
echo "result inside $&window_ok"

let window_vbg  = 1.14
let window_vref = 1.14
let window_core = 1.5u
source $ROOT/benches/measure/window.ctl
echo "result low_limits $&window_ok"

let window_vbg  = 1.26
let window_vref = 1.26
let window_core = 4.5u
source $ROOT/benches/measure/window.ctl
echo "result high_limits $&window_ok"

let window_vbg  = 1.139
let window_vref = 1.2
let window_core = 3u
source $ROOT/benches/measure/window.ctl
echo "result vbg_low $&window_ok"

let window_vbg  = 1.261
source $ROOT/benches/measure/window.ctl
echo "result vbg_high $&window_ok"

let window_vbg  = 1.2
let window_vref = 1.139
source $ROOT/benches/measure/window.ctl
echo "result vref_low $&window_ok"

let window_vref = 1.261
source $ROOT/benches/measure/window.ctl
echo "result vref_high $&window_ok"

let window_vref = 1.2
let window_core = 1.49u
source $ROOT/benches/measure/window.ctl
echo "result core_low $&window_ok"

let window_core = 4.51u
source $ROOT/benches/measure/window.ctl
echo "result core_high $&window_ok"

* ----------------------------------------------------------------------------
* Sweeps with one point out, first and then last
* ----------------------------------------------------------------------------
compose window_vbg  values 1.13 1.2 1.2 1.2
compose window_vref values 1.2 1.2 1.2 1.2
compose window_core values 3u 3u 3u 3u
source $ROOT/benches/measure/window.ctl
echo "result bad_first $&window_ok"

compose window_vbg  values 1.2 1.2 1.2 1.2
compose window_core values 3u 3u 3u 4.6u
source $ROOT/benches/measure/window.ctl
echo "result bad_last $&window_ok"

compose window_core values 3u 3u 3u 4u
source $ROOT/benches/measure/window.ctl
echo "result sweep_good $&window_ok"
.endc
.end
