* ============================================================================
* sokvar_ctrl.spice  Test mux decoder and power-down inverter
* ============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sokvar_ctrl vdd vss pd tmux_en tmux_sel1 tmux_sel0 pd_b tg0 tg1 tg2 tg3
+ tgb0 tgb1 tgb2 tgb3 idle

* power-down and enable
* inv_2 because pd_b fans out to nine gates here and to the analog blocks
Xpd_b   pd                           vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_2
Xidle   tmux_en pd_b                 vss vss vdd vdd idle sky130_fd_sc_hd__nand2_1

* channel selects
Xtg0    tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tg0  sky130_fd_sc_hd__and4bb_1
Xtg1    tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tg1  sky130_fd_sc_hd__and4b_1
Xtg2    tmux_sel0 tmux_sel1 tmux_en pd_b vss vss vdd vdd tg2  sky130_fd_sc_hd__and4b_1
Xtg3    tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tg3  sky130_fd_sc_hd__and4_1

* complementary selects
Xtgb0   tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tgb0 sky130_fd_sc_hd__nand4bb_1
Xtgb1   tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tgb1 sky130_fd_sc_hd__nand4b_1
Xtgb2   tmux_sel0 tmux_sel1 tmux_en pd_b vss vss vdd vdd tgb2 sky130_fd_sc_hd__nand4b_1
Xtgb3   tmux_sel1 tmux_sel0 tmux_en pd_b vss vss vdd vdd tgb3 sky130_fd_sc_hd__nand4_1

* estimated wire loads
Ccw_pd_b  pd_b  vss 20f  $ about 150 um of met2 to the analog blocks
Ccw_tg0   tg0   vss 5f   $ about 30 um of met1 to the mux
Ccw_tg1   tg1   vss 5f   $ about 30 um of met1 to the mux
Ccw_tg2   tg2   vss 5f   $ about 30 um of met1 to the mux
Ccw_tg3   tg3   vss 5f   $ about 30 um of met1 to the mux
Ccw_tgb0  tgb0  vss 5f   $ about 30 um of met1 to the mux
Ccw_tgb1  tgb1  vss 5f   $ about 30 um of met1 to the mux
Ccw_tgb2  tgb2  vss 5f   $ about 30 um of met1 to the mux
Ccw_tgb3  tgb3  vss 5f   $ about 30 um of met1 to the mux
Ccw_idle  idle  vss 5f   $ about 30 um of met1 to the mux
.ends sokvar_ctrl
