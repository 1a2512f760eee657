// Self-checking bench for the test-mode decoder against a cycle model of its serial protocol.
`timescale 1ns / 1ps

module test_decoder_tb;

  localparam real HALF_PERIOD = 15.625;  // ns, 32 MHz CLK
  localparam logic [15:0] KEY = 16'hA5C3;
  localparam int WORD_BITS = 18;
  localparam int RESET_STAGES = 2;
  localparam int SYNC_STAGES = 2;
  localparam int POWER_UPS = 16;
  localparam int RANDOM_SEGMENTS = 3000;
  localparam int RANDOM_MATCHES_LEAST = 20;   // per mode
  localparam int FAILURES_SHOWN = 30;

  int seed = 1;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic TDI = 1'b0;
  wire  REPLICA_EN, LNA_OFF;

  test_decoder dut (.*);

  // REFERENCE MODEL
  // A sample is taken at every rising edge from the third after RST_N rises,
  // waits SYNC_STAGES edges, then joins the fresh samples. A match is judged
  // on the newest 18 fresh samples before the edge and loads the outputs at it.
  int released_edges;
  bit sync_queue[$];
  bit fresh_bits[$];
  logic expected_replica = 1'b0;
  logic expected_lna_off = 1'b0;
  int mode_loads[4];

  function automatic logic [WORD_BITS-1:0] model_word();
    logic [WORD_BITS-1:0] word = '0;
    for (int i = 0; i < fresh_bits.size(); i++) word = {word[WORD_BITS-2:0], fresh_bits[i]};
    return word;
  endfunction

  function automatic void model_reset();
    released_edges = 0;
    sync_queue.delete();
    fresh_bits.delete();
    expected_replica = 1'b0;
    expected_lna_off = 1'b0;
  endfunction

  function automatic void model_edge();
    logic [WORD_BITS-1:0] word;

    if (!RST_N) return;

    word = model_word();
    if (fresh_bits.size() == WORD_BITS && word[17:2] == KEY) begin
      expected_replica = word[1:0] == 2'b01;
      expected_lna_off = word[1:0] == 2'b10;
      mode_loads[word[1:0]]++;
      fresh_bits.delete();
    end

    if (sync_queue.size() == SYNC_STAGES) begin
      fresh_bits.push_back(sync_queue.pop_front());
      if (fresh_bits.size() > WORD_BITS) void'(fresh_bits.pop_front());
    end

    if (released_edges >= RESET_STAGES) sync_queue.push_back(TDI);
    else released_edges++;
  endfunction

  // CHECKS
  string case_name = "start";
  bit checking = 1'b0;   // off until the first reset, and while deposited contents stand
  int checks, failures, unknown_after_reset;
  int case_checks, case_failures;
  int deposited_bits;

  function automatic int pick(int choices);
    return $unsigned($random(seed)) % choices;
  endfunction

  function automatic void fail(string what);
    failures++;
    case_failures++;
    if (failures <= FAILURES_SHOWN) $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
  endfunction

  function automatic void check();
    if (!checking) return;
    checks++;
    case_checks++;
    // Icarus 13 reads $isunknown of a concatenation of nets as 1, so each output is tested alone.
    if ($isunknown(REPLICA_EN) || $isunknown(LNA_OFF)) unknown_after_reset++;
    if (REPLICA_EN !== expected_replica || LNA_OFF !== expected_lna_off)
      fail($sformatf("REPLICA_EN %b LNA_OFF %b, model %b %b",
                     REPLICA_EN, LNA_OFF, expected_replica, expected_lna_off));
  endfunction

  // The model is checked here too, so that a model sharing a slip with the RTL is caught.
  function automatic void expect_mode(logic [1:0] mode);
    logic replica = mode == 2'b01;
    logic lna_off = mode == 2'b10;
    checks++;
    case_checks++;
    if (expected_replica !== replica || expected_lna_off !== lna_off)
      fail($sformatf("model %b %b, mode %b expected", expected_replica, expected_lna_off, mode));
    if (REPLICA_EN !== replica || LNA_OFF !== lna_off)
      fail($sformatf("REPLICA_EN %b LNA_OFF %b, mode %b expected", REPLICA_EN, LNA_OFF, mode));
  endfunction

  function automatic void begin_case(string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endfunction

  function automatic void end_case();
    $display("case %-24s checks %6d failures %0d", case_name, case_checks, case_failures);
  endfunction

  // STIMULUS
  // Every task starts and ends just after a falling edge, where the tester changes TDI.
  task automatic cycle();
    #(HALF_PERIOD) CLK = 1'b1;
    model_edge();
    #(HALF_PERIOD) CLK = 1'b0;
    check();
  endtask

  task automatic send(logic [31:0] bits, int count, int hold = 1);
    for (int i = count - 1; i >= 0; i--) begin
      TDI = bits[i];
      repeat (hold) cycle();
    end
  endtask

  task automatic send_key(logic [1:0] mode, int hold = 1);
    send({KEY, mode}, WORD_BITS, hold);
  endtask

  task automatic idle(int cycles, logic level = 1'b0);
    TDI = level;
    repeat (cycles) cycle();
  endtask

  task automatic send_random(int cycles);
    repeat (cycles) begin
      TDI = $random(seed);
      cycle();
    end
  endtask

  // RST_N falls a quarter period after the falling edge, or in the high phase,
  // and rises on a falling edge. With the clock stopped it stays low throughout.
  task automatic reset(int cycles_low, bit stop_clock = 1'b0, bit in_high_phase = 1'b0);
    if (in_high_phase) begin
      #(HALF_PERIOD) CLK = 1'b1;
      model_edge();
      #(HALF_PERIOD / 2);
    end else begin
      #(HALF_PERIOD / 2);
    end

    RST_N = 1'b0;
    model_reset();
    checking = 1'b1;
    #1 check();

    if (in_high_phase) #(HALF_PERIOD / 2 - 1) CLK = 1'b0;
    else #(HALF_PERIOD / 2 - 1);

    if (stop_clock) begin
      repeat (cycles_low) #(2 * HALF_PERIOD) check();
    end else begin
      repeat (cycles_low) cycle();
    end

    RST_N = 1'b1;
    if (stop_clock) #(5 * HALF_PERIOD) check();
  endtask

  // Power-up: every flop takes a seeded random value in place of Icarus's X.
  task automatic deposit_random();
    logic [WORD_BITS-1:0] word_value;
    logic [4:0] fresh_value;
    logic [1:0] valid_value;
    logic [3:0] stage_values;
    logic [1:0] output_values;

    word_value = $random(seed);
    fresh_value = $random(seed);
    valid_value = $random(seed);
    stage_values = $random(seed);
    output_values = $random(seed);

    $deposit(dut.reset_meta, stage_values[0]);
    $deposit(dut.reset_n, stage_values[1]);
    $deposit(dut.tdi_meta, stage_values[2]);
    $deposit(dut.tdi_sync, stage_values[3]);
    $deposit(dut.tdi_valid, valid_value);
    $deposit(dut.word, word_value);
    $deposit(dut.fresh, fresh_value);
    $deposit(dut.REPLICA_EN, output_values[0]);
    $deposit(dut.LNA_OFF, output_values[1]);
    deposited_bits = 4 + $bits(valid_value) + $bits(word_value) + $bits(fresh_value) + 2;
  endtask

  // CASES
  task automatic case_unknown_after_reset();
    begin_case("unknown_after_reset");
    TDI = 1'b1;
    repeat (3) cycle();
    reset(4);
    send_random(40);
    expect_mode(2'b00);
    end_case();
  endtask

  // The first sample that counts is taken at the third rising edge after RST_N rises.
  task automatic case_reset_release();
    begin_case("reset_release");
    for (int wait_cycles = 0; wait_cycles <= 3; wait_cycles++) begin
      reset(3);
      idle(wait_cycles);
      send_key(2'b10);
      idle(20);
      expect_mode(wait_cycles >= RESET_STAGES ? 2'b10 : 2'b00);
    end
    end_case();
  endtask

  task automatic case_modes();
    logic [1:0] order[8] = '{2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01, 2'b11, 2'b01};
    begin_case("modes");
    foreach (order[i]) begin
      send_key(order[i]);
      idle(4);
      expect_mode(order[i]);
    end
    send_key(2'b00);
    idle(4);
    expect_mode(2'b00);
    end_case();
  endtask

  task automatic case_wrong_key();
    begin_case("wrong_key");
    send_key(2'b01);
    idle(4);
    for (int i = 0; i < 16; i++) begin
      send({KEY ^ (16'd1 << i), 2'b10}, WORD_BITS);
      idle(20);
      expect_mode(2'b01);
    end
    end_case();
  endtask

  task automatic case_key_one_bit_short();
    begin_case("key_one_bit_short");
    reset(3);
    idle(RESET_STAGES);
    send({KEY[14:0], 2'b10}, WORD_BITS - 1);
    idle(20);
    expect_mode(2'b00);

    // The last bit of the matched word (mode 01) stands in for the key's first bit.
    send_key(2'b01);
    send({KEY[14:0], 2'b10}, WORD_BITS - 1);
    idle(20);
    expect_mode(2'b01);
    end_case();
  endtask

  task automatic case_key_split_by_reset();
    begin_case("key_split_by_reset");
    send_key(2'b10);
    idle(4);
    expect_mode(2'b10);
    send({KEY, 2'b01} >> 9, 9);
    reset(6, 1'b1);
    idle(RESET_STAGES);
    send({KEY, 2'b01}, 9);
    idle(20);
    expect_mode(2'b00);

    send({KEY, 2'b10} >> 6, 12);
    reset(4, 1'b1, 1'b1);
    idle(RESET_STAGES);
    send({KEY, 2'b10}, 6);
    idle(20);
    expect_mode(2'b00);

    send_key(2'b01);
    idle(4);
    expect_mode(2'b01);
    end_case();
  endtask

  task automatic case_power_up();
    logic [1:0] mode;
    begin_case("power_up_random");
    repeat (POWER_UPS) begin
      checking = 1'b0;
      deposit_random();
      send_random(1 + pick(24));
      reset(1 + pick(4), pick(2));
      idle(3);
      expect_mode(2'b00);
      mode = $random(seed);
      send_key(mode);
      idle(4);
      expect_mode(mode);
    end
    end_case();
  endtask

  task automatic case_slow_tdi();
    begin_case("slow_tdi");
    reset(2);
    idle(RESET_STAGES);
    for (int hold = 2; hold <= 4; hold++) begin
      send_key(2'b01, hold);
      idle(20);
      expect_mode(2'b00);
    end
    send_key(2'b10);
    idle(4);
    expect_mode(2'b10);
    send_key(2'b01, 3);
    idle(20);
    expect_mode(2'b10);
    end_case();
  endtask

  task automatic case_back_to_back();
    logic [1:0] order[6] = '{2'b01, 2'b10, 2'b11, 2'b10, 2'b00, 2'b01};
    begin_case("back_to_back");
    foreach (order[i]) send_key(order[i]);
    idle(4);
    expect_mode(2'b01);
    end_case();
  endtask

  // Segments of random bits, keys, near misses, slow keys and resets.
  task automatic case_random();
    int loads_before[4];
    int kind;
    logic [15:0] key;
    begin_case("random");
    foreach (mode_loads[i]) loads_before[i] = mode_loads[i];

    repeat (RANDOM_SEGMENTS) begin
      kind = pick(10);
      case (kind)
        0, 1: send_random(1 + pick(40));
        2, 3, 4: send_key($random(seed));
        5: begin
          key = KEY ^ (16'd1 << (pick(16)));
          send({key, 2'($random(seed))}, WORD_BITS);
        end
        6: send({KEY, 2'($random(seed))}, WORD_BITS - 1 - pick(4));
        7: send_key($random(seed), 2);
        8: reset(1 + pick(5), pick(2), pick(2));
        default: idle(1 + pick(20), $random(seed));
      endcase
    end
    idle(4);

    foreach (mode_loads[i]) begin
      $display("random matches of mode %b: %0d", 2'(i), mode_loads[i] - loads_before[i]);
      if (mode_loads[i] - loads_before[i] < RANDOM_MATCHES_LEAST)
        fail($sformatf("only %0d matches of mode %b", mode_loads[i] - loads_before[i], 2'(i)));
    end
    end_case();
  endtask

  initial begin
    model_reset();
    case_unknown_after_reset();
    case_reset_release();
    case_modes();
    case_wrong_key();
    case_key_one_bit_short();
    case_key_split_by_reset();
    case_power_up();
    case_slow_tdi();
    case_back_to_back();
    case_random();

    $display("summary checks = %0d", checks);
    $display("summary failures = %0d", failures);
    $display("summary unknown_after_reset = %0d", unknown_after_reset);
    $display("summary deposited_bits = %0d", deposited_bits);
    $finish;
  end

endmodule
