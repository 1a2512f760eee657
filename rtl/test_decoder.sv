// Test-mode decoder: a keyed serial word on TDI selects the replica or LNA-off mode.
module test_decoder (
    input  logic CLK,
    input  logic RST_N,
    input  logic TDI,
    output logic REPLICA_EN,
    output logic LNA_OFF
);

  localparam logic [15:0] KEY = 16'hA5C3;
  localparam int WORD_BITS = 18;

  // RESET: ASYNCHRONOUS ASSERT, SYNCHRONOUS RELEASE
  logic reset_meta, reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // TDI SYNCHRONISER
  // tdi_valid follows the two stages, so the cleared stages never count as key bits.
  logic tdi_meta, tdi_sync;
  logic [1:0] tdi_valid;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      {tdi_sync, tdi_meta} <= 2'b00;
      tdi_valid <= 2'b00;
    end else begin
      {tdi_sync, tdi_meta} <= {tdi_meta, TDI};
      tdi_valid <= {tdi_valid[0], 1'b1};
    end

  // SHIFT REGISTER
  // fresh counts the samples entered since reset or since the last match, up to 18.
  logic [WORD_BITS-1:0] word;
  logic [4:0] fresh;
  logic full, match;

  assign full  = fresh == 5'(WORD_BITS);
  assign match = full && word[WORD_BITS-1:2] == KEY;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      word  <= '0;
      fresh <= '0;
    end else if (tdi_valid[1]) begin
      word <= {word[WORD_BITS-2:0], tdi_sync};
      if (match)     fresh <= 5'd1;
      else if (!full) fresh <= fresh + 5'd1;
    end

  // MODE OUTPUTS
  // 01 replica, 10 LNA off, 00 and 11 normal
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      REPLICA_EN <= 1'b0;
      LNA_OFF    <= 1'b0;
    end else if (match) begin
      REPLICA_EN <= word[1:0] == 2'b01;
      LNA_OFF    <= word[1:0] == 2'b10;
    end

endmodule
