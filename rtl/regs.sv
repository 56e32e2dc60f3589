// Register block on a synchronous write port in the reference domain. Reset values come
// from parameters, so a block built for a measured DCO gain starts with its own gains.
module regs #(
    parameter logic [11:0] KP_ACQUIRE = 12'd128,
    parameter logic [11:0] KP_TRACK = 12'd4,
    parameter logic [15:0] KI_ACQUIRE = 16'd2048,
    parameter logic [15:0] KI_TRACK = 16'd16,
    parameter logic [15:0] ACQUIRE_CYCLES = 16'd256,
    parameter logic        SERVO_ACQUIRE = 1'b0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic [3:0]  status,
    output logic [15:0] read_data,
    output logic [11:0] kp_acquire,
    output logic [11:0] kp_track,
    output logic [15:0] ki_acquire,
    output logic [15:0] ki_track,
    output logic [15:0] acquire_cycles,
    output logic        servo_acquire
);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            kp_acquire     <= KP_ACQUIRE;
            kp_track       <= KP_TRACK;
            ki_acquire     <= KI_ACQUIRE;
            ki_track       <= KI_TRACK;
            acquire_cycles <= ACQUIRE_CYCLES;
            servo_acquire  <= SERVO_ACQUIRE;
        end else if (write) begin
            case (address)
                3'd0: kp_acquire     <= write_data[11:0];
                3'd1: kp_track       <= write_data[11:0];
                3'd2: ki_acquire     <= write_data;
                3'd3: ki_track       <= write_data;
                3'd4: acquire_cycles <= write_data;
                3'd5: servo_acquire  <= write_data[0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (address)
            3'd0: read_data = {4'd0, kp_acquire};
            3'd1: read_data = {4'd0, kp_track};
            3'd2: read_data = ki_acquire;
            3'd3: read_data = ki_track;
            3'd4: read_data = acquire_cycles;
            3'd5: read_data = {15'd0, servo_acquire};
            3'd6: read_data = {12'd0, status};
            default: read_data = '0;
        endcase
    end

endmodule
