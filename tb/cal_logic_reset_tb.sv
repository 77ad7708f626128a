`timescale 1ns / 1ps

module cal_logic_reset_tb;

  localparam real PERIOD = 25.0;
  localparam int RUN_CYCLES = 80;
  localparam int AFTER_CYCLES = 10;
  localparam logic [5:0] DECISIONS = 6'b101100;

  // rst_n and cmp start unknown, as at power-up
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       pre;
  logic       chop;
  logic       strobe;
  logic       sample;
  logic [6:0] therm;
  logic [2:0] bin;
  logic       done;
  logic       range_err;
  logic [5:0] code;

  cal_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // cmp stays unknown until the first strobe of a search, so that an early read of it shows
  int strobes = 0;

  always @(posedge strobe) begin
    cmp <= #2 DECISIONS[strobes % 6];
    strobes++;
  end

  // unknown outputs
  int samples = 0;
  int unknowns = 0;

  task automatic probe(input string name, input logic [6:0] value, input int width, input string label);
    for (int i = 0; i < width; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %s[%0d] is %b, %s, at %0.3f ns", name, i, value[i], label, $realtime);
      end
    end
  endtask

  task automatic sample_outputs(input string label);
    samples++;
    probe("pre", pre, 1, label);
    probe("chop", chop, 1, label);
    probe("strobe", strobe, 1, label);
    probe("sample", sample, 1, label);
    probe("therm", therm, 7, label);
    probe("bin", bin, 3, label);
    probe("done", done, 1, label);
    probe("range_err", range_err, 1, label);
    probe("code", code, 6, label);
  endtask

  initial begin
    // power-up reset, first before any clock edge
    #1 rst_n = 1'b0;
    #1 sample_outputs("reset asserted, no clock edge yet");
    @(posedge clk);
    #1 sample_outputs("reset held across a rising edge");

    // release, search and hold
    @(negedge clk);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk);
      #1 sample_outputs("after release");
    end

    // reset after done, with cmp unknown again
    @(negedge clk);
    #5 rst_n = 1'b0;
    cmp = 1'bx;
    strobes = 0;
    #1 sample_outputs("second reset, no clock edge yet");
    @(posedge clk);
    #1 sample_outputs("second reset held across a rising edge");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (AFTER_CYCLES) begin
      @(posedge clk);
      #1 sample_outputs("after the second release");
    end

    $display("cal_logic_reset_tb: %0d samples, %0d unknown outputs", samples, unknowns);
    $finish;
  end

endmodule
