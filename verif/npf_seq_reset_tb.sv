// ==== npf_seq_reset_tb.sv      unknown outputs of the sequencer after reset ====

`timescale 1ps / 1ps

module npf_seq_reset_tb;

  localparam int HALF_PS  = 2500;
  localparam int CHECK_PS = 1;
  localparam int WAIT_PS  = 5000;
  localparam int SHOWN    = 20;

  // ---------------------------------------------------------------------------
  // Two sequencers, powered up with en_req low (a) and high (b)
  // ---------------------------------------------------------------------------

  // Inputs are driven by the main process at time zero, not by declaration
  // initialisers. An initialiser gives clear_n no falling edge, so the flops
  // would stay unknown in simulation while a real flop is held clear.
  logic       clk_a;
  logic       rst_n_a;
  logic       en_req_a;
  logic [3:0] out_a;
  logic       clk_b;
  logic       rst_n_b;
  logic       en_req_b;
  logic [3:0] out_b;

  npf_seq dut_a (
      .clk     (clk_a),
      .rst_n   (rst_n_a),
      .en_req  (en_req_a),
      .n_settle(6'd2),
      .n_ready (6'd3),
      .en      (out_a[3]),
      .pre     (out_a[2]),
      .lo_en   (out_a[1]),
      .ready   (out_a[0])
  );

  npf_seq dut_b (
      .clk     (clk_b),
      .rst_n   (rst_n_b),
      .en_req  (en_req_b),
      .n_settle(6'd2),
      .n_ready (6'd3),
      .en      (out_b[3]),
      .pre     (out_b[2]),
      .lo_en   (out_b[1]),
      .ready   (out_b[0])
  );

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------

  int unknowns;
  int checks;

  function automatic string label(int bit_index);
    case (bit_index)
      0:       return "ready";
      1:       return "lo_en";
      2:       return "pre";
      default: return "en";
    endcase
  endfunction

  task automatic sample_one(string name, logic [3:0] outputs, string event_name);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      checks++;
      if ($isunknown(outputs[bit_index])) begin
        unknowns++;
        if (unknowns <= SHOWN)
          $display("UNKNOWN %s.%s = %b at %0t ps after %s", name, label(bit_index),
                   outputs[bit_index], $time, event_name);
      end
    end
  endtask

  // now, and again after a wait with no clock
  task automatic sample(string event_name);
    #(CHECK_PS);
    sample_one("dut_a", out_a, event_name);
    sample_one("dut_b", out_b, event_name);
    #(WAIT_PS);
    sample_one("dut_a", out_a, event_name);
    sample_one("dut_b", out_b, event_name);
  endtask

  task automatic clock_cycles(int count);
    repeat (count) begin
      #(HALF_PS - CHECK_PS);
      clk_a = 1'b1;
      clk_b = 1'b1;
      #(CHECK_PS);
      sample_one("dut_a", out_a, "rising clock edge");
      sample_one("dut_b", out_b, "rising clock edge");
      #(HALF_PS - CHECK_PS);
      clk_a = 1'b0;
      clk_b = 1'b0;
      #(CHECK_PS);
      sample_one("dut_a", out_a, "falling clock edge");
      sample_one("dut_b", out_b, "falling clock edge");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // power-up with rst_n low
    clk_a    = 1'b0;
    rst_n_a  = 1'b0;
    en_req_a = 1'b0;
    clk_b    = 1'b0;
    rst_n_b  = 1'b0;
    en_req_b = 1'b1;
    sample("power-up in reset");

    // reset released before any clock edge
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    sample("rst_n release with the clock stopped");
    en_req_a = 1'b1;
    sample("en_req rise with the clock stopped");

    // burst into Ready
    clock_cycles(12);

    // en_req falls and the clock stops
    en_req_a = 1'b0;
    en_req_b = 1'b0;
    sample("en_req fall");
    en_req_a = 1'b1;
    en_req_b = 1'b1;
    sample("en_req rise after a burst with the clock stopped");
    clock_cycles(12);

    // rst_n asserted and released in Ready
    rst_n_a = 1'b0;
    rst_n_b = 1'b0;
    sample("rst_n assertion in Ready");
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    sample("rst_n release with the clock stopped");
    clock_cycles(3);

    // rst_n asserted and released in Settle
    rst_n_a = 1'b0;
    rst_n_b = 1'b0;
    sample("rst_n assertion in Settle");
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    sample("rst_n release with the clock stopped");
    clock_cycles(12);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule
