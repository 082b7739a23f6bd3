// d_cosim takes the ports in the order of Verilator's header and sets bits with a 32-bit shift, so the
// 221 inputs arrive as seven words of 17 to 32 bits (one storage class keeps their declared order).
// The d_cosim input list is clk rst_n mode_1 mode_0 fired_s fired_p therm_s_107 .. therm_s_0
// therm_p_107 .. therm_p_0, and the output list is clear_s_n clear_p_n code_12 .. code_0 valid overflow.
module aldvern_ctrl_cosim (
  input  logic [31:0] in_word_0,
  input  logic [31:0] in_word_1,
  input  logic [31:0] in_word_2,
  input  logic [31:0] in_word_3,
  input  logic [31:0] in_word_4,
  input  logic [31:0] in_word_5,
  input  logic [29:0] in_word_6,
  output logic [16:0] out_word
);

  logic         clk;
  logic         rst_n;
  logic [1:0]   mode;
  logic         fired_s;
  logic         fired_p;
  logic [107:0] therm_s;
  logic [107:0] therm_p;
  logic         clear_s_n;
  logic         clear_p_n;
  logic [12:0]  code;
  logic         valid;
  logic         overflow;

  assign {clk, rst_n, mode, fired_s, fired_p, therm_s, therm_p} =
    {in_word_0, in_word_1, in_word_2, in_word_3, in_word_4, in_word_5, in_word_6};

  assign out_word = {clear_s_n, clear_p_n, code, valid, overflow};

  aldvern_ctrl control (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .fired_s(fired_s), .fired_p(fired_p), .therm_s(therm_s), .therm_p(therm_p),
    .clear_s_n(clear_s_n), .clear_p_n(clear_p_n),
    .code(code), .valid(valid), .overflow(overflow)
  );

endmodule
