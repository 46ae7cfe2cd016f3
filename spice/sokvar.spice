* ============================================================================
* sokvar.spice  Sokvar bandgap reference macro
* ============================================================================

* ----------------------------------------------------------------------------
* Macro with both loops open for stability benches
* ----------------------------------------------------------------------------
* gl_ea is the EA's output and gl the core's gate line, vfb is the buffer's
* inverting input. sokvar below closes both. The core and bias nodes are
* brought out so that operating-point benches can start from a transient.
.subckt sokvar_open vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest
+        trim4 trim3 trim2 trim1 trim0 gl gl_ea vfb
+        va vb vbg ve2 nbias pbias
Xctrl    vdd vss pd tmux_en tmux_sel1 tmux_sel0
+        trim4 trim3 trim2 trim1 trim0 pd_b tg0 tg1 tg2 tg3
+        tgb0 tgb1 tgb2 tgb3 idle tr0 tr1 tr2 tr3 tr4
+        trb0 trb1 trb2 trb3 trb4 sokvar_ctrl
Xstartup vdd vss gl pd pd_b pbias nbias det sokvar_startup
Xcore    vdd vss gl va vb vbg vbe ve2
+        tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+        tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+        sokvar_core
Xtrim    vdd vss pd vsel tr0 tr1 tr2 tr3 tr4
+        trb0 trb1 trb2 trb3 trb4
+        tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+        vbg tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+        sokvar_trim
Xea      vdd vss va vb gl_ea pbias pd pd_b det sokvar_ea
Xbuffer  vdd vss vsel vfb vref nbias pd pd_b sokvar_buffer
Xtmux    vdd vss vref vbe ve2 atest tg0 tg1 tg2 tg3 tgb0 tgb1 tgb2 tgb3 idle
+        sokvar_tmux
.ends sokvar_open

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt sokvar vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest
+      trim4 trim3 trim2 trim1 trim0
Xmacro vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest
+      trim4 trim3 trim2 trim1 trim0 gl gl vref
+      va vb vbg ve2 nbias pbias sokvar_open
.ends sokvar
