module interpolator_model #(
  parameter real LSB_PS = 40.0,
  parameter real OMEGA_LSB = 8.8,
  parameter real PHI_LSB = 2.5,
  parameter real APERTURE_PS = 3.0,
  parameter real CLEAR_DELAY_PS = 300.0,
  parameter real CLKD_PS = 250.0,
  parameter real FIRED_PS = 500.0,
  parameter real STAGE_PS = 100.0
) (
  input  logic         clk,
  input  logic         event_pin,
  input  logic         data,
  input  logic         clear_n,
  output logic         latch,
  output logic         fired,
  output logic [107:0] therm
);

  logic clear_core = 1'b0;
  logic first_stage = 1'b0;
  logic second_stage = 1'b0;
  logic late = 1'b0;

  int  edges = 0;
  int  selected_edge = 0;
  int  late_decisions = 0;
  int  bubble_channel = -1;
  int  bubble_offset = 0;
  int  bubble_stage = 0;
  int  acceptances = 0;
  int  bubble = -1;
  bit  accepted = 1'b0;
  bit  launched = 1'b0;
  real event_time = 0.0;
  real edge_time = 0.0;
  real fine_lsb = 0.0;

  initial begin
    latch = 1'b0;
    fired = 1'b0;
    therm = '0;
  end

  // clear reaches the core after the bridge and buffer
  always @(clear_n) clear_core <= #(CLEAR_DELAY_PS) clear_n;

  always @(negedge clear_core) begin
    latch = 1'b0;
    first_stage = 1'b0;
    second_stage = 1'b0;
    late = 1'b0;
    fired = 1'b0;
  end

  always @(posedge clear_core) begin
    accepted = 1'b0;
    launched = 1'b0;
  end

  // event latch
  always @(posedge event_pin) begin
    if (clear_core && data && !latch) begin
      latch = 1'b1;
      accepted = 1'b1;
      acceptances = acceptances + 1;
      event_time = $realtime;
    end
  end

  // FF1 resolves late inside its aperture, after FF2 has sampled it
  always @(posedge clk) begin
    edges = edges + 1;
    edge_time = $realtime;
    if (clear_core && latch && !first_stage && !late) begin
      if ($realtime - event_time >= APERTURE_PS) begin
        first_stage = 1'b1;
      end else begin
        late = 1'b1;
        late_decisions = late_decisions + 1;
      end
    end

    fork
      begin
        #(CLKD_PS);
        if (clear_core && first_stage && !second_stage)
          launch();
      end
      begin
        #(CLKD_PS + 50.0);
        if (clear_core && late) begin
          first_stage = 1'b1;
          late = 1'b0;
        end
      end
    join_none
  end

  task automatic launch();
    second_stage = 1'b1;
    launched = 1'b1;
    selected_edge = edges;
    fine_lsb = (edge_time - event_time) / LSB_PS + OMEGA_LSB;
    place_bubble();
    #(FIRED_PS - CLKD_PS);
    if (clear_core)
      fired = 1'b1;
    for (int i = 1; i <= 36; i++) begin
      #(STAGE_PS);
      if (!clear_core)
        break;
      for (int k = 0; k < 3; k++)
        therm[k*36 + i - 1] = stage_reads(k, i) ^ bit'(bubble == k*36 + i - 1);
    end
  endtask

  function automatic bit stage_reads(int k, int i);
    return fine_lsb > 3.0 * i + k + PHI_LSB;
  endfunction

  function automatic int clean_count();
    int count = 0;
    for (int k = 0; k < 3; k++)
      for (int i = 1; i <= 36; i++)
        if (stage_reads(k, i))
          count++;
    return count;
  endfunction

  function automatic int raw_count(int k);
    int count = 0;
    for (int i = 1; i <= 36; i++)
      if (stage_reads(k, i) != (bubble == k*36 + i - 1))
        count++;
    return count;
  endfunction

  // a bubble sits at bubble_stage, or else bubble_offset stages above the last stage that reads 1
  function automatic void place_bubble();
    int stage;
    bubble = -1;
    if (bubble_channel >= 0) begin
      stage = bubble_stage > 0 ? bubble_stage : clean_count_channel(bubble_channel) + bubble_offset;
      if (stage >= 1 && stage <= 36)
        bubble = bubble_channel*36 + stage - 1;
    end
  endfunction

  function automatic int clean_count_channel(int k);
    int count = 0;
    for (int i = 1; i <= 36; i++)
      if (stage_reads(k, i))
        count++;
    return count;
  endfunction

endmodule
