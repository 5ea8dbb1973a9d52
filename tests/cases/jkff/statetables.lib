/* Small statetables for the reader in tests/test_jkff_verilog.py, each cell a case */
library (statetables) {
  cell (shift) {
    statetable ("D VCLK1 VCLK2 IQ", "IQ IQ1") {
      table : "H H L - : - - : H N, \
               L H L - : - - : L N, \
               - L L - : - - : N N, \
               - L H H : - - : N H, \
               - L H L : - - : N L, \
               H H H H : - - : H H, \
               H H H L : - - : H L, \
               L H H H : - - : L H, \
               L H H L : - - : L L";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (IQ1) {
      direction : internal;
      internal_node : "IQ1";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
    pin (Q1) {
      direction : output;
      function : "IQ1 & VCLK2";
    }
  }
  cell (latches) {
    latch (IQ, IQN) {
      enable : "VCLK1";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (cut_row) {
    statetable ("D VCLK1 VCLK2", "IQ") {
      table : "H H : - : H, \
               - L - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (edge_row) {
    statetable ("D VCLK1 VCLK2", "IQ") {
      table : "H R - : - : H, \
               - L - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (no_row) {
    statetable ("D VCLK1 VCLK2", "IQ") {
      table : "L H - : - : L, \
               - L - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (disagree) {
    statetable ("D VCLK1 VCLK2", "IQ") {
      table : "H H - : - : H, \
               - H H : - : L, \
               - L - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (unknown) {
    statetable ("D VCLK1 VCLK2", "IQ") {
      table : "H H - : - : X, \
               L H - : - : L, \
               - L - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (ring) {
    statetable ("D VCLK1 VCLK2", "IQ IQ1") {
      table : "- - - : L L : H L, \
               - - - : H L : H H, \
               - - - : H H : L H, \
               - - - : L H : L L";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
  cell (stranger) {
    statetable ("D E VCLK1", "IQ") {
      table : "H - H : - : H, \
               L - H : - : L, \
               - - L : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ & VCLK1";
    }
  }
}
