// ============================================================================
// sokvar_ctrl.sv  Test mux decoder and power-down gating
// ============================================================================
`timescale 1ns / 1ps

module sokvar_ctrl (
  input  logic       pd,
  input  logic       tmux_en,
  input  logic [1:0] tmux_sel,
  output logic       pd_b,
  output logic [3:0] tg,
  output logic [3:0] tgb,
  output logic       idle
);

  logic active;

  // power-down and enable
  assign pd_b   = ~pd;
  assign active = tmux_en & ~pd;
  assign idle   = ~active;

  // channel selects
  assign tg[0] = active & ~tmux_sel[1] & ~tmux_sel[0];
  assign tg[1] = active & ~tmux_sel[1] &  tmux_sel[0];
  assign tg[2] = active &  tmux_sel[1] & ~tmux_sel[0];
  assign tg[3] = active &  tmux_sel[1] &  tmux_sel[0];

  // complementary selects
  assign tgb = ~tg;

endmodule
