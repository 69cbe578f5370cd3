/* Every logic cell of the block, with rhc_inv_4's output named Z in place of Y. */
library (rhc_case) {
  cell (rhc_tiehi_1) { pin (HI) { direction : output; function : "1"; } }
  cell (rhc_tielo_1) { pin (LO) { direction : output; function : "0"; } }
  cell (rhc_inv_1) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
  cell (rhc_inv_4) { pin (A) { direction : input; } pin (Z) { direction : output; function : "!A"; } }
  cell (rhc_buf_1) { pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
  cell (rhc_buf_4) { pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
}
