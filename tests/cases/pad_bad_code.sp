* ============================================================================
* pad_bad_code.sp  Pad error must fail on a code without a node
* ============================================================================
* Code 4 names no node of the four, so it is neither a read nor idle.
* expect error pad.ctl
Vpad  pad 0 pwl(0 0 10u 0 10.002u 1.2 95u 1.2)
Rpad  pad 0 1k

.control
tran 10n 95u 0 10n
compose pad_codes values 0 9 4 3 2
compose pad_nodes values 1.2 0.7012 0.45 0
let pad_in     = v(pad)
let pad_first  = 10u
let pad_length = 16u
let pad_rise   = 2n
let pad_read   = 1u
source $ROOT/benches/measure/pad.ctl
.endc
.end
