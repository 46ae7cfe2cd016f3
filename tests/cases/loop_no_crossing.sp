* ============================================================================
* loop_no_crossing.sp  Loop gain must fail when it never reaches 0 dB
* ============================================================================
* T = 0.75*0.5/(1+jf/1k) stays below 0 dB, so there is no UGF to report.
* expect error loop.ctl
Vpa   fba  drva dc 0 ac 1
Ipa   0    drva dc 0 ac 0
Ga1   na1  0 fba 0 1m
Ra1   na1  0 1k
Ca1   na1  0 159.15494309n
Eao   nao  0 na1 0 0.5
Rao   nao  drva 1k
Rla   fba  0 3k

.control
ac dec 40 100 1g
let loop_vinj = v(fba)
let loop_vret = v(drva)
set loop_tv_plot = $curplot
alter vpa acmag=0
alter ipa acmag=1
ac dec 40 100 1g
let loop_iprobe = i(vpa)
source $ROOT/benches/measure/loop.ctl
.endc
.end
