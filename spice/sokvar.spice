* ============================================================================
* sokvar.spice  Sokvar bandgap reference macro
* ============================================================================

* ----------------------------------------------------------------------------
* Macro with both loops open for stability benches
* ----------------------------------------------------------------------------
* gl_ea is the EA's output and gl the core's gate line, vfb is the buffer's
* inverting input. sokvar below closes both. The core and bias nodes are
* brought out so that operating-point benches can start from a transient.
.subckt sokvar_open vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest gl gl_ea vfb
+        va vb vbg ve2 nbias pbias
Xctrl    vdd vss pd tmux_en tmux_sel1 tmux_sel0 pd_b tg0 tg1 tg2 tg3
+        tgb0 tgb1 tgb2 tgb3 idle sokvar_ctrl
Xstartup vdd vss gl pd pd_b pbias nbias det sokvar_startup
Xcore    vdd vss gl va vb vbg vbe ve2 sokvar_core
Xea      vdd vss va vb gl_ea pbias pd pd_b det sokvar_ea
Xbuffer  vdd vss vbg vfb vref nbias pd pd_b sokvar_buffer
Xtmux    vdd vss vref vbe ve2 atest tg0 tg1 tg2 tg3 tgb0 tgb1 tgb2 tgb3 idle
+        sokvar_tmux
.ends sokvar_open

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt sokvar vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest
Xmacro vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest gl gl vref
+      va vb vbg ve2 nbias pbias sokvar_open
.ends sokvar
