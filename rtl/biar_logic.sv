// Biar control logic

module biar_logic (
    input  logic       \ref ,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       comp_out,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic [3:0] band,
    output logic [4:0] code,
    output logic       trial,
    output logic       cal_step,
    output logic       null_sample,
    output logic [3:0] p,
    output logic [1:0] icp,
    output logic       vforce,
    output logic       az,
    output logic       latch,
    output logic       pd,
    output logic       bypass
);

    logic       clk;
    logic       ref_rst_n;
    logic       fb_rst_n;
    logic [7:0] fb_gray;
    logic [7:0] fb_count;

    logic       enable;
    logic       bypass_request;
    logic       cal_hold;
    logic       recal_request;
    logic       band_override;
    logic       code_override;
    logic [3:0] band_value;
    logic [4:0] code_value;
    logic       n_written;
    logic [7:0] power_wait;
    logic [7:0] null_wait;
    logic [7:0] band_wait;
    logic [7:0] acquire_wait;
    logic [7:0] settle_wait;
    logic [7:0] az_wait;
    logic [7:0] step_wait;

    logic       cal_done;
    logic       cal_fail;
    logic       ring_fail;
    logic       busy;
    logic       lock_lost;
    logic [4:0] state_code;

    // ref is a keyword, so the port is an escaped name
    assign clk = \ref ;

    // reset each clock domain
    biar_reset_sync ref_reset (
        .clk(clk),
        .rst_n(rst_n),
        .rst_sync_n(ref_rst_n)
    );

    biar_reset_sync fb_reset (
        .clk(fb),
        .rst_n(rst_n),
        .rst_sync_n(fb_rst_n)
    );

    // count fb in its own domain and bring the count over
    biar_fb_counter fb_counter (
        .fb(fb),
        .rst_n(fb_rst_n),
        .gray(fb_gray)
    );

    biar_count_sync count_sync (
        .clk(clk),
        .rst_n(ref_rst_n),
        .gray(fb_gray),
        .count(fb_count)
    );

    biar_registers registers (
        .clk(clk),
        .rst_n(ref_rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .enable(enable),
        .bypass_request(bypass_request),
        .cal_hold(cal_hold),
        .recal_request(recal_request),
        .band_override(band_override),
        .code_override(code_override),
        .band_value(band_value),
        .code_value(code_value),
        .p(p),
        .n_written(n_written),
        .icp(icp),
        .power_wait(power_wait),
        .null_wait(null_wait),
        .band_wait(band_wait),
        .acquire_wait(acquire_wait),
        .settle_wait(settle_wait),
        .az_wait(az_wait),
        .step_wait(step_wait),
        .lock(lock),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .ring_fail(ring_fail),
        .busy(busy),
        .lock_lost(lock_lost),
        .band(band),
        .code(code),
        .state(state_code)
    );

    biar_sequencer sequencer (
        .clk(clk),
        .rst_n(ref_rst_n),
        .enable(enable),
        .bypass_request(bypass_request),
        .cal_hold(cal_hold),
        .recal_request(recal_request),
        .band_override(band_override),
        .code_override(code_override),
        .band_value(band_value),
        .code_value(code_value),
        .n_written(n_written),
        .power_wait(power_wait),
        .null_wait(null_wait),
        .band_wait(band_wait),
        .acquire_wait(acquire_wait),
        .settle_wait(settle_wait),
        .az_wait(az_wait),
        .step_wait(step_wait),
        .fb_count(fb_count),
        .comp_out(comp_out),
        .band(band),
        .code(code),
        .trial(trial),
        .cal_step(cal_step),
        .null_sample(null_sample),
        .vforce(vforce),
        .az(az),
        .latch(latch),
        .pd(pd),
        .bypass(bypass),
        .lock(lock),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .ring_fail(ring_fail),
        .busy(busy),
        .lock_lost(lock_lost),
        .state_code(state_code)
    );

endmodule
