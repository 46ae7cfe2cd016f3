// ============================================================================
// sokvar_ctrl.sv  Test mux decoder, trim drive and power-down gating
// ============================================================================
`timescale 1ns / 1ps

module sokvar_ctrl (
  input  logic       pd,
  input  logic       tmux_en,
  input  logic [1:0] tmux_sel,
  input  logic [4:0] trim,
  output logic       pd_b,
  output logic [3:0] tg,
  output logic [3:0] tgb,
  output logic       idle,
  output logic [4:0] tr,
  output logic [4:0] trb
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

  // Trim bits to the switch tree. Power-down forces code 0, so the tree
  // holds vbg on the buffer whatever the fuses read while they load.
  assign trb = ~(trim & {5{~pd}});
  assign tr  = ~trb;

endmodule
