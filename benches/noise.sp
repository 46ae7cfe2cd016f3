* ============================================================================
* noise.sp  Output noise of vref, 0.1 Hz to 10 MHz
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, set from a transient by start.ctl
* ----------------------------------------------------------------------------
.include $ROOT/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} ac 1 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
* One unit of the core's poly resistor beside an ideal one: the kit's model
* must give the same thermal noise per ohm, or the core's noise reads low.
Ichk  0 chk dc 1u ac 1
XRchk chk 0 0 sky130_fd_pr__res_high_po W=1 L=10
Iref  0 ref dc 1u ac 1
Rref  ref 0 10k

.control
source $ROOT/benches/start.ctl

option reltol=1e-5
* The macro's configuration selects KLU, which ngspice's noise analysis does
* not support (every noise run aborted); Sparse 1.3 from here on
option sparse

op
let window_vbg  = v(vbg)
let window_vref = v(vref)
let window_core = (v(vb) - v(ve2))/18.2e3
source $ROOT/benches/measure/window.ctl
set op_ok = $&window_ok
let r_chk = v(chk)/1u
let r_ref = v(ref)/1u
set r_chk = $&r_chk
set r_ref = $&r_ref

* ----------------------------------------------------------------------------
* Poly against ideal resistor, thermal noise per ohm at 100 kHz
* ----------------------------------------------------------------------------
* A sweep leaves its spectrum in one plot and its integral over the sweep in
* the next, which is current; a single point leaves the spectrum alone.
noise v(chk) Ichk lin 1 100k 100k
set n_chk = $&onoise_spectrum
noise v(ref) Iref lin 1 100k 100k
set n_ref = $&onoise_spectrum
let res_noise_ratio = ($n_chk^2/$r_chk)/($n_ref^2/$r_ref)
set res_noise_ratio = $&res_noise_ratio
echo "poly unit $r_chk ohm, noise per ohm against an ideal resistor $res_noise_ratio"
set res_ok = 0
if ($res_noise_ratio > 0.8) & ($res_noise_ratio < 1.25)
  set res_ok = 1
end

* ----------------------------------------------------------------------------
* Output noise of vref
* ----------------------------------------------------------------------------
noise v(vref) Vsup lin 1 1k 1k
let noise_1k_nv = onoise_spectrum*1e9
set noise_1k_nv = $&noise_1k_nv
noise v(vref) Vsup lin 1 100k 100k
let noise_100k_nv = onoise_spectrum*1e9
set noise_100k_nv = $&noise_100k_nv
noise v(vref) Vsup dec 20 0.1 10
let noise_lf_uv = onoise_total*1e6
set noise_lf_uv = $&noise_lf_uv
noise v(vref) Vsup dec 20 10 100k
let noise_band_uv = onoise_total*1e6
set noise_band_uv = $&noise_band_uv

* spectrum for the datasheet's curve
noise v(vref) Vsup dec 10 0.1 10meg
setplot previous
wrdata noise_density.txt onoise_spectrum

if ($op_ok = 1) & ($res_ok = 1)
  echo "noise_1k_nv = $noise_1k_nv"
  echo "noise_100k_nv = $noise_100k_nv"
  echo "noise_lf_uv = $noise_lf_uv"
  echo "noise_band_uv = $noise_band_uv"
  echo "res_noise_ratio = $res_noise_ratio"
else
  echo "operating point outside its window or poly resistor silent: no figure printed"
end
.endc
.end
