// Bang-bang proportional-integral filter for the DCO fine code. Each reference cycle the
// phase detector's early bit steps the integral down (early) or up (late) by ki, and the
// code is the integral plus or minus kp, so the proportional path acts in the same cycle.
// The gears differ only in their gains: kp in 1/16 LSB and ki = kp / 2^ki_shift. The 4 bits
// just below the fine LSB go through a first-order delta-sigma, so a tracking kp of 4/16 LSB
// reaches the DCO as dither whose average is exact; the integral keeps FRACTION bits for small ki.
module pi_filter #(
    parameter int FRACTION = 12
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        load,
    input  logic [9:0]  preset,
    input  logic        early,
    input  logic [11:0] kp,
    input  logic [3:0]  ki_shift,
    output logic [9:0]  fine,
    output logic        at_rail
);

    localparam int WIDTH = 10 + FRACTION;
    localparam logic [WIDTH:0] TOP = (WIDTH + 1)'((1 << WIDTH) - 1);

    logic [WIDTH-1:0] integral;
    logic [3:0]       residue;

    // gains in units of 2^-FRACTION LSB
    logic [WIDTH:0] kp_step, ki;
    assign kp_step = (WIDTH + 1)'(kp) << (FRACTION - 4);
    assign ki = kp_step >> ki_shift;

    // integral and proportional step, one sign bit of headroom each way
    logic signed [WIDTH+1:0] integral_sum, control_sum;
    logic                    integral_low, integral_high;
    logic [WIDTH-1:0]        integral_next;
    logic [13:0]             control;

    assign integral_sum = early ? $signed({2'b00, integral}) - $signed({1'b0, ki})
                                : $signed({2'b00, integral}) + $signed({1'b0, ki});
    assign integral_low  = integral_sum < 0;
    assign integral_high = integral_sum > $signed({1'b0, TOP});
    assign integral_next = integral_low ? '0 : integral_high ? TOP[WIDTH-1:0] : integral_sum[WIDTH-1:0];

    assign control_sum = early ? $signed({2'b00, integral_next}) - $signed({1'b0, kp_step})
                               : $signed({2'b00, integral_next}) + $signed({1'b0, kp_step});
    assign control = control_sum < 0 ? '0
                   : control_sum > $signed({1'b0, TOP}) ? '1
                   : 14'(control_sum >>> (FRACTION - 4));

    // first-order delta-sigma on the 4 bits below the LSB
    logic [4:0]  dither_sum;
    logic [10:0] code_sum;
    assign dither_sum = {1'b0, control[3:0]} + {1'b0, residue};
    assign code_sum = {1'b0, control[13:4]} + 11'(dither_sum[4]);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            integral <= '0;
            residue  <= '0;
            fine     <= '0;
            at_rail  <= 1'b0;
        end else if (load) begin
            integral <= {preset, FRACTION'(0)};
            residue  <= '0;
            fine     <= preset;
            at_rail  <= 1'b0;
        end else begin
            integral <= integral_next;
            residue  <= dither_sum[3:0];
            fine     <= code_sum[10] ? 10'h3ff : code_sum[9:0];
            at_rail  <= at_rail | integral_low | integral_high;
        end
    end

endmodule
