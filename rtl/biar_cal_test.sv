// Calibration decision

module biar_cal_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clear,
    input  logic [7:0] settle_wait,
    input  logic [7:0] az_wait,
    input  logic [7:0] step_wait,
    input  logic       comp_out,
    output logic       az,
    output logic       cal_step,
    output logic       latch,
    output logic       done,
    output logic       rose
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        AUTO_ZERO,
        STEP,
        LATCH,
        READ
    } step_t;

    step_t      step;
    logic [7:0] cycles;

    // treat a wait of zero as one cycle
    function automatic logic [7:0] at_least_one(input logic [7:0] value);
        return (value == 8'd0) ? 8'd1 : value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            cycles <= '0;
            az <= 1'b0;
            cal_step <= 1'b0;
            latch <= 1'b0;
            done <= 1'b0;
            rose <= 1'b0;
        end else begin
            done <= 1'b0;

            if (clear) begin
                step <= IDLE;
                az <= 1'b0;
                cal_step <= 1'b0;
                latch <= 1'b0;
            end else begin
                case (step)
                    IDLE:
                        if (start) begin
                            step <= SETTLE;
                            cycles <= at_least_one(settle_wait);
                        end

                    // let the loop settle on the trial code
                    SETTLE:
                        if (cycles == 8'd1) begin
                            step <= AUTO_ZERO;
                            cycles <= at_least_one(az_wait);
                            az <= 1'b1;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // auto-zero the comparator on vbuf
                    AUTO_ZERO:
                        if (cycles == 8'd1) begin
                            step <= STEP;
                            cycles <= at_least_one(step_wait);
                            az <= 1'b0;
                            cal_step <= 1'b1;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // step vddr down and let vctrl follow
                    STEP:
                        if (cycles == 8'd1) begin
                            step <= LATCH;
                            latch <= 1'b1;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // the comparator decides on the latch rising edge
                    LATCH: begin
                        step <= READ;
                        latch <= 1'b0;
                    end

                    // read its output one cycle later and release the step
                    READ: begin
                        step <= IDLE;
                        cal_step <= 1'b0;
                        rose <= comp_out;
                        done <= 1'b1;
                    end

                    default:
                        step <= IDLE;
                endcase
            end
        end
    end

endmodule
