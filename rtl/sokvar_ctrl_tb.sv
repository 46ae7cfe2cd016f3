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
  logic [4:0] trim;
  logic [4:0] tr;
  logic [4:0] trb;

  int failures = 0;
  int unknowns = 0;
  int vectors  = 0;

  sokvar_ctrl dut (
    .pd       (pd),
    .tmux_en  (tmux_en),
    .tmux_sel (tmux_sel),
    .trim     (trim),
    .pd_b     (pd_b),
    .tg       (tg),
    .tgb      (tgb),
    .idle     (idle),
    .tr       (tr),
    .trb      (trb)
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
  // Tap map of the core and wiring of the switch tree
  // ==========================================================================
  // Code c selects tap c + 16, and tap 16 is vbg. Switch j of level k joins
  // node j of the level below (tap j at level 0) to node j/2 and conducts
  // with its gate low. Even switches take trk and odd ones trbk, except at
  // the sign level, where tr4 passes the upper half (XS4_0 and XS4_1).
  function automatic int tap_of(input int code);
    return code + 16;
  endfunction

  // Taps on the even switch of level k, that is with bit k of the index 0
  function automatic logic [31:0] even_taps(input int k);
    case (k)
      0:       return 32'h5555_5555;
      1:       return 32'h3333_3333;
      2:       return 32'h0f0f_0f0f;
      3:       return 32'h00ff_00ff;
      default: return 32'h0000_ffff;
    endcase
  endfunction

  // Taps whose path to vsel is surely on, and those surely off
  logic [31:0] path_on;
  logic [31:0] path_off;

  task automatic trace_tree;
    logic [31:0] even;
    logic        even_gate;
    logic        odd_gate;

    path_on  = '1;
    path_off = '0;
    for (int k = 0; k < 5; k++) begin
      even      = even_taps(k);
      even_gate = (k == 4) ? trb[4] : tr[k];
      odd_gate  = (k == 4) ? tr[4]  : trb[k];
      path_on  &= ({32{even_gate === 1'b0}} & even) | ({32{odd_gate === 1'b0}} & ~even);
      path_off |= ({32{even_gate === 1'b1}} & even) | ({32{odd_gate === 1'b1}} & ~even);
    end
  endtask

  // ==========================================================================
  // Checks
  // ==========================================================================
  function automatic bit known(input logic [19:0] outputs);
    return !$isunknown(outputs);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL pd=%b tmux_en=%b tmux_sel=%b trim=%b: %s (pd_b=%b tg=%b tgb=%b idle=%b tr=%b trb=%b)",
             pd, tmux_en, tmux_sel, trim, what, pd_b, tg, tgb, idle, tr, trb);
  endtask

  // Exactly the code's tap on, every other tap off
  task automatic check_tree(input int code);
    int tap;

    trace_tree;
    tap = tap_of(code);
    if ($countones(~path_off) > 1)
      fail($sformatf("%0d taps may reach vsel at once (off %h)", $countones(~path_off),
                     path_off));
    else if (path_off[tap] !== 1'b0)
      fail($sformatf("tap %0d is cut off from vsel (off %h)", tap, path_off));
    else if (path_on[tap] !== 1'b1)
      fail($sformatf("path from tap %0d is unknown", tap));
  endtask

  // Every input known: exactly the mapped node on, or every gate off, and
  // the code's tap on vsel (code 0 in power-down)
  task automatic check_function;
    string expected;
    string reading;
    int    on;
    int    code;

    vectors++;
    expected = "none";
    if (tmux_en && !pd)
      expected = channel(tmux_sel);
    code = pd ? 0 : $signed(trim);

    if (!known({pd_b, tg, tgb, idle, tr, trb})) begin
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

      for (int k = 0; k < 5; k++)
        if (trb[k] !== !tr[k])
          fail($sformatf("trb%0d is not the complement of tr%0d", k, k));
      check_tree(code);
    end
  endtask

  // pd high: every output known, every gate off, the bus clamped, code 0
  task automatic check_reset;
    logic [19:0] outputs;

    vectors++;
    outputs = {pd_b, tg, tgb, idle, tr, trb};
    for (int k = 0; k < 20; k++)
      if ($isunknown(outputs[k]))
        unknowns++;
    if (known(outputs)) begin
      if (outputs !== {1'b0, 4'b0000, 4'b1111, 1'b1, 5'b00000, 5'b11111})
        fail("a gate, pd_b or a trim bit active in power-down");
      check_tree(0);
    end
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
    // every combination of known inputs, with every trim code
    for (int state = 0; state < 16; state++)
      for (int code = -16; code < 16; code++) begin
        {pd, tmux_en, tmux_sel} = state[3:0];
        trim = code[4:0];
        #10 check_function;
      end

    // power-down with 0, 1, X and Z on every other input
    pd = 1'b1;
    for (int mux = 0; mux < 64; mux++)
      for (int word = 0; word < 1024; word++) begin
        tmux_en  = level(mux / 16);
        tmux_sel = {level(mux / 4 % 4), level(mux % 4)};
        for (int bit_index = 0; bit_index < 5; bit_index++)
          trim[bit_index] = level(word >> (2 * bit_index) & 3);
        #10 check_reset;
      end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
