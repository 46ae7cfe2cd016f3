* ============================================================================
* loop_two_pole.sp  Middlebrook loop gain of two known two-pole loops
* ============================================================================
* Each loop is gm*R1 = 1000, a pole p1 = 1 kHz, a pole p2, a gain k, and 1 k
* out into 3 k, so T = 750*k/((1+jf/p1)(1+jf/p2)). Choosing |T| = 1 at fu:
* loop a, p2 = fu = 1 MHz: 750*k = sqrt(2*(1+1e6)), PM = 135 - atan(1000) = 45.0573 deg
* loop b, p2 = 3 MHz, fu = 2 MHz: 750*k = sqrt((1+4e6)*(1+4/9)),
*   PM = 180 - atan(2000) - atan(2/3) = 56.3386 deg
* Gain at 100 Hz: 20*log10(|T|) = 62.9671 dB (a) and 67.5744 dB (b).
* expect ugf_a    1e6     0.5%
* expect pm_a     45.0573 0.3
* expect dc_db_a  62.9671 0.01
* expect ugf_b    2e6     0.5%
* expect pm_b     56.3386 0.3
* expect dc_db_b  67.5744 0.01
.param ka={sqrt(2*(1+1e6))/750} kb={sqrt((1+4e6)*(1+4/9))/750}

* ----------------------------------------------------------------------------
* Loop a
* ----------------------------------------------------------------------------
Vpa   fba  drva dc 0 ac 1
Ipa   0    drva dc 0 ac 0
Ga1   na1  0 fba 0 1m
Ra1   na1  0 1meg
Ca1   na1  0 159.15494309p
Ea2   na2  0 na1 0 1
Ra2   na2  na3 1k
Ca2   na3  0 159.15494309p
Eao   nao  0 na3 0 {ka}
Rao   nao  drva 1k
Rla   fba  0 3k

* ----------------------------------------------------------------------------
* Loop b
* ----------------------------------------------------------------------------
Vpb   fbb  drvb dc 0 ac 1
Ipb   0    drvb dc 0 ac 0
Gb1   nb1  0 fbb 0 1m
Rb1   nb1  0 1meg
Cb1   nb1  0 159.15494309p
Eb2   nb2  0 nb1 0 1
Rb2   nb2  nb3 1k
Cb2   nb3  0 53.051647697p
Ebo   nbo  0 nb3 0 {kb}
Rbo   nbo  drvb 1k
Rlb   fbb  0 3k

.control
foreach side a b
  alter vpa acmag=1
  alter vpb acmag=1
  alter ipa acmag=0
  alter ipb acmag=0
  ac dec 40 100 1g
  let loop_vinj = v(fb$side)
  let loop_vret = v(drv$side)
  set loop_tv_plot = $curplot
  alter vpa acmag=0
  alter vpb acmag=0
  alter ipa acmag=1
  alter ipb acmag=1
  ac dec 40 100 1g
  let loop_iprobe = i(vp$side)
  source $ROOT/benches/measure/loop.ctl
  echo "result ugf_$side $&loop_ugf"
  echo "result pm_$side $&loop_pm"
  echo "result dc_db_$side $&loop_dc_db"
end
.endc
.end
