`timescale 1ps/1ps

module quafold_encoder_cosim (
  // d_cosim hands the bits of a port over left to right, so ascending ranges
  // put node i of each instance list on bit i.
  input  logic [0:20] pins_in,    // C0..C15, Z, K, OU, DCLK, RST_N
  output logic [0:7]  pins_out    // D0..D5, OVR, UNR
);

  logic [15:0] fine;
  logic [5:0]  code;
  logic        over, under;

  always_comb
    for (int m = 0; m < 16; m++)
      fine[m] = pins_in[m];

  quafold_encoder encoder (
    .C     (fine),
    .Z     (pins_in[16]),
    .K     (pins_in[17]),
    .OU    (pins_in[18]),
    .DCLK  (pins_in[19]),
    .RST_N (pins_in[20]),
    .D     (code),
    .OVR   (over),
    .UNR   (under)
  );

  always_comb begin
    for (int b = 0; b < 6; b++)
      pins_out[b] = code[b];
    pins_out[6] = over;
    pins_out[7] = under;
  end

endmodule
