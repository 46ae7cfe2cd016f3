* ============================================================================
* path_double.sp  Twice the test current halves the resistance
* ============================================================================
* The drops of path_known.sp at 200 nA; a vsel 220 uV from its tap, over a
* quarter of the 850 uV step, is another tap.
* expect kohm  36.5 1e-9
* expect worst 1    0
* expect ok    0    0
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose path_drop_uv values 6500 7300 7100
compose path_off_uv  values 0.3 150 220
let path_test_na = 200
let path_step_uv = 850
source $ROOT/benches/measure/path.ctl
echo "result kohm $&path_kohm"
echo "result worst $&path_worst"
echo "result ok $&path_ok"
.endc
.end
