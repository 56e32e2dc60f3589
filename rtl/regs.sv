// Register block on a synchronous write port in the reference domain. Reset values come
// from parameters, so a block built for a measured DCO gain starts with its own gains.
// Gear g (0..4) at address g: bits 15:12 ki shift (ki = kp / 2^shift), 11:0 kp in 1/16 LSB.
// Address 5: servo_acquire; 6: status (read only); 7: the gear the filter starts in.
module regs #(
    parameter logic [15:0] GEAR0 = {4'd5, 12'd1792},
    parameter logic [15:0] GEAR1 = {4'd3, 12'd224},
    parameter logic [15:0] GEAR2 = {4'd4, 12'd112},
    parameter logic [15:0] GEAR3 = {4'd5, 12'd28},
    parameter logic [15:0] GEAR4 = {4'd6, 12'd4},
    parameter logic        SERVO_ACQUIRE = 1'b0,
    parameter logic [2:0]  FIRST_GEAR = 3'd0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic [7:0]  status,
    output logic [15:0] read_data,
    output logic [4:0][15:0] gains,
    output logic        servo_acquire,
    output logic [2:0]  first_gear
);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            gains[0]      <= GEAR0;
            gains[1]      <= GEAR1;
            gains[2]      <= GEAR2;
            gains[3]      <= GEAR3;
            gains[4]      <= GEAR4;
            servo_acquire <= SERVO_ACQUIRE;
            first_gear    <= FIRST_GEAR;
        end else if (write) begin
            case (address)
                3'd0: gains[0] <= write_data;
                3'd1: gains[1] <= write_data;
                3'd2: gains[2] <= write_data;
                3'd3: gains[3] <= write_data;
                3'd4: gains[4] <= write_data;
                3'd5: servo_acquire <= write_data[0];
                3'd7: first_gear <= write_data[2:0] > 3'd4 ? 3'd4 : write_data[2:0];
                default: ;
            endcase
        end
    end

    assign read_data = address == 3'd0 ? gains[0] : address == 3'd1 ? gains[1]
                     : address == 3'd2 ? gains[2] : address == 3'd3 ? gains[3]
                     : address == 3'd4 ? gains[4] : address == 3'd5 ? {15'd0, servo_acquire}
                     : address == 3'd6 ? {8'd0, status} : {13'd0, first_gear};

endmodule
