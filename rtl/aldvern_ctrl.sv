module aldvern_ctrl (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [1:0]   mode,
  input  logic         fired_s,
  input  logic         fired_p,
  input  logic [107:0] therm_s,
  input  logic [107:0] therm_p,
  output logic         clear_s_n,
  output logic         clear_p_n,
  output logic [12:0]  code,
  output logic         valid,
  output logic         overflow
);

  localparam logic [1:0] DEAD = 2'd0;
  localparam logic [1:0] WATCH = 2'd1;
  localparam logic [1:0] RUN = 2'd2;
  localparam logic [1:0] FINISH = 2'd3;

  localparam logic [2:0] DEAD_LAST = 3'd4;
  localparam logic [6:0] COARSE_LAST = 7'd65;

  logic [1:0] state;
  logic [2:0] dead_count;
  logic       clear_n;
  logic [6:0] coarse;
  logic [2:0] start_age;
  logic [2:0] stop_age;
  logic [6:0] start_sum;
  logic [6:0] stop_sum;
  logic       raw;

  // bubble correction and ones count
  function automatic logic [5:0] channel_count(input logic [35:0] bits, input logic bypass);
    logic [37:0] padded;
    logic [5:0]  count;
    padded = {1'b0, bits, 1'b1};
    count = 6'd0;
    for (int i = 0; i < 36; i++) begin
      if (bypass)
        count = count + {5'd0, bits[i]};
      else
        count = count + {5'd0, (padded[i] & padded[i+1]) | (padded[i] & padded[i+2]) | (padded[i+1] & padded[i+2])};
    end
    return count;
  endfunction

  // channel sums
  logic [5:0] start_count [3];
  logic [5:0] stop_count [3];
  logic [6:0] start_total;
  logic [6:0] stop_total;

  assign raw = mode != 2'd0;

  always_comb begin
    for (int k = 0; k < 3; k++) begin
      start_count[k] = channel_count(therm_s[k*36 +: 36], raw);
      stop_count[k] = channel_count(therm_p[k*36 +: 36], 1'b0);
    end
    stop_total = {1'b0, stop_count[0]} + {1'b0, stop_count[1]} + {1'b0, stop_count[2]};
    case (mode)
      2'd1: start_total = {1'b0, start_count[0]};
      2'd2: start_total = {1'b0, start_count[1]};
      2'd3: start_total = {1'b0, start_count[2]};
      default: start_total = {1'b0, start_count[0]} + {1'b0, start_count[1]} + {1'b0, start_count[2]};
    endcase
  end

  // code arithmetic
  logic [12:0]        coarse_lsb;
  logic signed [13:0] difference;
  logic [12:0]        result;

  assign coarse_lsb = {6'd0, coarse} * 13'd100;
  assign difference = $signed({1'b0, coarse_lsb}) + $signed({7'd0, start_sum}) - $signed({7'd0, stop_sum});
  assign result = raw ? {6'd0, start_sum} : difference[13] ? 13'd0 : difference[12:0];

  // conversion control
  logic finish;
  logic coarse_step;

  assign finish = raw ? start_age[2] : stop_age[2];
  assign coarse_step = fired_s && !fired_p;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Reset holds the clears low, so every line is low when it ends and the first edge arms.
      state <= DEAD;
      dead_count <= DEAD_LAST;
      clear_n <= 1'b0;
      coarse <= 7'd0;
      start_age <= 3'd0;
      stop_age <= 3'd0;
      start_sum <= 7'd0;
      stop_sum <= 7'd0;
      code <= 13'd0;
      valid <= 1'b0;
      overflow <= 1'b0;
    end else begin
      valid <= 1'b0;
      overflow <= 1'b0;
      start_age <= {start_age[1:0], 1'b0};
      stop_age <= {stop_age[1:0], 1'b0};

      // the thermometers are static from the first age step to the clear, so both sums are two-cycle paths
      if (start_age[1])
        start_sum <= start_total;
      if (stop_age[1])
        stop_sum <= stop_total;

      case (state)
        DEAD: begin
          if (dead_count == DEAD_LAST) begin
            clear_n <= 1'b1;
            state <= WATCH;
          end else begin
            dead_count <= dead_count + 3'd1;
          end
        end

        WATCH: begin
          if (fired_s) begin
            start_age[0] <= 1'b1;
            coarse <= {6'd0, coarse_step};
            if (raw) begin
              state <= FINISH;
            end else if (fired_p) begin
              stop_age[0] <= 1'b1;
              state <= FINISH;
            end else begin
              state <= RUN;
            end
          end
        end

        RUN: begin
          if (fired_p) begin
            stop_age[0] <= 1'b1;
            state <= FINISH;
          end else if (coarse_step && coarse == COARSE_LAST) begin
            overflow <= 1'b1;
            clear_n <= 1'b0;
            dead_count <= 3'd0;
            state <= DEAD;
          end else if (coarse_step) begin
            coarse <= coarse + 7'd1;
          end
        end

        FINISH: begin
          if (finish) begin
            code <= result;
            valid <= 1'b1;
            clear_n <= 1'b0;
            dead_count <= 3'd0;
            state <= DEAD;
          end
        end

        default: state <= DEAD;
      endcase
    end
  end

  assign clear_s_n = clear_n;
  assign clear_p_n = clear_n;

endmodule
