// One input and one output vector around the two-channel control, for ngspice's d_cosim.
// Each channel's fourteen outputs are laid out as in gavrel_control_cosim, channel A first.
// The auto-zero lines leave inverted, so that the bench's inverters close the auto-zero
// switches at the operating point, before d_cosim's first event.

`timescale 1ns / 1ps

module gavrel_pingpong_cosim (
    input  logic [5:0]  inputs,
    output logic [27:0] outputs
);

  logic az_pre_a, az_inv_a, az_pre_b, az_inv_b;

  assign outputs[2] = !az_pre_a;
  assign outputs[3] = !az_inv_a;
  assign outputs[16] = !az_pre_b;
  assign outputs[17] = !az_inv_b;

  gavrel_pingpong control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .sw(inputs[2]),
      .trip_a(inputs[3]),
      .trip_b(inputs[4]),
      .refresh(inputs[5]),
      .charge_a(outputs[0]),
      .discharge_a(outputs[1]),
      .az_pre_a(az_pre_a),
      .az_inv_a(az_inv_a),
      .valid_a(outputs[4]),
      .ready_a(outputs[5]),
      .overflow_a(outputs[6]),
      .code_a(outputs[13:7]),
      .charge_b(outputs[14]),
      .discharge_b(outputs[15]),
      .az_pre_b(az_pre_b),
      .az_inv_b(az_inv_b),
      .valid_b(outputs[18]),
      .ready_b(outputs[19]),
      .overflow_b(outputs[20]),
      .code_b(outputs[27:21])
  );

endmodule
