// Self-checking testbench of the pipcasc model on a parameter set with a known answer.
`timescale 1ps/1fs

module pa_model_tb;

    // KNOWN ANSWER
    // model_known.params holds a switch that conducts G = 10 S (M1) in series with 1000 S
    // (M2) for exactly half of each period, negligible capacitance, a feed with no DC
    // resistance and a flat 50 ohm load that is RFOUT itself. The drain is then a square
    // wave: off, v_off = VDD / (1 - a) with a = 0.5 R G / (1 + R G); on, v_on = v_off / (1 + R G).
    localparam real G_SERIES = 10.0 * 1000.0 / 1010.0;
    localparam real R_LOAD = 50.0;
    localparam real PI = 3.14159265358979;
    localparam real I_DRV = 2.0e-3;
    localparam real I_BIAS = 0.5e-3;
    localparam real VDD_RUN = 1.8;
    localparam real I_PD = 5.0e-6;
    localparam real WAKE_PS = 40000.0;
    localparam real POUT_TOL_DB = 0.05;
    localparam real PAE_TOL_PCT = 0.5;

    // MID NETWORK
    // model_mid_cap.params is the known set with 1 pF more in MID's own capacitance, and
    // model_mid_net.params the known set with the same 1 pF as the MID network, an admittance
    // j omega C that is open at DC. Both must give the same answer, and the capacitance must
    // move Pout by more than 1 dB, so that the comparison is not between two open networks.
    localparam real SAME_TOL = 1.0e-6;
    localparam real MID_EFFECT_DB = 1.0;

    logic pd;
    real vdd, temp, freq;
    real pout_dbm, pae_pct, pdc_mw, h2_dbc, h3_dbc;
    logic on;
    integer errors = 0;
    real released;
    real mid_vdd;
    real cap_pout_dbm, cap_pae_pct, cap_pdc_mw, cap_h2_dbc, cap_h3_dbc;
    real net_pout_dbm, net_pae_pct, net_pdc_mw, net_h2_dbc, net_h3_dbc;
    logic cap_on, net_on;

    pa_model #(.PARAMS("model_known.params")) dut (
        .pd(pd), .vdd(vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(pout_dbm), .pae_pct(pae_pct), .pdc_mw(pdc_mw),
        .h2_dbc(h2_dbc), .h3_dbc(h3_dbc), .on(on)
    );

    pa_model #(.PARAMS("model_mid_cap.params")) dut_cap (
        .pd(pd), .vdd(mid_vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(cap_pout_dbm), .pae_pct(cap_pae_pct), .pdc_mw(cap_pdc_mw),
        .h2_dbc(cap_h2_dbc), .h3_dbc(cap_h3_dbc), .on(cap_on)
    );

    pa_model #(.PARAMS("model_mid_net.params")) dut_net (
        .pd(pd), .vdd(mid_vdd), .temp(temp), .freq(freq), .mode(2'b11),
        .pout_dbm(net_pout_dbm), .pae_pct(net_pae_pct), .pdc_mw(net_pdc_mw),
        .h2_dbc(net_h2_dbc), .h3_dbc(net_h3_dbc), .on(net_on)
    );

    function automatic real hand_pout_w(input real supply);
        real a, v_off, v_on, v1;
        begin
            a = 0.5 * R_LOAD * G_SERIES / (1.0 + R_LOAD * G_SERIES);
            v_off = supply / (1.0 - a);
            v_on = v_off / (1.0 + R_LOAD * G_SERIES);
            v1 = 2.0 / PI * (v_off - v_on);
            hand_pout_w = v1 * v1 / (2.0 * R_LOAD);
        end
    endfunction

    function automatic real hand_pdc_w(input real supply);
        real a, v_off, v_on;
        begin
            a = 0.5 * R_LOAD * G_SERIES / (1.0 + R_LOAD * G_SERIES);
            v_off = supply / (1.0 - a);
            v_on = v_off / (1.0 + R_LOAD * G_SERIES);
            hand_pdc_w = supply * (0.5 * G_SERIES * v_on + I_DRV) + supply * supply / VDD_RUN * I_BIAS;
        end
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
            want_pae = 100.0 * (hand_pout_w(supply) - 1.0e-3) / hand_pdc_w(supply);
            expect_near($sformatf("Pout at %g V (dBm)", supply), pout_dbm, want_dbm, POUT_TOL_DB);
            expect_near($sformatf("PAE at %g V (%%)", supply), pae_pct, want_pae, PAE_TOL_PCT);
            expect_near($sformatf("PDC at %g V (mW)", supply), pdc_mw, 1.0e3 * hand_pdc_w(supply), 0.01 * pdc_mw);
            // a square wave's third harmonic is a third of its fundamental
            expect_near("third harmonic (dBc)", h3_dbc, 20.0 * $log10(1.0 / 3.0), 0.2);
        end
    endtask

    `include "pa_model_mid_check.svh"

    initial begin
        vdd = 1.8;
        mid_vdd = 1.8;
        temp = 27.0;
        freq = 2.44e9;

        // POWER-DOWN
        pd = 1'b1;
        #1000;
        if (on !== 1'b0 || pout_dbm > -100.0) begin
            $display("FAIL carrier present in power-down");
            errors = errors + 1;
        end
        expect_near("power-down supply power (mW)", pdc_mw, 1.8 * I_PD * 1.0e3, 1.0e-6);

        // RELEASE AND WAKE-UP
        pd = 1'b0;
        released = $realtime;
        #(WAKE_PS - 100.0);
        if (on !== 1'b0) begin
            $display("FAIL carrier before the wake-up time");
            errors = errors + 1;
        end
        @(posedge on);
        expect_near("wake-up (ns)", ($realtime - released) / 1.0e3, WAKE_PS / 1.0e3, 0.001);
        check_point(1.8);
        #1;
        check_mid_network;

        // SUPPLY FOLLOWED WHILE ON
        vdd = 1.7;
        #10;
        check_point(1.7);
        expect_near("Pout against supply (dB)", pout_dbm - 10.0 * $log10(hand_pout_w(1.8) / 1.0e-3),
                    20.0 * $log10(1.7 / 1.8), POUT_TOL_DB);

        // PD RETURNS DURING THE WAKE-UP
        pd = 1'b1;
        #1000;
        pd = 1'b0;
        #(WAKE_PS / 2.0);
        pd = 1'b1;
        #(WAKE_PS);
        if (on !== 1'b0) begin
            $display("FAIL a cancelled release still woke the carrier");
            errors = errors + 1;
        end

        if (errors == 0) $display("PASS pa_model_tb");
        else $display("FAIL pa_model_tb: %0d errors", errors);
        $finish;
    end

endmodule
