`timescale 1ns / 1ps

// dolma_ctrl with one input and one output vector for ngspice d_cosim
module dolma_ctrl_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

  dolma_ctrl ctrl (
      .clk      (din[3]),
      .rst_n    (din[2]),
      .en       (din[1]),
      .dec      (din[0]),
      .run      (dout[9]),
      .rst_cmp  (dout[8]),
      .latch_clk(dout[7]),
      .done     (dout[6]),
      .trim     (dout[5:0])
  );

endmodule
