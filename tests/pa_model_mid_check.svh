// The MID network entered as an admittance must match the same capacitance added to MID.
    task automatic check_mid_network;
        begin
            if (cap_on !== 1'b1 || net_on !== 1'b1) begin
                $display("FAIL the MID network cases have no carrier");
                errors = errors + 1;
            end
            expect_near("MID network: Pout (dBm)", net_pout_dbm, cap_pout_dbm, SAME_TOL);
            expect_near("MID network: PAE (%)", net_pae_pct, cap_pae_pct, SAME_TOL);
            expect_near("MID network: PDC (mW)", net_pdc_mw, cap_pdc_mw, SAME_TOL);
            expect_near("MID network: second harmonic (dBc)", net_h2_dbc, cap_h2_dbc, SAME_TOL);
            expect_near("MID network: third harmonic (dBc)", net_h3_dbc, cap_h3_dbc, SAME_TOL);
            if (cap_pout_dbm - pout_dbm < MID_EFFECT_DB && pout_dbm - cap_pout_dbm < MID_EFFECT_DB) begin
                $display("FAIL 1 pF at MID moved Pout by %g dB only", cap_pout_dbm - pout_dbm);
                errors = errors + 1;
            end
        end
    endtask
