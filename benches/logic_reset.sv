module logic_reset;

  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic [1:0]   mode = 2'd0;
  logic         fired_s = 1'b0;
  logic         fired_p = 1'b0;
  logic [107:0] therm_s = {3{{12{1'b0}}, {24{1'b1}}}};
  logic [107:0] therm_p = {3{{30{1'b0}}, {6{1'b1}}}};
  wire          clear_s_n;
  wire          clear_p_n;
  wire  [12:0]  code;
  wire          valid;
  wire          overflow;

  aldvern_ctrl dut (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .fired_s(fired_s), .fired_p(fired_p), .therm_s(therm_s), .therm_p(therm_p),
    .clear_s_n(clear_s_n), .clear_p_n(clear_p_n),
    .code(code), .valid(valid), .overflow(overflow)
  );

  logic [16:0] unknown = '0;
  int          count;

  // a bit counts once if it is X or Z at any sample
  task automatic sample();
    logic [16:0] outputs;
    outputs = {clear_s_n, clear_p_n, code, valid, overflow};
    for (int i = 0; i < 17; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  always #2 clk = ~clk;

  initial begin
    #1 rst_n = 1'b0;
    #0.5 sample();
    repeat (3) @(posedge clk);
    #1 sample();
    rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #1 sample();
    count = 0;
    for (int i = 0; i < 17; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
