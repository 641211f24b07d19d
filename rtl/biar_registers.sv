// Register block

module biar_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // control
    output logic       enable,
    output logic       bypass_request,
    output logic       cal_hold,
    output logic       recal_request,
    output logic       band_override,
    output logic       code_override,
    output logic [3:0] band_value,
    output logic [4:0] code_value,
    output logic [3:0] p,
    output logic       n_written,
    output logic [1:0] icp,

    // waits
    output logic [7:0] power_wait,
    output logic [7:0] null_wait,
    output logic [7:0] band_wait,
    output logic [7:0] acquire_wait,
    output logic [7:0] settle_wait,
    output logic [7:0] az_wait,
    output logic [7:0] step_wait,

    // status
    input  logic       lock,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       ring_fail,
    input  logic       busy,
    input  logic       lock_lost,
    input  logic [3:0] band,
    input  logic [4:0] code,
    input  logic [4:0] state
);

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_DIVIDE  = 4'h1;
    localparam logic [3:0] ADDR_PUMP    = 4'h2;
    localparam logic [3:0] ADDR_BAND    = 4'h3;
    localparam logic [3:0] ADDR_CODE    = 4'h4;
    localparam logic [3:0] ADDR_POWER   = 4'h5;
    localparam logic [3:0] ADDR_NULL    = 4'h6;
    localparam logic [3:0] ADDR_SETTLE_BAND = 4'h7;
    localparam logic [3:0] ADDR_ACQUIRE = 4'h8;
    localparam logic [3:0] ADDR_SETTLE_CODE = 4'h9;
    localparam logic [3:0] ADDR_AUTO_ZERO = 4'hA;
    localparam logic [3:0] ADDR_SETTLE_STEP = 4'hB;
    localparam logic [3:0] ADDR_STATUS  = 4'hC;
    localparam logic [3:0] ADDR_RESULT_BAND = 4'hD;
    localparam logic [3:0] ADDR_RESULT_CODE = 4'hE;
    localparam logic [3:0] ADDR_STATE   = 4'hF;

    logic [4:0] n_value;
    logic       lock_lost_sticky;
    logic       n_refused;
    logic       n_legal;

    assign n_legal = (reg_wdata >= 8'd16) && (reg_wdata <= 8'd24);
    assign p = 4'(n_value - 5'd16);

    // write side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            bypass_request <= 1'b0;
            cal_hold <= 1'b0;
            recal_request <= 1'b0;
            band_override <= 1'b0;
            code_override <= 1'b0;
            band_value <= 4'd8;
            code_value <= 5'd0;
            n_value <= 5'd20;
            n_written <= 1'b0;
            n_refused <= 1'b0;
            icp <= 2'd1;
            power_wait <= 8'd25;
            null_wait <= 8'd4;
            band_wait <= 8'd4;
            acquire_wait <= 8'd24;
            settle_wait <= 8'd48;
            az_wait <= 8'd8;
            step_wait <= 8'd64;
            lock_lost_sticky <= 1'b0;
        end else begin
            recal_request <= 1'b0;
            n_written <= 1'b0;

            // keep loss of lock until cleared
            if (lock_lost)
                lock_lost_sticky <= 1'b1;

            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        enable <= reg_wdata[0];
                        bypass_request <= reg_wdata[1];
                        cal_hold <= reg_wdata[2];
                        recal_request <= reg_wdata[3];
                        band_override <= reg_wdata[4];
                        code_override <= reg_wdata[5];
                    end

                    // refuse N outside 16 to 24 and keep the old value
                    ADDR_DIVIDE:
                        if (n_legal) begin
                            n_value <= reg_wdata[4:0];
                            n_written <= 1'b1;
                        end else begin
                            n_refused <= 1'b1;
                        end

                    ADDR_PUMP:        icp <= reg_wdata[1:0];
                    ADDR_BAND:        band_value <= reg_wdata[3:0];
                    ADDR_CODE:        code_value <= reg_wdata[4:0];
                    ADDR_POWER:       power_wait <= reg_wdata;
                    ADDR_NULL:        null_wait <= reg_wdata;
                    ADDR_SETTLE_BAND: band_wait <= reg_wdata;
                    ADDR_ACQUIRE:     acquire_wait <= reg_wdata;
                    ADDR_SETTLE_CODE: settle_wait <= reg_wdata;
                    ADDR_AUTO_ZERO:   az_wait <= reg_wdata;
                    ADDR_SETTLE_STEP: step_wait <= reg_wdata;

                    // clear the sticky flags by writing one
                    ADDR_STATUS: begin
                        if (reg_wdata[4] && !lock_lost)
                            lock_lost_sticky <= 1'b0;
                        if (reg_wdata[5])
                            n_refused <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

    // read side, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL:     reg_rdata <= {2'b00, code_override, band_override, 1'b0,
                                                cal_hold, bypass_request, enable};
                ADDR_DIVIDE:      reg_rdata <= {3'b000, n_value};
                ADDR_PUMP:        reg_rdata <= {6'b0, icp};
                ADDR_BAND:        reg_rdata <= {4'b0, band_value};
                ADDR_CODE:        reg_rdata <= {3'b000, code_value};
                ADDR_POWER:       reg_rdata <= power_wait;
                ADDR_NULL:        reg_rdata <= null_wait;
                ADDR_SETTLE_BAND: reg_rdata <= band_wait;
                ADDR_ACQUIRE:     reg_rdata <= acquire_wait;
                ADDR_SETTLE_CODE: reg_rdata <= settle_wait;
                ADDR_AUTO_ZERO:   reg_rdata <= az_wait;
                ADDR_SETTLE_STEP: reg_rdata <= step_wait;
                ADDR_STATUS:      reg_rdata <= {1'b0, busy, n_refused, lock_lost_sticky,
                                                ring_fail, cal_fail, cal_done, lock};
                ADDR_RESULT_BAND: reg_rdata <= {4'b0, band};
                ADDR_RESULT_CODE: reg_rdata <= {3'b000, code};
                ADDR_STATE:       reg_rdata <= {3'b000, state};
                default:          reg_rdata <= '0;
            endcase
        end
    end

endmodule
