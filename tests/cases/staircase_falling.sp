* ============================================================================
* staircase_falling.sp  Staircase must fail where VREF falls with the code
* ============================================================================
* A falling staircase means a code of the wrong sign reached the pins.
* expect error staircase.ctl
Vdummy a 0 1
Rdummy a 0 1k

.control
op
let staircase_in = 1.184 - 0.85e-3*vector(32)
source $ROOT/benches/measure/staircase.ctl
.endc
.end
