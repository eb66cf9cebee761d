// Wake-up sequencer. pd clears every flop asynchronously, so rst is high and
// ready low for as long as it is asserted. After pd falls, a two-stage
// synchroniser passes the release into the clk domain, and a counter then keeps
// rst high for hold cycles before it lowers rst and raises ready.

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] hold,
    output logic       rst,
    output logic       ready
);

  logic [1:0] release_sync;
  logic [4:0] count;

  // count starts at 1, so ready rises on the hold-th edge after the synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= '0;
      count        <= 5'd1;
      ready        <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      if (release_sync[1] && !ready) begin
        if (count == hold) ready <= 1'b1;
        else count <= count + 5'd1;
      end
    end
  end

  assign rst = ~ready;

endmodule
