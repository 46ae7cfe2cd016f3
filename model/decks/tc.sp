* ============================================================================
* tc.sp  Macro VREF over temperature
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sokvar.spice
.include @ROOT@/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include @ROOT@/benches/trim_pins.inc
.param code = @CODE@
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
source @ROOT@/benches/start.ctl
option reltol=1e-5

* The divider tap closes a positive loop through Ncorr. Before Ncorr had its
* source unit, 50 iterations a point (the default) let the fast_hot sweep
* fall into a wrong state, so the limit is raised for margin.
option itl2=200

* ----------------------------------------------------------------------------
* Sweep, with the operating point checked at every temperature
* ----------------------------------------------------------------------------
dc temp -40 125 @STEP@
let window_vbg  = vbg
let window_vref = vref
let window_core = (vb - ve2)/18.2e3
source @ROOT@/benches/measure/window.ctl
if window_ok = 1
  set wr_singlescale
  set wr_vecnames
  wrdata tc.txt vref vbg
else
  echo "Error: tc.sp: operating point outside its window at some temperature"
end
.endc
.end
