// ebb-anchor: reset test of ebb_ctrl in Icarus Verilog (iverilog -g2012).
//
// No register of the design is initialised: Icarus starts every one at x. Both clocks run from
// t = 0: clk_ref at 100 MHz (10 ns) and fb at an unrelated period (11.3 ns). rst_n is high for
// the first 50 ns (the clocks run with every register still unknown), low from 50 ns for 20 REF
// cycles, then released at 250 ns. The register inputs are driven to known values throughout.
//
// From the end of reset (the last time step before rst_n rises) until CHECK_CYCLES REF cycles
// after release, every output bit of ebb_ctrl (reg_rdata, n, band, icpi, icpp, vint_rst,
// pfd_en, locked, lol, cal_fail: 28 bits) is checked at every clk_ref and fb edge (1 ps after
// it, once the flops have switched) and at every change of an output; a bit that is ever x or z
// is counted once. The last line is
//     reset_unknown_outputs = COUNT
// and each unknown bit is named on a line of its own before it.
//
// So that the check covers the design's states and not its reset values alone, after release the
// stimulus runs the sequence through its states: fb at 11.3 ns during the VINT reset and the
// band search (fb/2 counts 64 x 10/11.3/2 = 28.3 in each window, under the target's 32: the
// search ends in band 0); the loop is released in band 0 with fb still slow; fb at 10.0 ns from
// cycle 600 (the lock detector locks before the lock timeout, 512 cycles after the release);
// fb at 17.0 ns from cycle 1400 (loss of lock, automatic restart, a new search that ends in band
// 0, a release, the lock timeout with fb slow in band 0: the failure state, cal_fail = 1). These
// follow ebb_ctrl's defaults (W = 64, WL = 64, K = 4, TLOCK_W = 8, T_RST = 128); with other
// values the run still checks every output, but may not reach the same states. Meanwhile the
// register interface writes N = 4 (which restarts the sequence), a refused N = 9, clears the
// error, and reads every address in turn (reg_addr steps through 0..15, one address a cycle,
// outside the writes).
//
// Then the clocks stop (both held low from cycle CHECK_CYCLES on) and rst_n falls with no clock
// edge: an asynchronous assertion. 2 ns later every output must hold its reset value (reg_rdata
// 0x00, n 8, band 4, icpi 6, icpp 9, vint_rst 1, pfd_en 0, locked 0, lol 0, cal_fail 0); the
// bits that do not are counted and named, and the line
//     reset_clocks_stopped_wrong = COUNT
// is printed before the last line. The clocks then start again with rst_n low for 20 REF
// cycles, rst_n is released, and the unknown-bit check runs for 200 more REF cycles.
`timescale 1ns/1ps

module reset_tb;
    localparam int CHECK_CYCLES = 2600;
    localparam int NBITS = 28;

    logic       clk_ref = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    real        fb_half = 5.65;

    wire [7:0] reg_rdata;
    wire [3:0] n;
    wire [2:0] band;
    wire [3:0] icpi;
    wire [3:0] icpp;
    wire       vint_rst, pfd_en, locked, lol, cal_fail;

    ebb_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .n(n), .band(band), .icpi(icpi), .icpp(icpp),
        .vint_rst(vint_rst), .pfd_en(pfd_en), .locked(locked), .lol(lol), .cal_fail(cal_fail)
    );

    logic clocks_on = 1'b1;
    always #5 clk_ref = clocks_on ? ~clk_ref : 1'b0;
    always #(fb_half) fb = clocks_on ? ~fb : 1'b0;

    // ---- the output bits and their names
    wire [NBITS-1:0] outs = {reg_rdata, n, band, icpi, icpp, vint_rst, pfd_en, locked, lol, cal_fail};

    function automatic string bit_name(input int i);
        if (i >= 20) return $sformatf("reg_rdata[%0d]", i - 20);
        if (i >= 16) return $sformatf("n[%0d]", i - 16);
        if (i >= 13) return $sformatf("band[%0d]", i - 13);
        if (i >= 9)  return $sformatf("icpi[%0d]", i - 9);
        if (i >= 5)  return $sformatf("icpp[%0d]", i - 5);
        case (i)
            4: return "vint_rst";
            3: return "pfd_en";
            2: return "locked";
            1: return "lol";
            default: return "cal_fail";
        endcase
    endfunction

    // the reset values, in the order of outs
    wire [NBITS-1:0] reset_values = {8'h00, 4'd8, 3'd4, 4'd6, 4'd9, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

    logic [NBITS-1:0] ever_unknown = '0;
    logic             checking = 1'b0;
    int               cycle = 0;

    task automatic check_now();
        for (int i = 0; i < NBITS; i++) begin
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) ever_unknown[i] = 1'b1;
        end
    endtask

    always @(posedge clk_ref) if (checking) #0.001 check_now();
    always @(negedge clk_ref) if (checking) #0.001 check_now();
    always @(posedge fb)      if (checking) #0.001 check_now();
    always @(outs)            if (checking) check_now();

    // ---- a line at each change of the sequence's outputs, to show which states the run reached
    always @(vint_rst or pfd_en or locked or lol or cal_fail or band) begin
        if (checking) begin
            $display("reset_tb: %0.1f ns vint_rst %b pfd_en %b locked %b lol %b cal_fail %b band %0d",
                     $realtime, vint_rst, pfd_en, locked, lol, cal_fail, band);
        end
    end

    // ---- register stimulus, driven at the falling edge of clk_ref after release
    always @(negedge clk_ref) begin
        if (rst_n && checking) begin
            cycle <= cycle + 1;
            reg_we <= 1'b0;
            case (cycle)
                10:  begin reg_addr <= 4'h0; reg_wdata <= 8'd4; reg_we <= 1'b1; end  // N = 4
                20:  begin reg_addr <= 4'h0; reg_wdata <= 8'd9; reg_we <= 1'b1; end  // refused
                30:  begin reg_addr <= 4'h4; reg_wdata <= 8'h20; reg_we <= 1'b1; end // clear ERR_N
                default: reg_addr <= reg_addr + 4'h1;
            endcase
        end
    end

    initial begin
        logic [NBITS-1:0] wrong;
        int nwrong;
        #50  rst_n = 1'b0;
        #199.999;
        checking = 1'b1;          // the end of reset: the last time step with rst_n low
        check_now();
        #0.001 rst_n = 1'b1;      // released at 250 ns
        repeat (600) @(posedge clk_ref);
        fb_half = 5.0;
        repeat (800) @(posedge clk_ref);
        fb_half = 8.5;
        repeat (CHECK_CYCLES - 1400) @(posedge clk_ref);
        #1;
        $display("reset_tb: locked %0d lol %0d cal_fail %0d band %0d n %0d seq %0d", locked, lol, cal_fail, band, n, dut.u_seq.state);
        // ---- the clocks stop; rst_n falls with no clock edge
        clocks_on = 1'b0;
        #20;
        rst_n = 1'b0;
        #2;
        check_now();
        wrong = outs ^ reset_values;
        nwrong = 0;
        for (int i = NBITS - 1; i >= 0; i--) begin
            if (wrong[i] !== 1'b0) begin
                nwrong++;
                $display("reset_tb: clocks stopped: output bit %s not at its reset value", bit_name(i));
            end
        end
        #20;
        // ---- the clocks start again under reset, then release
        clocks_on = 1'b1;
        repeat (20) @(posedge clk_ref);
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (200) @(posedge clk_ref);
        #1 checking = 1'b0;
        $display("reset_tb: locked %0d lol %0d cal_fail %0d band %0d n %0d", locked, lol, cal_fail, band, n);
        for (int i = NBITS - 1; i >= 0; i--) begin
            if (ever_unknown[i]) $display("reset_tb: unknown output bit %s", bit_name(i));
        end
        $display("reset_clocks_stopped_wrong = %0d", nwrong);
        $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end
endmodule
