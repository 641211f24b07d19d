// Feedback count synchroniser

module biar_count_sync #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] stable;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] result;
        result[WIDTH-1] = value[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

    // Sample on the falling edge, half a period away from the fb edges that a locked loop puts on
    // the rising edge of clk, so a locked count is exact. Widening the accepted count to 63 to 65
    // instead would also qualify a loop still 1.5% off frequency.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            meta <= '0;
        else
            meta <= gray;
    end

    // resynchronise and decode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stable <= '0;
            count <= '0;
        end else begin
            stable <= meta;
            count <= gray_to_binary(stable);
        end
    end

endmodule
