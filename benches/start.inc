* ============================================================================
* start.inc  Node guesses taken from a transient start-up
* ============================================================================
* The operating-point benches include this beside sokvar_open, whose core and
* bias nodes they bring to the top level, and run start.ctl before each op.
.param start_gl=0 start_va=0 start_vb=0 start_vbg=0 start_vref=0 start_nbias=0
+      start_pbias=0
.nodeset v(gl)={start_gl}
.nodeset v(va)={start_va}
.nodeset v(vb)={start_vb}
.nodeset v(vbg)={start_vbg}
.nodeset v(vref)={start_vref}
.nodeset v(nbias)={start_nbias}
.nodeset v(pbias)={start_pbias}
