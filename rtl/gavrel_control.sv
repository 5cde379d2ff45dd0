// Conversion control of the Gavrel time stretcher.
// A hit sets CHARGE at once through a flip-flop clocked by the hit itself, and the second
// following clock edge moves the ramp from charge to discharge. The clock edges of the
// discharge are counted until the synchronised comparator trip, which gives the code and
// VALID, and the comparator is then auto-zeroed for eight cycles before READY returns.

`timescale 1ns / 1ps

module gavrel_control #(
    parameter int CodeBits = 7,
    parameter int IgnoreEdges = 4,
    parameter int TimeoutCount = 88,
    parameter int AutozeroCycles = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                hit,
    input  logic                trip,
    input  logic                refresh,
    output logic                charge,
    output logic                discharge,
    output logic                az_pre,
    output logic                az_inv,
    output logic [CodeBits-1:0] code,
    output logic                valid,
    output logic                ready,
    output logic                overflow
);

  typedef enum logic [1:0] {
    Autozero,
    Armed,
    Discharging
  } state_t;

  localparam int CountBits = $clog2(TimeoutCount + 1);
  localparam int AutozeroBits = $clog2(AutozeroCycles + 1);

  state_t state;
  logic armed;
  logic hit_seen;
  logic hit_sampled, seen_sampled;
  logic first_edge;
  logic trip_meta, trip_sync;
  logic [CountBits-1:0] count;
  logic [AutozeroBits-1:0] autozero_count;
  logic hit_clear_n;
  logic stop;

  // Hit flip-flop
  // Clocked by the hit so that the start of the charge is never quantised. Its clear comes
  // straight from a register, never from decoded state, so that it cannot glitch.
  assign hit_clear_n = rst_n && armed;

  always_ff @(posedge hit or negedge hit_clear_n) begin
    if (!hit_clear_n) hit_seen <= 1'b0;
    else hit_seen <= 1'b1;
  end

  assign charge = hit_seen && armed;

  // First counted edge
  // hit_sampled takes the hit straight from its port buffer, with no gate ahead of its D, so
  // that its aperture sits at the clock edge: a hit just before an edge counts that edge.
  // seen_sampled covers a hit pulse too short to be sampled. The decision is decoded after
  // the registers, and the discharge starts only if the hit flip-flop saw the hit rise.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_sampled <= 1'b0;
      seen_sampled <= 1'b0;
    end else begin
      hit_sampled <= hit;
      seen_sampled <= hit_seen;
    end
  end

  assign first_edge = hit_sampled || seen_sampled;

  // Trip synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trip_meta <= 1'b0;
      trip_sync <= 1'b0;
    end else begin
      trip_meta <= trip;
      trip_sync <= trip_meta;
    end
  end

  // The comparator is undefined while armed, so the first discharge edges are not read.
  assign stop = count >= CountBits'(IgnoreEdges) && trip_meta && !trip_sync;

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Autozero;
      armed <= 1'b0;
      count <= '0;
      autozero_count <= '0;
      code <= '0;
      valid <= 1'b0;
      overflow <= 1'b0;
      discharge <= 1'b0;
      az_pre <= 1'b1;
      az_inv <= 1'b1;
      ready <= 1'b0;
    end else begin
      case (state)
        Autozero: begin
          autozero_count <= autozero_count + 1'b1;
          if (autozero_count == AutozeroBits'(AutozeroCycles - 2)) az_pre <= 1'b0;
          if (autozero_count == AutozeroBits'(AutozeroCycles - 1)) begin
            az_inv <= 1'b0;
            ready <= 1'b1;
            armed <= 1'b1;
            state <= Armed;
          end
        end

        Armed: begin
          // A hit still high from before READY, or one that rose in the same instant as the
          // edge that armed the control, passes hit_sampled but never set the hit flip-flop,
          // which was cleared then. hit_seen has been settled for a whole period here, so
          // such a hit is ignored whole until it falls and rises again.
          if (first_edge && hit_seen) begin
            armed <= 1'b0;
            discharge <= 1'b1;
            ready <= 1'b0;
            valid <= 1'b0;
            overflow <= 1'b0;
            count <= '0;
            state <= Discharging;
          end else if (refresh && !hit_seen) begin
            armed <= 1'b0;
            ready <= 1'b0;
            az_pre <= 1'b1;
            az_inv <= 1'b1;
            autozero_count <= '0;
            state <= Autozero;
          end
        end

        Discharging: begin
          count <= count + 1'b1;
          if (stop || count == CountBits'(TimeoutCount)) begin
            code <= stop ? CodeBits'(count) : '1;
            overflow <= !stop;
            valid <= 1'b1;
            discharge <= 1'b0;
            az_pre <= 1'b1;
            az_inv <= 1'b1;
            autozero_count <= '0;
            state <= Autozero;
          end
        end

        default: state <= Autozero;
      endcase
    end
  end

endmodule
