// Runs the pipcasc model over a list of operating points and prints one line for each.
`timescale 1ps/1fs

module model_run;

    logic pd;
    logic [1:0] mode, point_mode;
    real vdd, temp, freq;
    real pout_dbm, pae_pct, pdc_mw, h2_dbc, h3_dbc;
    logic on;
    string points;
    integer fd, got, count;
    real point_vdd, point_temp, point_freq, released, limit;

    pa_model #(.PARAMS("pa_model.params")) model (
        .pd(pd), .vdd(vdd), .temp(temp), .freq(freq), .mode(mode),
        .pout_dbm(pout_dbm), .pae_pct(pae_pct), .pdc_mw(pdc_mw),
        .h2_dbc(h2_dbc), .h3_dbc(h3_dbc), .on(on)
    );

    // Each point starts from power-down, so every line also carries the wake-up time.
    initial begin
        if (!$value$plusargs("points=%s", points)) $fatal(1, "model_run: no +points file");
        fd = $fopen(points, "r");
        if (fd == 0) $fatal(1, "model_run: cannot open %0s", points);
        pd = 1'b1;
        vdd = 1.8;
        temp = 27.0;
        freq = 2.44e9;
        mode = 2'b11;
        count = 0;
        #1000;
        forever begin
            got = $fscanf(fd, "%f %f %f %b", point_vdd, point_temp, point_freq, point_mode);
            if (got <= 0 && $feof(fd)) break;
            if (got != 4) $fatal(1, "model_run: line %0d of %0s is garbled", count + 1, points);
            pd = 1'b1;
            vdd = point_vdd;
            temp = point_temp;
            freq = point_freq;
            mode = point_mode;
            #1000;
            $display("powerdown %g %g %g %b pdc_mw %.6g", vdd, temp, freq, mode, pdc_mw);
            pd = 1'b0;
            released = $realtime;
            limit = released + 1.0e6;
            while (!on && $realtime < limit) #10;
            if (!on) $fatal(1, "model_run: no carrier within 1 us of release");
            $display("point %g %g %g %b pout_dbm %.6f pae_pct %.6f pdc_mw %.6f h2_dbc %.4f h3_dbc %.4f wake_ns %.4f",
                     vdd, temp, freq, mode, pout_dbm, pae_pct, pdc_mw, h2_dbc, h3_dbc,
                     ($realtime - released) / 1.0e3);
            count = count + 1;
        end
        if (count == 0) $fatal(1, "model_run: %0s holds no point", points);
        $finish;
    end

endmodule
