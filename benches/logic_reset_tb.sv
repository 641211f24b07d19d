// Control logic reset test
`timescale 1ns/1ps

module logic_reset_tb;

    logic       ref_clock;
    logic       fb;
    logic       rst_n;
    logic       comp_out;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

    wire  [7:0] reg_rdata;
    wire        lock;
    wire  [3:0] band;
    wire  [4:0] code;
    wire        trial;
    wire        cal_step;
    wire        null_sample;
    wire  [3:0] p;
    wire  [1:0] icp;
    wire        vforce;
    wire        az;
    wire        latch;
    wire        pd;
    wire        bypass;

    logic [13:0] seen;
    int          count;

    biar_logic dut (
        .\ref (ref_clock),
        .fb(fb),
        .rst_n(rst_n),
        .comp_out(comp_out),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .band(band),
        .code(code),
        .trial(trial),
        .cal_step(cal_step),
        .null_sample(null_sample),
        .p(p),
        .icp(icp),
        .vforce(vforce),
        .az(az),
        .latch(latch),
        .pd(pd),
        .bypass(bypass)
    );

    // note an output port with an X or Z bit
    task automatic note(input int index, input string name, input bit bad, input string moment);
        if (bad) begin
            $display("unknown after reset: %s (%s)", name, moment);
            seen[index] = 1'b1;
            count++;
        end
    endtask

    task automatic check(input string moment);
        count = 0;
        note(0, "reg_rdata", ((^reg_rdata) === 1'bx), moment);
        note(1, "lock", ((^lock) === 1'bx), moment);
        note(2, "band", ((^band) === 1'bx), moment);
        note(3, "code", ((^code) === 1'bx), moment);
        note(4, "trial", ((^trial) === 1'bx), moment);
        note(5, "cal_step", ((^cal_step) === 1'bx), moment);
        note(6, "null_sample", ((^null_sample) === 1'bx), moment);
        note(7, "p", ((^p) === 1'bx), moment);
        note(8, "icp", ((^icp) === 1'bx), moment);
        note(9, "vforce", ((^vforce) === 1'bx), moment);
        note(10, "az", ((^az) === 1'bx), moment);
        note(11, "latch", ((^latch) === 1'bx), moment);
        note(12, "pd", ((^pd) === 1'bx), moment);
        note(13, "bypass", ((^bypass) === 1'bx), moment);
        $display("checked %s: %0d unknown outputs", moment, count);
    endtask

    // 25 MHz reference and a feedback clock that does not share its edges
    initial begin
        ref_clock = 1'b0;
        forever #20 ref_clock = ~ref_clock;
    end

    initial begin
        fb = 1'b0;
        #7;
        forever #19 fb = ~fb;
    end

    initial begin
        $display("reset test: inputs defined, reset asserted");
        comp_out = 1'b0;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        reg_we = 1'b0;
        rst_n = 1'b1;
        seen = '0;

        // assert reset between clock edges, so only the asynchronous path can define the outputs
        #1 rst_n = 1'b0;
        #3 check("reset asserted, before any clock edge");
        #200 check("reset held for five cycles");

        @(negedge ref_clock) rst_n = 1'b1;
        repeat (4) @(posedge ref_clock);
        #1 check("four cycles after release");

        $display("reset_unknown_outputs = %0d", $countones(seen));
        $finish;
    end

endmodule
