// Register block on a synchronous write port in the reference domain. Reset values come from
// parameters, so a block built for a measured DCO gain starts with its own gains.
//  0..4  gear g: bits 15:12 ki shift (ki = kp / 2^shift), 11:0 kp in 1/16 LSB
//  5     bit 0 servo_acquire (preset start only: the servo acquires from its shortest span)
//  6     status, read only: 7:5 gear, 4 lost, 3 fine_rail, 2 servo_error, 1 servo_tracking, 0 tracking
//  7     2:0 the gear the filter starts in (preset start only)
//  8     ratio: 6:3 Ndiv, 2:0 Npi; ratio = 2 Ndiv + Npi / 4 must lie in 15..30, else the write is
//        refused, flagged (register 9 bit 8) and the running ratio kept
//  9     sequencer, read only: 8 ratio refused, 7:6 error cause (1 no band brackets the target,
//        2 line servo at a rail, 3 fine code at a rail in the end band), 5 calibration error,
//        4 locked, 3:0 sequencer state
//  10    9:0 DCO band step in fine LSB, for the one-band step of a relock
//  11    count read only: 9:0 the last frequency count
module regs #(
    parameter logic [15:0] GEAR0 = {4'd5, 12'd1792},
    parameter logic [15:0] GEAR1 = {4'd3, 12'd224},
    parameter logic [15:0] GEAR2 = {4'd4, 12'd112},
    parameter logic [15:0] GEAR3 = {4'd5, 12'd28},
    parameter logic [15:0] GEAR4 = {4'd6, 12'd4},
    parameter logic        SERVO_ACQUIRE = 1'b0,
    parameter logic [2:0]  FIRST_GEAR = 3'd0,
    parameter logic [6:0]  RATIO = {4'd14, 3'd7},      // 2.975 GHz
    parameter logic [9:0]  BAND_STEP = 10'd642
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic [7:0]  status,
    input  logic [7:0]  seq_status,
    input  logic [9:0]  count,
    output logic [15:0] read_data,
    output logic [4:0][15:0] gains,
    output logic        servo_acquire,
    output logic [2:0]  first_gear,
    output logic [6:0]  ratio,
    output logic        ratio_changed,
    output logic [9:0]  band_step
);

    // ratio in quarters, 8 Ndiv + Npi: 60 (15) to 120 (30)
    logic [6:0] quarters;
    logic       ratio_ok;
    assign quarters = {write_data[6:3], 3'b000} + {4'd0, write_data[2:0]};
    assign ratio_ok = write_data[15:7] == '0 && quarters >= 7'd60 && quarters <= 7'd120;

    logic refused;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            gains[0]      <= GEAR0;
            gains[1]      <= GEAR1;
            gains[2]      <= GEAR2;
            gains[3]      <= GEAR3;
            gains[4]      <= GEAR4;
            servo_acquire <= SERVO_ACQUIRE;
            first_gear    <= FIRST_GEAR;
            ratio         <= RATIO;
            ratio_changed <= 1'b0;
            refused       <= 1'b0;
            band_step     <= BAND_STEP;
        end else begin
            ratio_changed <= 1'b0;
            if (write) begin
                case (address)
                    4'd0: gains[0] <= write_data;
                    4'd1: gains[1] <= write_data;
                    4'd2: gains[2] <= write_data;
                    4'd3: gains[3] <= write_data;
                    4'd4: gains[4] <= write_data;
                    4'd5: servo_acquire <= write_data[0];
                    4'd7: first_gear <= write_data[2:0] > 3'd4 ? 3'd4 : write_data[2:0];
                    4'd8: begin
                        // any accepted write is a rate change, the same ratio included
                        refused <= !ratio_ok;
                        if (ratio_ok) begin
                            ratio         <= write_data[6:0];
                            ratio_changed <= 1'b1;
                        end
                    end
                    4'd10: band_step <= write_data[9:0];
                    default: ;
                endcase
            end
        end
    end

    assign read_data = address == 4'd0 ? gains[0] : address == 4'd1 ? gains[1]
                     : address == 4'd2 ? gains[2] : address == 4'd3 ? gains[3]
                     : address == 4'd4 ? gains[4] : address == 4'd5 ? {15'd0, servo_acquire}
                     : address == 4'd6 ? {8'd0, status} : address == 4'd7 ? {13'd0, first_gear}
                     : address == 4'd8 ? {9'd0, ratio} : address == 4'd9 ? {7'd0, refused, seq_status}
                     : address == 4'd10 ? {6'd0, band_step} : address == 4'd11 ? {6'd0, count}
                     : 16'd0;

endmodule
