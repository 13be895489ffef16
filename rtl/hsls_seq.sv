module hsls_seq (
  input  logic clk,
  input  logic en,
  output logic rfs,
  output logic init
);

  logic       en_meta;
  logic       en_sync;
  logic       boot;
  logic [5:0] count;

  // enable synchroniser, cleared at once while EN is low
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // INIT rises one clock ahead of the first strobe and falls on the same edge as that strobe,
  // so the strobe's rising edge always finds INIT settled high.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      count <= '0;
      boot  <= 1'b1;
      init  <= 1'b0;
      rfs   <= 1'b0;
    end else if (en_sync) begin
      count <= count + 6'd1;
      init  <= boot && (count == 6'd0 || count == 6'd1);
      rfs   <= (boot && count == 6'd1) || count == 6'd4;
      if (count == 6'd4)
        boot <= 1'b0;
    end

endmodule
