* ============================================================================
* path_known.sp  Worst path of known drops
* ============================================================================
* Drops of 6500, 7300 and 7100 uV at 100 nA are 65, 73 and 71 kohm; the worst
* is the second code, and every vsel sits within a quarter step of its tap.
* expect kohm  73 1e-9
* expect worst 1  0
* expect ok    1  0
Vdummy a 0 1
Rdummy a 0 1k

.control
op
compose path_drop_uv values 6500 7300 7100
compose path_off_uv  values 0.3 150 200
let path_test_na = 100
let path_step_uv = 850
source $ROOT/benches/measure/path.ctl
echo "result kohm $&path_kohm"
echo "result worst $&path_worst"
echo "result ok $&path_ok"
.endc
.end
