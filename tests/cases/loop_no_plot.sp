* ============================================================================
* loop_no_plot.sp  Loop gain must fail without the voltage-run plot
* ============================================================================
* loop_tv_plot is never set, so the voltage run cannot be found.
* expect error loop.ctl
Vpa   fba  drva dc 0 ac 0
Ipa   0    drva dc 0 ac 1
Ga1   na1  0 fba 0 1m
Ra1   na1  0 1meg
Ca1   na1  0 159.15494309p
Eao   nao  0 na1 0 1
Rao   nao  drva 1k
Rla   fba  0 3k

.control
ac dec 40 100 1g
let loop_vinj = v(fba)
let loop_vret = v(drva)
let loop_iprobe = i(vpa)
source $ROOT/benches/measure/loop.ctl
.endc
.end
