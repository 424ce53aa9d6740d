// Pipelined Gray encoder for the folding converter's 19 comparator bits.
module quafold_encoder (
  input  logic [15:0] C,     // fine comparators, Cm(x) = C0(x - m)
  input  logic        Z,
  input  logic        K,
  input  logic        OU,
  input  logic        DCLK,
  input  logic        RST_N,
  output logic [5:0]  D,     // Gray
  output logic        OVR,
  output logic        UNR
);

  // Each stage holds at most one gate level, because a 1 ns stage at the slow
  // library fits no more. Bits that are ready early ride in plain registers,
  // so every word leaves whole.

  // STAGE 1: CAPTURE
  logic [15:0] s1_fine;
  logic        s1_z, s1_k, s1_ou;

  always_ff @(posedge DCLK or negedge RST_N)
    if (!RST_N) begin
      s1_fine <= '0;
      s1_z    <= 1'b0;
      s1_k    <= 1'b0;
      s1_ou   <= 1'b0;
    end else begin
      s1_fine <= C;
      s1_z    <= Z;
      s1_k    <= K;
      s1_ou   <= OU;
    end

  // STAGE 2: FIRST XOR LEVEL AND INVERSIONS
  logic [3:0] s2_odd;        // pairs of odd fine bits
  logic [1:0] s2_even;       // pairs of C2, C6, C10, C14
  logic       s2_g2, s2_g3;
  logic       s2_h, s2_h_n, s2_z, s2_z_n, s2_k, s2_ou;

  always_ff @(posedge DCLK or negedge RST_N)
    if (!RST_N) begin
      s2_odd  <= '0;
      s2_even <= '0;
      s2_g2   <= 1'b0;
      s2_g3   <= 1'b0;
      s2_h    <= 1'b0;
      s2_h_n  <= 1'b0;
      s2_z    <= 1'b0;
      s2_z_n  <= 1'b0;
      s2_k    <= 1'b0;
      s2_ou   <= 1'b0;
    end else begin
      s2_odd  <= {s1_fine[13] ^ s1_fine[15], s1_fine[9] ^ s1_fine[11],
                  s1_fine[5] ^ s1_fine[7], s1_fine[1] ^ s1_fine[3]};
      s2_even <= {s1_fine[10] ^ s1_fine[14], s1_fine[2] ^ s1_fine[6]};
      s2_g2   <= s1_fine[4] ^ s1_fine[12];
      s2_g3   <= ~s1_fine[8];
      s2_h    <= s1_fine[0];
      s2_h_n  <= ~s1_fine[0];
      s2_z    <= s1_z;
      s2_z_n  <= ~s1_z;
      s2_k    <= s1_k;
      s2_ou   <= s1_ou;
    end

  // STAGE 3: SECOND XOR LEVEL, COARSE MUX, FLAGS
  logic [1:0] s3_odd;
  logic       s3_g1, s3_g2, s3_g3, s3_g5, s3_h;
  logic       s3_ovr, s3_unr;

  always_ff @(posedge DCLK or negedge RST_N)
    if (!RST_N) begin
      s3_odd <= '0;
      s3_g1  <= 1'b0;
      s3_g2  <= 1'b0;
      s3_g3  <= 1'b0;
      s3_g5  <= 1'b0;
      s3_h   <= 1'b0;
      s3_ovr <= 1'b0;
      s3_unr <= 1'b0;
    end else begin
      s3_odd <= {s2_odd[3] ^ s2_odd[2], s2_odd[1] ^ s2_odd[0]};
      s3_g1  <= s2_even[1] ^ s2_even[0];
      s3_g2  <= s2_g2;
      s3_g3  <= s2_g3;
      s3_g5  <= s2_k ? s2_h_n : s2_z;
      s3_h   <= s2_h;
      s3_ovr <= s2_ou & s2_z & s2_h_n;
      s3_unr <= s2_ou & s2_z_n & s2_h;
    end

  // STAGE 4: THIRD XOR LEVEL, HOLD DECODE
  logic [5:0] s4_gray;
  logic       s4_keep;       // low while either flag holds the code
  logic       s4_ovr, s4_unr;

  always_ff @(posedge DCLK or negedge RST_N)
    if (!RST_N) begin
      s4_gray <= '0;
      s4_keep <= 1'b0;
      s4_ovr  <= 1'b0;
      s4_unr  <= 1'b0;
    end else begin
      s4_gray <= {s3_g5, s3_h ^ s3_g5, s3_g3, s3_g2, s3_g1, s3_odd[1] ^ s3_odd[0]};
      s4_keep <= ~(s3_ovr | s3_unr);
      s4_ovr  <= s3_ovr;
      s4_unr  <= s3_unr;
    end

  // STAGE 5: OUTPUT
  // The flags are exclusive (OVR needs Z and !h, UNR needs !Z and h), so the
  // top bit takes OVR while either is set, which gives 63 or 0 in one mux.
  always_ff @(posedge DCLK or negedge RST_N)
    if (!RST_N) begin
      D   <= '0;
      OVR <= 1'b0;
      UNR <= 1'b0;
    end else begin
      D[5]   <= s4_keep ? s4_gray[5] : s4_ovr;
      D[4:0] <= s4_gray[4:0] & {5{s4_keep}};
      OVR    <= s4_ovr;
      UNR    <= s4_unr;
    end

endmodule
