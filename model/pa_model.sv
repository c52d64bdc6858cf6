// Behavioural model of pipcasc: the cascode switch drain solved against its measured network.
`timescale 1ps/1fs

module pa_model #(
    parameter string PARAMS = "pa_model.params"
) (
    input  logic pd,
    input  real  vdd,        // V
    input  real  temp,       // C
    input  real  freq,       // Hz
    input  logic [1:0] mode, // power code, 11 full power
    output real  pout_dbm,
    output real  pae_pct,
    output real  pdc_mw,
    output real  h2_dbc,
    output real  h3_dbc,
    output logic on          // carrier at its settled level
);

    // SIZES
    localparam int N = 32;               // samples of one carrier period
    localparam int M = 2 * N;            // drain and MID samples
    localparam int STORE = 60000;        // every table in one memory
    localparam int NAMES = 64;
    localparam real PI = 3.14159265358979;
    localparam real LOAD_OHM = 50.0;
    localparam real PIN_W = 1.0e-3;      // 0 dBm available from each source
    localparam real POUT_OFF_DBM = -200.0;
    localparam real STEP_LIMIT_V = 0.3;  // Newton step clamp
    localparam real CONVERGED_V = 1.0e-7;
    localparam int MAX_ITERATIONS = 200;
    localparam real MID_ROW_OHM = 100.0; // scales the MID equations to volts

    // PARAMETER STORE
    // Each name is a scalar, a grid (count, start, step) or an array at an offset in store.
    real store [0:STORE-1];
    integer used = 0;
    reg [8*24:1] names [0:NAMES-1];
    integer kinds [0:NAMES-1];           // 1 scalar, 2 grid, 3 array
    integer offsets [0:NAMES-1];
    integer counts [0:NAMES-1];
    real starts [0:NAMES-1];
    real steps [0:NAMES-1];
    integer known = 0;
    integer halves = 1;                  // 2 in the differential mode

    function automatic integer find(input reg [8*24:1] name);
        integer i, slot;
        begin
            slot = -1;
            for (i = 0; i < known; i = i + 1)
                if (names[i] == name) slot = i;
            find = slot;
        end
    endfunction

    function automatic integer need(input reg [8*24:1] name, input integer kind);
        integer slot;
        begin
            slot = find(name);
            if (slot < 0) $fatal(1, "pa_model: %0s has no %0s", PARAMS, name);
            if (kinds[slot] != kind) $fatal(1, "pa_model: %0s in %0s is of the wrong kind", name, PARAMS);
            need = slot;
        end
    endfunction

    function automatic real scalar(input reg [8*24:1] name);
        scalar = store[offsets[need(name, 1)]];
    endfunction

    // LOADING
    task automatic load;
        integer fd, got, i, slot, count;
        reg [8*24:1] word, name;
        real value, start, step;
        begin
            fd = $fopen(PARAMS, "r");
            if (fd == 0) $fatal(1, "pa_model: cannot open %0s", PARAMS);
            got = $fscanf(fd, "%s", word);
            if (got != 1 || word != "pipcasc_model") $fatal(1, "pa_model: %0s is not a parameter file", PARAMS);
            forever begin
                got = $fscanf(fd, "%s", word);
                if (got != 1) $fatal(1, "pa_model: %0s ends without its end line", PARAMS);
                if (word == "end") break;
                got = $fscanf(fd, "%s", name);
                if (got != 1) $fatal(1, "pa_model: %0s: %0s without a name", PARAMS, word);
                if (find(name) >= 0) $fatal(1, "pa_model: %0s given twice in %0s", name, PARAMS);
                if (known == NAMES) $fatal(1, "pa_model: too many names in %0s", PARAMS);
                slot = known;
                names[slot] = name;
                known = known + 1;
                if (word == "scalar") begin
                    got = $fscanf(fd, "%f", value);
                    if (got != 1) $fatal(1, "pa_model: scalar %0s has no number", name);
                    kinds[slot] = 1;
                    count = 1;
                end else if (word == "grid") begin
                    got = $fscanf(fd, "%d %f %f", count, start, step);
                    if (got != 3 || count < 2 || step <= 0.0) $fatal(1, "pa_model: grid %0s is garbled", name);
                    kinds[slot] = 2;
                    starts[slot] = start;
                    steps[slot] = step;
                end else if (word == "array") begin
                    got = $fscanf(fd, "%d", count);
                    if (got != 1 || count < 1) $fatal(1, "pa_model: array %0s has no count", name);
                    kinds[slot] = 3;
                end else begin
                    $fatal(1, "pa_model: unknown line %0s in %0s", word, PARAMS);
                end
                counts[slot] = count;
                offsets[slot] = used;
                if (kinds[slot] == 1) begin
                    store[used] = value;
                    used = used + 1;
                end else if (kinds[slot] == 3) begin
                    if (used + count > STORE) $fatal(1, "pa_model: %0s overflows the store", name);
                    for (i = 0; i < count; i = i + 1) begin
                        got = $fscanf(fd, "%f", value);
                        if (got != 1) $fatal(1, "pa_model: array %0s ends after %0d of %0d values", name, i, count);
                        if (value != value) $fatal(1, "pa_model: array %0s holds a NaN", name);
                        store[used + i] = value;
                    end
                    used = used + count;
                end
            end
            $fclose(fd);
            halves = 1;
            if (find("halves") >= 0) begin
                if (scalar("halves") == 2.0) halves = 2;
                else if (scalar("halves") != 1.0) $fatal(1, "pa_model: halves in %0s is neither 1 nor 2", PARAMS);
            end
            check_sizes;
        end
    endtask

    // Every table must match its grids, so that a short or long file fails here.
    task automatic check_sizes;
        real present;
        begin
            same("i1", counts[need("vg1", 2)] * counts[need("mid1", 2)]);
            same("i2", counts[need("supply", 2)] * counts[need("mid2", 2)] * counts[need("drain", 2)]);
            same("ion1", counts[need("temp", 2)]);
            same("ion2", counts[need("temp", 2)]);
            same("cdrain", counts[need("vdrain", 2)]);
            same("cmid", counts[need("vmid", 2)]);
            same("cgate", counts[need("vgate", 2)]);
            if (halves == 1) begin
                same("ydd_re", counts[need("freq", 2)]);
                same("ydd_im", counts[need("freq", 2)]);
                same("ydg_re", counts[need("freq", 2)]);
                same("ydg_im", counts[need("freq", 2)]);
                same("hd_re", counts[need("freq", 2)]);
                same("hd_im", counts[need("freq", 2)]);
                same("hg_re", counts[need("freq", 2)]);
                same("hg_im", counts[need("freq", 2)]);
                same("ymid_re", counts[need("freq", 2)]);
                same("ymid_im", counts[need("freq", 2)]);
            end else begin
                same("ydd_odd_re", counts[need("freq", 2)]);
                same("ydd_odd_im", counts[need("freq", 2)]);
                same("ydd_even_re", counts[need("freq", 2)]);
                same("ydd_even_im", counts[need("freq", 2)]);
                same("ydg_odd_re", counts[need("freq", 2)]);
                same("ydg_odd_im", counts[need("freq", 2)]);
                same("ydg_even_re", counts[need("freq", 2)]);
                same("ydg_even_im", counts[need("freq", 2)]);
                same("hd_odd_re", counts[need("freq", 2)]);
                same("hd_odd_im", counts[need("freq", 2)]);
                same("hd_even_re", counts[need("freq", 2)]);
                same("hd_even_im", counts[need("freq", 2)]);
                same("hg_odd_re", counts[need("freq", 2)]);
                same("hg_odd_im", counts[need("freq", 2)]);
                same("hg_even_re", counts[need("freq", 2)]);
                same("hg_even_im", counts[need("freq", 2)]);
                same("ymid_odd_re", counts[need("freq", 2)]);
                same("ymid_odd_im", counts[need("freq", 2)]);
                same("ymid_even_re", counts[need("freq", 2)]);
                same("ymid_even_im", counts[need("freq", 2)]);
            end
            same("g1", N);
            code_sizes("i2_10", "g1_10", "i_drv_10", "i_bias_10");
            code_sizes("i2_01", "g1_01", "i_drv_01", "i_bias_01");
            code_sizes("i2_00", "g1_00", "i_drv_00", "i_bias_00");
            same("gain", counts[need("band", 2)]);
            present = scalar("feed_ohm") + scalar("ccross") + scalar("drive_freq")
                    + scalar("vdd_run") + scalar("temp_run") + scalar("i_drv")
                    + scalar("i_bias") + scalar("i_pd") + scalar("wake_ns")
                    + scalar("gmid_dc");
        end
    endtask

    // A low code's tables are optional, but complete when present.
    task automatic code_sizes(input reg [8*24:1] i2, input reg [8*24:1] g1,
                              input reg [8*24:1] drv, input reg [8*24:1] bias);
        real present;
        begin
            if (find(i2) >= 0 || find(g1) >= 0 || find(drv) >= 0 || find(bias) >= 0) begin
                same(i2, counts[need("supply", 2)] * counts[need("mid2", 2)] * counts[need("drain", 2)]);
                same(g1, N);
                present = scalar(drv) + scalar(bias);
            end
        end
    endtask

    // CODE
    // Tables and currents of the power code: VC2 moves M2's table, the drive the gate wave.
    reg [8*24:1] i2_name, g1_name, drv_name, bias_name;

    task automatic select_code;
        case (mode)
            2'b11: begin i2_name = "i2"; g1_name = "g1"; drv_name = "i_drv"; bias_name = "i_bias"; end
            2'b10: begin i2_name = "i2_10"; g1_name = "g1_10"; drv_name = "i_drv_10"; bias_name = "i_bias_10"; end
            2'b01: begin i2_name = "i2_01"; g1_name = "g1_01"; drv_name = "i_drv_01"; bias_name = "i_bias_01"; end
            2'b00: begin i2_name = "i2_00"; g1_name = "g1_00"; drv_name = "i_drv_00"; bias_name = "i_bias_00"; end
            default: $fatal(1, "pa_model: mode %b is not a code", mode);
        endcase
    endtask

    task automatic same(input reg [8*24:1] name, input integer count);
        integer slot;
        begin
            slot = need(name, 3);
            if (counts[slot] != count)
                $fatal(1, "pa_model: %0s has %0d values, its grids want %0d", name, counts[slot], count);
        end
    endtask

    // INTERPOLATION
    // Linear on uniform grids, continued with the edge slope outside them.
    real where_t;
    integer where_i;
    integer dummy_index;

    function automatic integer locate(input integer grid, input real x);
        real u;
        integer i;
        begin
            u = (x - starts[grid]) / steps[grid];
            i = $floor(u);
            if (i < 0) i = 0;
            if (i > counts[grid] - 2) i = counts[grid] - 2;
            where_t = u - i;
            where_i = i;
            locate = i;
        end
    endfunction

    function automatic real curve(input reg [8*24:1] grid_name, input reg [8*24:1] name, input real x);
        integer grid, base;
        begin
            grid = need(grid_name, 2);
            base = offsets[need(name, 3)];
            dummy_index = (locate(grid, x));
            curve = store[base + where_i] + where_t * (store[base + where_i + 1] - store[base + where_i]);
        end
    endfunction

    // integral of a curve from the grid start to x, for the charge of a capacitance
    function automatic real charge(input reg [8*24:1] grid_name, input reg [8*24:1] name, input real x);
        integer grid, base, i;
        real sum, c0, c1;
        begin
            grid = need(grid_name, 2);
            base = offsets[need(name, 3)];
            dummy_index = (locate(grid, x));
            sum = 0.0;
            for (i = 0; i < where_i; i = i + 1)
                sum = sum + 0.5 * (store[base + i] + store[base + i + 1]) * steps[grid];
            c0 = store[base + where_i];
            c1 = store[base + where_i + 1];
            charge = sum + steps[grid] * where_t * (c0 + 0.5 * where_t * (c1 - c0));
        end
    endfunction

    // table value and slopes: outer coordinate y, inner x, at offset base + block
    real bi_value, bi_dx, bi_dy;

    task automatic bilinear(input integer base, input integer ygrid, input integer xgrid,
                            input real y, input real x);
        integer iy, ix, nx;
        real ty, tx, a, b, c, d;
        begin
            nx = counts[xgrid];
            dummy_index = (locate(ygrid, y));
            iy = where_i;
            ty = where_t;
            dummy_index = (locate(xgrid, x));
            ix = where_i;
            tx = where_t;
            a = store[base + iy * nx + ix];
            b = store[base + iy * nx + ix + 1];
            c = store[base + (iy + 1) * nx + ix];
            d = store[base + (iy + 1) * nx + ix + 1];
            bi_value = (1.0 - ty) * ((1.0 - tx) * a + tx * b) + ty * ((1.0 - tx) * c + tx * d);
            bi_dx = ((1.0 - ty) * (b - a) + ty * (d - c)) / steps[xgrid];
            bi_dy = ((1.0 - tx) * (c - a) + tx * (d - b)) / steps[ygrid];
        end
    endtask

    // complex value of a network response at frequency f
    real net_re, net_im;

    task automatic network(input reg [8*24:1] re_name, input reg [8*24:1] im_name, input real f);
        begin
            net_re = curve("freq", re_name, f);
            net_im = curve("freq", im_name, f);
        end
    endtask

    // RESPONSE AT A HARMONIC
    // Two halves in antiphase: the odd harmonics of a half are differential and the even ones
    // common mode, so each parity has its own measured response.
    localparam int DRAIN_ADMITTANCE = 0;
    localparam int GATE_ADMITTANCE = 1;
    localparam int DRAIN_TRANSFER = 2;
    localparam int GATE_TRANSFER = 3;
    localparam int MID_ADMITTANCE = 4;
    task automatic response(input integer which, input integer k, input real f);
        begin
            if (halves == 1) begin
                case (which)
                    DRAIN_ADMITTANCE: network("ydd_re", "ydd_im", f);
                    GATE_ADMITTANCE: network("ydg_re", "ydg_im", f);
                    DRAIN_TRANSFER: network("hd_re", "hd_im", f);
                    MID_ADMITTANCE: network("ymid_re", "ymid_im", f);
                    default: network("hg_re", "hg_im", f);
                endcase
            end else if (k % 2 == 1) begin
                case (which)
                    DRAIN_ADMITTANCE: network("ydd_odd_re", "ydd_odd_im", f);
                    GATE_ADMITTANCE: network("ydg_odd_re", "ydg_odd_im", f);
                    DRAIN_TRANSFER: network("hd_odd_re", "hd_odd_im", f);
                    MID_ADMITTANCE: network("ymid_odd_re", "ymid_odd_im", f);
                    default: network("hg_odd_re", "hg_odd_im", f);
                endcase
            end else begin
                case (which)
                    DRAIN_ADMITTANCE: network("ydd_even_re", "ydd_even_im", f);
                    GATE_ADMITTANCE: network("ydg_even_re", "ydg_even_im", f);
                    DRAIN_TRANSFER: network("hd_even_re", "hd_even_im", f);
                    MID_ADMITTANCE: network("ymid_even_re", "ymid_even_im", f);
                    default: network("hg_even_re", "hg_even_im", f);
                endcase
            end
        end
    endtask

    // SWITCH CURRENTS
    // M1 from its gate and MID, M2 from D and MID at the supply, both scaled with temperature
    real i1, di1_mid, i2, di2_drain, di2_mid;
    real ratio1, ratio2;

    task automatic switch_currents(input real gate, input real drain, input real mid, input real supply);
        integer sgrid, block, nblock, lower;
        real ts, lo_value, lo_dx, lo_dy;
        begin
            bilinear(offsets[need("i1", 3)], need("vg1", 2), need("mid1", 2), gate, mid);
            i1 = ratio1 * bi_value;
            di1_mid = ratio1 * bi_dx;

            sgrid = need("supply", 2);
            nblock = counts[need("mid2", 2)] * counts[need("drain", 2)];
            dummy_index = (locate(sgrid, supply));
            lower = where_i;
            ts = where_t;
            block = offsets[need(i2_name, 3)] + lower * nblock;
            bilinear(block, need("mid2", 2), need("drain", 2), mid, drain);
            lo_value = bi_value;
            lo_dx = bi_dx;
            lo_dy = bi_dy;
            bilinear(block + nblock, need("mid2", 2), need("drain", 2), mid, drain);
            i2 = ratio2 * (lo_value + ts * (bi_value - lo_value));
            di2_drain = ratio2 * (lo_dx + ts * (bi_dx - lo_dx));
            di2_mid = ratio2 * (lo_dy + ts * (bi_dy - lo_dy));
        end
    endtask

    // HARMONIC BALANCE
    // Unknowns are N samples each of D and MID. The networks act through circulant kernels
    // built from their measured responses at each harmonic: the drain network on the core's
    // current through its impedance, the MID network on MID through its admittance.
    real kern_z [0:N-1];       // impedance at the drain
    real kern_zs [0:N-1];      // impedance times j k omega (charge into volts)
    real kern_s [0:N-1];       // j k omega alone
    real kern_ym [0:N-1];      // admittance from MID to ground
    real gate_wave [0:N-1];
    real feedback [0:N-1];     // drain voltage driven by the switch gate through the network
    real x [0:M-1];
    real f_vec [0:M-1];
    real jac [0:M*M-1];
    real step_vec [0:M-1];
    real cur1 [0:N-1];
    real cur2 [0:N-1];
    real d2d [0:N-1];
    real d2m [0:N-1];
    real d1m [0:N-1];
    real cdv [0:N-1];
    real cmv [0:N-1];
    real qd [0:N-1];
    real qm [0:N-1];
    integer iterations;

    // kernel[m] = (1/N) sum over k of X_k e^{j 2 pi k m / N}, with X_-k = conj(X_k)
    task automatic kernel_term(input integer k, input real re, input real im, input integer which);
        integer m;
        real phase, weight, value;
        begin
            weight = (k == 0 || k == N / 2) ? 1.0 : 2.0;
            for (m = 0; m < N; m = m + 1) begin
                phase = 2.0 * PI * k * m / N;
                value = weight * (re * $cos(phase) - im * $sin(phase)) / N;
                if (which == 0) kern_z[m] = kern_z[m] + value;
                else if (which == 1) kern_zs[m] = kern_zs[m] + value;
                else if (which == 2) kern_s[m] = kern_s[m] + value;
                else if (which == 3) feedback[m] = feedback[m] + value;
                else kern_ym[m] = kern_ym[m] + value;
            end
        end
    endtask

    // phasor (peak) of harmonic k of N samples
    real ph_re, ph_im;

    task automatic phasor(input integer k, input integer which);
        integer n;
        real phase, value;
        begin
            ph_re = 0.0;
            ph_im = 0.0;
            for (n = 0; n < N; n = n + 1) begin
                value = (which == 0) ? x[n] : gate_wave[n];
                phase = 2.0 * PI * k * n / N;
                ph_re = ph_re + 2.0 * value * $cos(phase) / N;
                ph_im = ph_im - 2.0 * value * $sin(phase) / N;
            end
        end
    endtask

    task automatic build(input real f);
        integer k, n;
        real gain, mean, w, y_re, y_im, mag, z_re, z_im, g_re, g_im, t_re, t_im;
        begin
            gain = curve("band", "gain", f) / curve("band", "gain", scalar("drive_freq"));
            mean = 0.0;
            for (n = 0; n < N; n = n + 1) mean = mean + store[offsets[need(g1_name, 3)] + n] / N;
            for (n = 0; n < N; n = n + 1)
                gate_wave[n] = mean + gain * (store[offsets[need(g1_name, 3)] + n] - mean);

            for (n = 0; n < N; n = n + 1) begin
                kern_z[n] = 0.0;
                kern_zs[n] = 0.0;
                kern_s[n] = 0.0;
                kern_ym[n] = 0.0;
                feedback[n] = 0.0;
            end
            kernel_term(0, scalar("feed_ohm"), 0.0, 0);
            kernel_term(0, scalar("gmid_dc"), 0.0, 4);
            for (k = 1; k <= N / 2; k = k + 1) begin
                response(DRAIN_ADMITTANCE, k, k * f);
                mag = net_re * net_re + net_im * net_im;
                z_re = net_re / mag;
                z_im = -net_im / mag;
                if (k == N / 2) z_im = 0.0;
                kernel_term(k, z_re, z_im, 0);
                if (k < N / 2) begin
                    w = 2.0 * PI * k * f;
                    kernel_term(k, -w * z_im, w * z_re, 1);
                    kernel_term(k, 0.0, w, 2);
                    // -Z * Ydg * Vg
                    response(GATE_ADMITTANCE, k, k * f);
                    phasor(k, 1);
                    g_re = net_re * ph_re - net_im * ph_im;
                    g_im = net_re * ph_im + net_im * ph_re;
                    t_re = -(z_re * g_re - z_im * g_im) * N / 2.0;
                    t_im = -(z_re * g_im + z_im * g_re) * N / 2.0;
                    kernel_term(k, t_re, t_im, 3);
                end
                response(MID_ADMITTANCE, k, k * f);
                if (k == N / 2) net_im = 0.0;
                kernel_term(k, net_re, net_im, 4);
            end
        end
    endtask

    task automatic residual(input real supply);
        integer n, m, j;
        real coupling, sum_z, sum_zs, sum_s, sum_y;
        begin
            coupling = scalar("ccross");
            for (n = 0; n < N; n = n + 1) begin
                switch_currents(gate_wave[n], x[n], x[N + n], supply);
                cur1[n] = i1;
                cur2[n] = i2;
                d1m[n] = di1_mid;
                d2d[n] = di2_drain;
                d2m[n] = di2_mid;
                qd[n] = charge("vdrain", "cdrain", x[n]) + coupling * (x[n] - x[N + n]);
                // M1's gate drives charge into MID through its gate-drain capacitance
                qm[n] = charge("vmid", "cmid", x[N + n]) + coupling * (x[N + n] - x[n])
                        - charge("vgate", "cgate", gate_wave[n]);
                cdv[n] = curve("vdrain", "cdrain", x[n]);
                cmv[n] = curve("vmid", "cmid", x[N + n]);
            end
            for (n = 0; n < N; n = n + 1) begin
                sum_z = 0.0;
                sum_zs = 0.0;
                sum_s = 0.0;
                sum_y = 0.0;
                for (m = 0; m < N; m = m + 1) begin
                    j = (n - m + N) % N;
                    sum_z = sum_z + kern_z[j] * cur2[m];
                    sum_zs = sum_zs + kern_zs[j] * qd[m];
                    sum_s = sum_s + kern_s[j] * qm[m];
                    sum_y = sum_y + kern_ym[j] * x[N + m];
                end
                // drain voltage, and the current balance at MID
                f_vec[n] = x[n] - supply + sum_z + sum_zs - feedback[n];
                f_vec[N + n] = MID_ROW_OHM * (cur1[n] - cur2[n] + sum_s + sum_y);
            end
            for (n = 0; n < N; n = n + 1) begin
                for (m = 0; m < N; m = m + 1) begin
                    j = (n - m + N) % N;
                    jac[n * M + m] = (n == m ? 1.0 : 0.0) + kern_z[j] * d2d[m] + kern_zs[j] * (cdv[m] + coupling);
                    jac[n * M + N + m] = kern_z[j] * d2m[m] - kern_zs[j] * coupling;
                    jac[(N + n) * M + m] = MID_ROW_OHM * ((n == m ? -d2d[n] : 0.0) - kern_s[j] * coupling);
                    jac[(N + n) * M + N + m] = MID_ROW_OHM * ((n == m ? d1m[n] - d2m[n] : 0.0)
                                                              + kern_s[j] * (cmv[m] + coupling)
                                                              + kern_ym[j]);
                end
            end
        end
    endtask

    // Gaussian elimination with partial pivoting: jac * step_vec = -f_vec
    task automatic solve_step;
        integer r, c, k, pivot;
        real best, factor, swap;
        begin
            for (r = 0; r < M; r = r + 1) step_vec[r] = -f_vec[r];
            for (k = 0; k < M; k = k + 1) begin
                pivot = k;
                best = (jac[k * M + k] < 0.0) ? -jac[k * M + k] : jac[k * M + k];
                for (r = k + 1; r < M; r = r + 1)
                    if ((jac[r * M + k] < 0.0 ? -jac[r * M + k] : jac[r * M + k]) > best) begin
                        best = (jac[r * M + k] < 0.0) ? -jac[r * M + k] : jac[r * M + k];
                        pivot = r;
                    end
                if (best < 1.0e-30) $fatal(1, "pa_model: singular Jacobian");
                if (pivot != k) begin
                    for (c = 0; c < M; c = c + 1) begin
                        swap = jac[k * M + c];
                        jac[k * M + c] = jac[pivot * M + c];
                        jac[pivot * M + c] = swap;
                    end
                    swap = step_vec[k];
                    step_vec[k] = step_vec[pivot];
                    step_vec[pivot] = swap;
                end
                for (r = k + 1; r < M; r = r + 1) begin
                    factor = jac[r * M + k] / jac[k * M + k];
                    if (factor != 0.0) begin
                        for (c = k; c < M; c = c + 1)
                            jac[r * M + c] = jac[r * M + c] - factor * jac[k * M + c];
                        step_vec[r] = step_vec[r] - factor * step_vec[k];
                    end
                end
            end
            for (r = M - 1; r >= 0; r = r - 1) begin
                for (c = r + 1; c < M; c = c + 1)
                    step_vec[r] = step_vec[r] - jac[r * M + c] * step_vec[c];
                step_vec[r] = step_vec[r] / jac[r * M + r];
            end
        end
    endtask

    // EVALUATION
    real drain_peak_v, drain_dc_v, iout_a;

    task automatic evaluate(input real supply, input real celsius, input real f);
        integer n, k;
        real largest, pout_w, vout_re, vout_im, h_re, h_im, harmonic_w, pdc_w, t_run;
        begin
            select_code;
            t_run = scalar("temp_run");
            ratio1 = curve("temp", "ion1", celsius) / curve("temp", "ion1", t_run);
            ratio2 = curve("temp", "ion2", celsius) / curve("temp", "ion2", t_run);
            build(f);

            for (n = 0; n < N; n = n + 1) begin
                x[n] = supply;
                x[N + n] = 0.5;
            end
            iterations = 0;
            largest = 1.0;
            while (largest > CONVERGED_V) begin
                if (iterations == MAX_ITERATIONS)
                    $fatal(1, "pa_model: no convergence at %g V, %g C, %g Hz", supply, celsius, f);
                residual(supply);
                solve_step;
                largest = 0.0;
                for (n = 0; n < M; n = n + 1) begin
                    if (step_vec[n] > STEP_LIMIT_V) step_vec[n] = STEP_LIMIT_V;
                    if (step_vec[n] < -STEP_LIMIT_V) step_vec[n] = -STEP_LIMIT_V;
                    x[n] = x[n] + step_vec[n];
                    if ((step_vec[n] < 0.0 ? -step_vec[n] : step_vec[n]) > largest)
                        largest = (step_vec[n] < 0.0) ? -step_vec[n] : step_vec[n];
                end
                iterations = iterations + 1;
            end
            residual(supply);

            // output: each harmonic of D and of the gate through the network to RFOUT
            for (k = 1; k <= 3; k = k + 1) begin
                phasor(k, 0);
                response(DRAIN_TRANSFER, k, k * f);
                vout_re = net_re * ph_re - net_im * ph_im;
                vout_im = net_re * ph_im + net_im * ph_re;
                phasor(k, 1);
                response(GATE_TRANSFER, k, k * f);
                vout_re = vout_re + net_re * ph_re - net_im * ph_im;
                vout_im = vout_im + net_re * ph_im + net_im * ph_re;
                harmonic_w = (vout_re * vout_re + vout_im * vout_im) / (2.0 * LOAD_OHM);
                if (k == 1) pout_w = harmonic_w;
                else if (k == 2) h2_dbc = 10.0 * $log10(harmonic_w / pout_w);
                else h3_dbc = 10.0 * $log10(harmonic_w / pout_w);
            end

            // DC power: output stages from the solution, drivers as measured, bias with the supply
            // The supply feeds M2, which also carries any DC that the MID network returns.
            iout_a = 0.0;
            drain_dc_v = 0.0;
            drain_peak_v = x[0];
            for (n = 0; n < N; n = n + 1) begin
                iout_a = iout_a + cur2[n] / N;
                drain_dc_v = drain_dc_v + x[n] / N;
                if (x[n] > drain_peak_v) drain_peak_v = x[n];
            end
            pdc_w = supply * (halves * iout_a + scalar(drv_name))
                  + supply * supply / scalar("vdd_run") * scalar(bias_name);
            pout_dbm = 10.0 * $log10(pout_w / 1.0e-3);
            pdc_mw = pdc_w * 1.0e3;
            pae_pct = 100.0 * (pout_w - halves * PIN_W) / pdc_w;
        end
    endtask

    // TIMING
    // PD asserted: no carrier and the power-down current. Released: the carrier appears
    // after the wake-up time measured on transistors, unless PD returns first.
    integer release_count = 0;
    integer woken = 0;
    real wake_ps;
    logic loaded = 1'b0;

    initial begin
        on = 1'b0;
        pout_dbm = POUT_OFF_DBM;
        pae_pct = 0.0;
        pdc_mw = 0.0;
        h2_dbc = 0.0;
        h3_dbc = 0.0;
        load;
        wake_ps = scalar("wake_ns") * 1.0e3;
        loaded = 1'b1;
    end

    always @(pd) begin
        wait (loaded);
        release_count = release_count + 1;
        on = 1'b0;
        pout_dbm = POUT_OFF_DBM;
        pae_pct = 0.0;
        h2_dbc = 0.0;
        h3_dbc = 0.0;
        pdc_mw = (pd === 1'b1) ? vdd * scalar("i_pd") * 1.0e3 : 0.0;
        if (pd === 1'b0) woken <= #(wake_ps) release_count;
    end

    always @(woken) begin
        if (pd === 1'b0 && woken == release_count) begin
            evaluate(vdd, temp, freq);
            on = 1'b1;
        end
    end

    always @(vdd or temp or freq or mode) begin
        wait (loaded);
        if (on) evaluate(vdd, temp, freq);
        else if (pd === 1'b1) pdc_mw = vdd * scalar("i_pd") * 1.0e3;
    end

endmodule
