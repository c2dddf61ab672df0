// PRBS word expansion

module prbs_next (
  input  logic [30:0]  history,
  input  logic         long_pattern,
  output logic [127:0] word
);

  // Expand PRBS7 (x^7 + x^6 + 1) from the newest seven bits.
  // The later steps use the polynomial raised to the 4th and 8th power, which the same sequence
  // obeys, so that each step yields many bits. The logic is that of the bitwise recurrence.
  function automatic logic [127:0] expand7(input logic [6:0] last);
    logic [134:0] bits;
    bits          = {128'b0, last};
    bits[12:7]    = bits[5:0] ^ bits[6:1];
    bits[18:13]   = bits[11:6] ^ bits[12:7];
    bits[24:19]   = bits[17:12] ^ bits[18:13];
    bits[30:25]   = bits[23:18] ^ bits[24:19];
    bits[54:31]   = bits[26:3] ^ bits[30:7];
    bits[78:55]   = bits[50:27] ^ bits[54:31];
    bits[126:79]  = bits[70:23] ^ bits[78:31];
    bits[134:127] = bits[78:71] ^ bits[86:79];
    return bits[134:7];
  endfunction

  // Expand PRBS31 (x^31 + x^28 + 1), squared for the last two steps
  function automatic logic [127:0] expand31(input logic [30:0] last);
    logic [158:0] bits;
    bits          = {128'b0, last};
    bits[58:31]   = bits[27:0] ^ bits[30:3];
    bits[86:59]   = bits[55:28] ^ bits[58:31];
    bits[134:87]  = bits[72:25] ^ bits[78:31];
    bits[158:135] = bits[96:73] ^ bits[102:79];
    return bits[158:31];
  endfunction

  // Bit 0 of history is the oldest of the last 31 line bits and bit 0 of word the next one in time
  assign word = long_pattern ? expand31(history) : expand7(history[30:24]);

endmodule
