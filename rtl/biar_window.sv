// Feedback count window

module biar_window (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clear,
    input  logic [6:0] length,
    input  logic [7:0] fb_count,
    output logic       done,
    output logic [7:0] count
);

    logic       running;
    logic [6:0] cycles;
    logic [7:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycles <= '0;
            first <= '0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;

            // open a window
            if (clear) begin
                running <= 1'b0;
            end else if (start) begin
                running <= 1'b1;
                cycles <= length;
                first <= fb_count;

            // close it after length reference cycles
            end else if (running) begin
                if (cycles == 7'd1) begin
                    running <= 1'b0;
                    done <= 1'b1;
                    count <= fb_count - first;
                end
                cycles <= cycles - 1'b1;
            end
        end
    end

endmodule
