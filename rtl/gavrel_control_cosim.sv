// One input and one output vector around the control, for ngspice's d_cosim.
// d_cosim holds every output low at the operating point, before the first event, so the
// auto-zero lines leave inverted: the bench's inverters then close the auto-zero switches
// at the operating point, as the reset does in the synthesised control.

`timescale 1ns / 1ps

module gavrel_control_cosim (
    input  logic [4:0]  inputs,
    output logic [13:0] outputs
);

  logic az_pre, az_inv;

  assign outputs[2] = !az_pre;
  assign outputs[3] = !az_inv;

  gavrel_control control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .hit(inputs[2]),
      .trip(inputs[3]),
      .refresh(inputs[4]),
      .charge(outputs[0]),
      .discharge(outputs[1]),
      .az_pre(az_pre),
      .az_inv(az_inv),
      .valid(outputs[4]),
      .ready(outputs[5]),
      .overflow(outputs[6]),
      .code(outputs[13:7])
  );

endmodule
