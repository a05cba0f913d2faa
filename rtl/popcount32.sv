// popcount32: the ones of a 32-bit word, as a balanced tree of pairwise sums (depth 5), for the
// CDR's crossing counts (cdr_vote) and the PRBS checker's mismatches (prbs7_check). Both once
// counted with loops of conditional increments: a 16- or 32-deep adder chain that did not fit one
// word clock at the flow's slow corner (docs/failures/cdr_vote-one-word-path.md).
`default_nettype none

module popcount32 (
  input  wire  [31:0] v_i,
  output logic [5:0]  n_o
);
  logic [31:0] s1;   // 16 sums of 2 bits, 2 bits each
  logic [23:0] s2;   // 8 sums, 3 bits each
  logic [15:0] s3;   // 4 sums, 4 bits each
  logic [9:0]  s4;   // 2 sums, 5 bits each
  always_comb begin
    for (int i = 0; i < 16; i++) s1[2*i +: 2] = {1'b0, v_i[2*i]} + {1'b0, v_i[2*i+1]};
    for (int i = 0; i < 8; i++)  s2[3*i +: 3] = {1'b0, s1[4*i +: 2]} + {1'b0, s1[4*i+2 +: 2]};
    for (int i = 0; i < 4; i++)  s3[4*i +: 4] = {1'b0, s2[6*i +: 3]} + {1'b0, s2[6*i+3 +: 3]};
    for (int i = 0; i < 2; i++)  s4[5*i +: 5] = {1'b0, s3[8*i +: 4]} + {1'b0, s3[8*i+4 +: 4]};
    n_o = {1'b0, s4[4:0]} + {1'b0, s4[9:5]};
  end
endmodule

`default_nettype wire
