// ============================================================================
// sokvar_ctrl_tb.sv  Self-checking testbench of the control
// ============================================================================
`timescale 1ns / 1ps

module sokvar_ctrl_tb;

  logic       pd;
  logic       tmux_en;
  logic [1:0] tmux_sel;
  logic       pd_b;
  logic [3:0] tg;
  logic [3:0] tgb;
  logic       idle;

  int failures = 0;
  int unknowns = 0;
  int vectors  = 0;

  sokvar_ctrl dut (
    .pd       (pd),
    .tmux_en  (tmux_en),
    .tmux_sel (tmux_sel),
    .pd_b     (pd_b),
    .tg       (tg),
    .tgb      (tgb),
    .idle     (idle)
  );

  // ==========================================================================
  // Channel map of the macro and wiring of the mux
  // ==========================================================================
  // The code names the node read at atest. Gate k of sokvar_tmux passes its
  // own node to the bus, so the two tables must agree through tg.
  function automatic string channel(input int code);
    case (code)
      0:       return "vref";
      1:       return "vbe";
      2:       return "ve2";
      3:       return "vss";
      default: return "none";
    endcase
  endfunction

  function automatic string gate_node(input int k);
    case (k)
      0:       return "vref";
      1:       return "vbe";
      2:       return "ve2";
      3:       return "vss";
      default: return "none";
    endcase
  endfunction

  // ==========================================================================
  // Checks
  // ==========================================================================
  function automatic bit known(input logic [9:0] outputs);
    return !$isunknown(outputs);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL pd=%b tmux_en=%b tmux_sel=%b: %s (pd_b=%b tg=%b tgb=%b idle=%b)",
             pd, tmux_en, tmux_sel, what, pd_b, tg, tgb, idle);
  endtask

  // Every input known: exactly the mapped node on, or every gate off
  task automatic check_function;
    string expected;
    string reading;
    int    on;

    vectors++;
    expected = "none";
    if (tmux_en && !pd)
      expected = channel(tmux_sel);

    if (!known({pd_b, tg, tgb, idle})) begin
      fail("unknown output");
    end else begin
      reading = "none";
      on      = 0;
      for (int k = 0; k < 4; k++) begin
        if (tg[k]) begin
          on++;
          reading = gate_node(k);
        end
        if (tgb[k] !== !tg[k])
          fail($sformatf("tgb%0d is not the complement of tg%0d", k, k));
      end

      if (on > 1)
        fail($sformatf("%0d gates on at once", on));
      else if (reading != expected)
        fail($sformatf("mux reads %s, expected %s", reading, expected));
      if (pd_b !== !pd)
        fail("pd_b is not the complement of pd");
      if (idle !== (expected == "none"))
        fail("idle clamp disagrees with the mux");
    end
  endtask

  // pd high: every output known, every gate off, the bus clamped
  task automatic check_reset;
    logic [9:0] outputs;

    vectors++;
    outputs = {pd_b, tg, tgb, idle};
    for (int k = 0; k < 10; k++)
      if ($isunknown(outputs[k]))
        unknowns++;
    if (known(outputs) && outputs !== {1'b0, 4'b0000, 4'b1111, 1'b1})
      fail("a gate or pd_b active in power-down");
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  function automatic logic level(input int index);
    case (index)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    // every combination of known inputs
    for (int code = 0; code < 16; code++) begin
      {pd, tmux_en, tmux_sel} = code[3:0];
      #10 check_function;
    end

    // power-down with 0, 1, X and Z on every other input
    pd = 1'b1;
    for (int en = 0; en < 4; en++)
      for (int sel1 = 0; sel1 < 4; sel1++)
        for (int sel0 = 0; sel0 < 4; sel0++) begin
          tmux_en  = level(en);
          tmux_sel = {level(sel1), level(sel0)};
          #10 check_reset;
        end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
