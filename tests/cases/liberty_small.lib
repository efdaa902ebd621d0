library (small) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) { direction : input; }
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    pin (A) { direction : input; }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
  }
}
