// Self-checking testbench of the pipcasc model's differential mode on a parameter set with a known answer.
`timescale 1ps/1fs

module pa_model_diff_tb;

    // KNOWN ANSWER
    // model_diff_known.params holds the switch of model_known.params, G = 10 S (M1) in series
    // with 1000 S (M2), on for the first 8 of 32 samples, a feed with no DC resistance, 25 ohm
    // at every odd harmonic and 10 ohm at every even one. Each quarter of the period is then
    // flat: on, v_on = VDD / (1 + G (R_ODD / 2 + R_EVEN / 4)), so the switch current is
    // I = G v_on for a quarter. Its odd part is I / 2 in the first quarter and -I / 2 in the
    // third, its even part I / 4 in the first and third and -I / 4 in the others.
    // RFOUT is twice the odd drain voltage, as across an ideal 1:1 balun, and 0.01 of the even one.
    localparam real G_SERIES = 10.0 * 1000.0 / 1010.0;
    localparam real R_ODD = 25.0;
    localparam real R_EVEN = 10.0;
    localparam real H_ODD = 2.0;
    localparam real H_EVEN = 0.01;
    localparam real R_LOAD = 50.0;
    localparam real PI = 3.14159265358979;
    localparam integer N = 32;
    localparam real I_DRV = 2.0e-3;
    localparam real I_BIAS = 0.5e-3;
    localparam real VDD_RUN = 1.8;
    localparam real PIN_W = 2.0e-3;
    localparam real POUT_TOL_DB = 0.01;
    localparam real PAE_TOL_PCT = 0.05;

    // MID NETWORK
    // model_diff_mid_cap.params is the known set with 1 pF more in MID's own capacitance, and
    // model_diff_mid_net.params the known set with the same 1 pF as the MID network of one
    // half at the odd and at the even harmonics, open at DC. Both must give the same answer,
    // and the capacitance must move Pout by more than 0.5 dB.
    localparam real SAME_TOL = 1.0e-6;
    localparam real MID_EFFECT_DB = 0.5;

    logic pd;
    real vdd, temp, freq;
    real pout_dbm, pae_pct, pdc_mw, h2_dbc, h3_dbc;
    logic on;
    integer errors = 0;
    real mid_vdd;
    real cap_pout_dbm, cap_pae_pct, cap_pdc_mw, cap_h2_dbc, cap_h3_dbc;
    real net_pout_dbm, net_pae_pct, net_pdc_mw, net_h2_dbc, net_h3_dbc;
    logic cap_on, net_on;

    pa_model #(.PARAMS("model_diff_known.params")) dut (
        .pd(pd), .vdd(vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(pout_dbm), .pae_pct(pae_pct), .pdc_mw(pdc_mw),
        .h2_dbc(h2_dbc), .h3_dbc(h3_dbc), .on(on)
    );

    pa_model #(.PARAMS("model_diff_mid_cap.params")) dut_cap (
        .pd(pd), .vdd(mid_vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(cap_pout_dbm), .pae_pct(cap_pae_pct), .pdc_mw(cap_pdc_mw),
        .h2_dbc(cap_h2_dbc), .h3_dbc(cap_h3_dbc), .on(cap_on)
    );

    pa_model #(.PARAMS("model_diff_mid_net.params")) dut_net (
        .pd(pd), .vdd(mid_vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(net_pout_dbm), .pae_pct(net_pae_pct), .pdc_mw(net_pdc_mw),
        .h2_dbc(net_h2_dbc), .h3_dbc(net_h3_dbc), .on(net_on)
    );

    function automatic real switch_current(input real supply);
        switch_current = G_SERIES * supply / (1.0 + G_SERIES * (R_ODD / 2.0 + R_EVEN / 4.0));
    endfunction

    // peak of harmonic k of samples +1 on 0 to 7 and -1 on 16 to 23 (k odd)
    function automatic real odd_pulses(input integer k);
        odd_pulses = 4.0 / N * $sin(PI * k * 8.0 / N) / $sin(PI * k / N);
    endfunction

    function automatic real hand_pout_w(input real supply);
        real drain;
        begin
            drain = R_ODD * switch_current(supply) / 2.0 * odd_pulses(1);
            hand_pout_w = (H_ODD * drain) * (H_ODD * drain) / (2.0 * R_LOAD);
        end
    endfunction

    function automatic real hand_h2_dbc(input real supply);
        real first, second;
        begin
            first = H_ODD * R_ODD * switch_current(supply) / 2.0 * odd_pulses(1);
            // square wave of +-R_EVEN I / 4 with a period of 16 samples
            second = H_EVEN * R_EVEN * switch_current(supply) / 4.0 * 8.0 / N / $sin(PI / 16.0);
            hand_h2_dbc = 20.0 * $log10(second / first);
        end
    endfunction

    function automatic real hand_pdc_w(input real supply);
        hand_pdc_w = supply * (2.0 * switch_current(supply) / 4.0 + I_DRV)
                   + supply * supply / VDD_RUN * I_BIAS;
    endfunction

    task automatic expect_near(input string what, input real got, input real want, input real tol);
        begin
            if (got - want > tol || want - got > tol) begin
                $display("FAIL %0s: %g, expected %g within %g", what, got, want, tol);
                errors = errors + 1;
            end else begin
                $display("ok   %0s: %g (expected %g)", what, got, want);
            end
        end
    endtask

    task automatic check_point(input real supply);
        real want_dbm, want_pae;
        begin
            want_dbm = 10.0 * $log10(hand_pout_w(supply) / 1.0e-3);
            want_pae = 100.0 * (hand_pout_w(supply) - PIN_W) / hand_pdc_w(supply);
            expect_near($sformatf("Pout at %g V (dBm)", supply), pout_dbm, want_dbm, POUT_TOL_DB);
            expect_near($sformatf("PAE at %g V (%%)", supply), pae_pct, want_pae, PAE_TOL_PCT);
            expect_near($sformatf("PDC at %g V (mW)", supply), pdc_mw, 1.0e3 * hand_pdc_w(supply), 0.001 * pdc_mw);
            expect_near("second harmonic (dBc)", h2_dbc, hand_h2_dbc(supply), 0.05);
            expect_near("third harmonic (dBc)", h3_dbc, 20.0 * $log10(odd_pulses(3) / odd_pulses(1)), 0.05);
        end
    endtask

    `include "pa_model_mid_check.svh"

    initial begin
        vdd = 1.8;
        mid_vdd = 1.8;
        temp = 27.0;
        freq = 2.44e9;
        pd = 1'b1;
        #1000;
        pd = 1'b0;
        @(posedge on);
        check_point(1.8);
        #1;
        check_mid_network;

        vdd = 1.7;
        #10;
        check_point(1.7);

        if (errors == 0) $display("PASS pa_model_diff_tb");
        else $display("FAIL pa_model_diff_tb: %0d errors", errors);
        $finish;
    end

endmodule
