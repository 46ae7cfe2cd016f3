module sokvar_ctrl (idle,
    pd,
    pd_b,
    tmux_en,
    tg,
    tgb,
    tmux_sel,
    tr,
    trb,
    trim);
 output idle;
 input pd;
 output pd_b;
 input tmux_en;
 output [3:0] tg;
 output [3:0] tgb;
 input [1:0] tmux_sel;
 output [4:0] tr;
 output [4:0] trb;
 input [4:0] trim;

 sky130_fd_sc_hd__inv_1 _0_ (.A(pd),
    .Y(pd_b));
 sky130_fd_sc_hd__and4b_1 _1_ (.A_N(pd),
    .B(tmux_sel[1]),
    .C(tmux_sel[0]),
    .D(tmux_en),
    .X(tg[3]));
endmodule
