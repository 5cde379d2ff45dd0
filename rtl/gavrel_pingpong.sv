// Two-channel control of the Gavrel macro.
// Channel A converts the rising edges of the switch-node input SW and channel B its falling
// edges, so both dead times of a switching cycle are measured even when the two edges come
// closer together than one conversion. Each channel is the single-channel control, and the
// two share only the clock, the reset and the refresh.

`timescale 1ns / 1ps
module gavrel_pingpong #(
    parameter int CodeBits = 7
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                sw,
    input  logic                refresh,
    input  logic                trip_a,
    input  logic                trip_b,
    output logic                charge_a,
    output logic                discharge_a,
    output logic                az_pre_a,
    output logic                az_inv_a,
    output logic [CodeBits-1:0] code_a,
    output logic                valid_a,
    output logic                ready_a,
    output logic                overflow_a,
    output logic                charge_b,
    output logic                discharge_b,
    output logic                az_pre_b,
    output logic                az_inv_b,
    output logic [CodeBits-1:0] code_b,
    output logic                valid_b,
    output logic                ready_b,
    output logic                overflow_b
);

  // Rising edges
  gavrel_control #(
      .HitOnFall(1'b0),
      .CodeBits (CodeBits)
  ) channel_a (
      .clk(clk),
      .rst_n(rst_n),
      .hit(sw),
      .trip(trip_a),
      .refresh(refresh),
      .charge(charge_a),
      .discharge(discharge_a),
      .az_pre(az_pre_a),
      .az_inv(az_inv_a),
      .code(code_a),
      .valid(valid_a),
      .ready(ready_a),
      .overflow(overflow_a)
  );

  // Falling edges
  gavrel_control #(
      .HitOnFall(1'b1),
      .CodeBits (CodeBits)
  ) channel_b (
      .clk(clk),
      .rst_n(rst_n),
      .hit(sw),
      .trip(trip_b),
      .refresh(refresh),
      .charge(charge_b),
      .discharge(discharge_b),
      .az_pre(az_pre_b),
      .az_inv(az_inv_b),
      .code(code_b),
      .valid(valid_b),
      .ready(ready_b),
      .overflow(overflow_b)
  );

endmodule
