// Pixel configuration and hit mask
module pixel_logic (
  input  logic rst_n,
  input  logic cfg_clk,
  input  logic cfg_in,
  output logic cfg_out,
  input  logic hit,
  output logic hit_out,
  output logic inject,
  output logic inject_n
);

  logic mask;
  logic inject_enable;

  // shift the configuration chain
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      mask <= 1'b0;
      inject_enable <= 1'b0;
    end else begin
      mask <= cfg_in;
      inject_enable <= mask;
    end
  end

  // pass the next pixel its input
  assign cfg_out = inject_enable;

  // gate the decision
  assign hit_out = hit & ~mask;

  // drive the injection switch
  assign inject = inject_enable;
  assign inject_n = ~inject_enable;

endmodule
