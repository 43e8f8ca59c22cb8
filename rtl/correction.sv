`timescale 1ns / 1ps

// Digital correction of the six 1.5-bit stages and the 2-bit flash.
// Each stage's two comparator bits are captured half a cycle after that stage
// strobes: odd stages and the flash on the rising edge, even stages on the falling
// edge. Delay lines then line up the seven decisions of one sample, and the
// overlapping add gives code = sum(b_k * 2^(7-k)) + f, clamped to 0..255. After reset
// the code stays zero until the first sample has reached the add.
module correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] dec,
    output logic [7:0]  code
);

    // dec[2k-1:2k-2] = {high, low} comparator of stage k, dec[14:12] = flash thermometer
    logic [2:0][1:0] stage1_q;
    logic [1:0][1:0] stage3_q;
    logic [1:0]      stage5_q;
    logic [2:0][1:0] stage2_q;
    logic [1:0][1:0] stage4_q;
    logic [1:0]      stage6_q;

    // odd stages, rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1_q <= '0;
            stage3_q <= '0;
            stage5_q <= 2'b00;
        end else begin
            stage1_q[0] <= dec[1:0];
            stage1_q[1] <= stage1_q[0];
            stage1_q[2] <= stage1_q[1];
            stage3_q[0] <= dec[5:4];
            stage3_q[1] <= stage3_q[0];
            stage5_q    <= dec[9:8];
        end
    end

    // even stages, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage2_q <= '0;
            stage4_q <= '0;
            stage6_q <= 2'b00;
        end else begin
            stage2_q[0] <= dec[3:2];
            stage2_q[1] <= stage2_q[0];
            stage2_q[2] <= stage2_q[1];
            stage4_q[0] <= dec[7:6];
            stage4_q[1] <= stage4_q[0];
            stage6_q    <= dec[11:10];
        end
    end

    // overlapping add
    logic [1:0] weight [7];
    assign weight[0] = stage1_q[2][1] + stage1_q[2][0];
    assign weight[1] = stage2_q[2][1] + stage2_q[2][0];
    assign weight[2] = stage3_q[1][1] + stage3_q[1][0];
    assign weight[3] = stage4_q[1][1] + stage4_q[1][0];
    assign weight[4] = stage5_q[1] + stage5_q[0];
    assign weight[5] = stage6_q[1] + stage6_q[0];
    assign weight[6] = dec[13] + dec[12];

    logic [9:0] sum;
    assign sum = {2'b0, weight[0], 6'b0} + {3'b0, weight[1], 5'b0} + {4'b0, weight[2], 4'b0}
               + {5'b0, weight[3], 3'b0} + {6'b0, weight[4], 2'b0} + {7'b0, weight[5], 1'b0}
               + {8'b0, weight[6]} + {9'b0, dec[14]};

    // Code is held at zero until sample 0 reaches the add. Before their first strobe the
    // latches hold no decision, so without the hold the first three or four codes after reset
    // are unknown in simulation and arbitrary in silicon.
    logic       started;
    logic [2:0] fill;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fill <= '0;
            code <= 8'd0;
        end else begin
            fill <= {fill[1:0], started};
            code <= !fill[2] ? 8'd0 : (sum > 10'd255) ? 8'd255 : sum[7:0];
        end
    end

endmodule
