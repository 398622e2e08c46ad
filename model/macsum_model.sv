// macsum_model: real-number model of the column
//
// The column as its equations (shared/architecture.md, "One cycle"):
//   bitlines:  C dV/dt = sum over fired cells of their currents, during the
//              word-line pulse t_wl; V = VDD + dv0 at CLK rise (precharge;
//              dv0 the level that a bitline shows at sense time when no row
//              fires: release of precharge and the sense amplifier's kick).
//              A fired cell whose stored node on that bitline's side is 0
//              pulls the bitline down with i_one(V); a fired cell whose node
//              there is 1 feeds it with i_zero(V) (the load of fired zero
//              cells). C is the 4 x 4 capacitance matrix of BLB_C, BL_C,
//              BLB_R, BL_R (ground and coupling capacitances).
//   history:   a write that pulls BLB_C (DC = 1) or BLB_R (DR = 1) to
//              ground swings the sense amplifier's input gates, which kick
//              the input pair's common source up; it is still settling at
//              the next compute, where the bitlines see another C and dv0.
//              The compute after such a write uses the set measured after
//              it (w1: DC = 1, w2: DR = 1, w3: both); any other compute uses
//              the set measured after a compute (w0).
//   sense:     DEC = 1 when V(INP) - V(INN) < offset, with INP = BLB_C and
//              INN = BLB_R (compute) or BL_C (read, RD = 1);
//              offset = off0 + (T - 32) * lsb + shift * (VDD - Vcm) / drop15.
// Every parameter comes from block simulations at the run's corner
// (benches/model.py writes the file); none is defaulted here.
//
// Plusargs
//   +model_params=PATH   parameter file, lines "name = value" ('#' starts a
//                        comment); a missing file, a missing name or a
//                        garbled line stops the run ($fatal)
//   +model_seed=N        mismatch draw: each cell's current factor
//                        (sigma_cell), the SA offset at code 32
//                        (sigma_offset_mv) and its common-mode shift
//                        (sigma_shift_mv); without it, nominal devices
//   +model_sa_offset_mv=X  the SA offset at code 32 and count 0 set to X mV
//                        (the logic bench's fixed offset); overrides the
//                        nominal and the drawn value, leaves the shift
//   +model_steps=N       midpoint-rule steps over the pulse (default 16; 8
//                        moves count 16 by 0.02 mV against 256)
//
// Timing (as the column): inputs change while CLK is low; at CLK rise a
// write (WR = 1) stores DC / DR into every fired row of the compute / the
// reference column, else the column decides and DEC changes one sense delay
// (1 ns) after CLK rise and holds until the next decision.
//
// Tasks for benches: set_offset_mv(mv) sets the offset at code 32 and
// count 0 (off0) to mv, until the next call or draw; draw_mismatch(seed)
// redraws the mismatch in place;
// sense(x, r, rd, code, vp, vn, off) returns the two sense inputs (V) and
// the offset for rows x and r without a clock; decide_at(x, r, rd, code,
// dec) returns DEC for them.
`timescale 1ns / 1ps

module macsum_model (
    input  logic        CLK,
    input  logic        WR,
    input  logic        DC,
    input  logic        DR,
    input  logic        RD,
    input  logic [15:0] X,
    input  logic [15:0] R,
    input  logic [5:0]  T,
    output logic        DEC
);
    localparam int ROWS = 16;
    localparam int NV_MAX = 64;
    localparam real T_SENSE = 1.0;        // CLK rise to DEC (ns)

    // stored bits (1 = Q high, the BLB side's node low)
    logic [ROWS-1:0] wc, wr_bits;

    // parameters
    real vdd, t_wl, v_step, lsb, off_nom, shift_nom, drop15;
    real sig_cell, sig_off, sig_shift;
    int  n_v;
    real i_one [NV_MAX];
    real i_zero[NV_MAX];
    // per history w (0: after a compute, 1..3: after a write that pulled BLB_C, BLB_R, both to ground)
    real cmat  [4][4][4];  // Maxwell capacitance matrix (F)
    real kmat  [4][4][4];  // its inverse
    real dv0   [4][4];     // bitline at sense time with no row fired, against VDD (V)
    int  hist;             // the history of the next compute
    // mismatch of this sample
    real fc [ROWS];        // compute cells' current factors
    real fr [ROWS];        // reference cells' current factors
    real off0, shift;
    int  steps;
    bit  off_fixed;
    real off_fixed_mv;

    // ------------------------------------------------------------ parameter file
    string p_name[$];
    real   p_value[$];

    function automatic int find(string name);
        foreach (p_name[k]) if (p_name[k] == name) return k;
        return -1;
    endfunction

    function automatic real need(string name);
        int k;
        k = find(name);
        if (k < 0) $fatal(1, "macsum_model: parameter %s missing", name);
        return p_value[k];
    endfunction

    task automatic read_params();
        string path, line, name, num;
        int fd, lineno, eq;
        real value;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "macsum_model: no +model_params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "macsum_model: cannot open %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin line = line.substr(0, k - 1); break; end
            line = trim(line);
            if (line.len() == 0) continue;
            eq = -1;
            for (int k = 0; k < line.len(); k++) if (line[k] == "=") begin eq = k; break; end
            if (eq < 1) $fatal(1, "macsum_model: %s line %0d garbled: %s", path, lineno, line);
            name = trim(line.substr(0, eq - 1));
            num  = trim(line.substr(eq + 1, line.len() - 1));
            if (!is_name(name) || !is_number(num) || $sscanf(num, "%f", value) != 1)
                $fatal(1, "macsum_model: %s line %0d garbled: %s", path, lineno, line);
            if (find(name) >= 0) $fatal(1, "macsum_model: %s line %0d repeats %s", path, lineno, name);
            p_name.push_back(name);
            p_value.push_back(value);
        end
        $fclose(fd);
    endtask

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function automatic string trim(string s);
        int a, b;
        a = 0;
        b = s.len() - 1;
        while (a <= b && is_space(s[a])) a++;
        while (b >= a && is_space(s[b])) b--;
        if (a > b) return "";
        return s.substr(a, b);
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_name(string s);
        if (s.len() == 0 || is_digit(s[0])) return 0;
        for (int k = 0; k < s.len(); k++)
            if (!(is_digit(s[k]) || s[k] == "_" || (s[k] >= "a" && s[k] <= "z") || (s[k] >= "A" && s[k] <= "Z")))
                return 0;
        return 1;
    endfunction

    // one decimal number, nothing else
    function automatic bit is_number(string s);
        int k, digits;
        k = 0;
        if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
        digits = 0;
        while (k < s.len() && (is_digit(s[k]) || s[k] == ".")) begin
            if (s[k] != ".") digits++;
            k++;
        end
        if (digits == 0) return 0;
        if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
            k++;
            if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
            digits = 0;
            while (k < s.len() && is_digit(s[k])) begin digits++; k++; end
            if (digits == 0) return 0;
        end
        return k == s.len();
    endfunction

    task automatic load();
        string nm;
        vdd      = need("vdd");
        t_wl     = need("t_wl_ns") * 1e-9;
        n_v      = int'(need("n_v"));
        v_step   = need("v_step");
        lsb      = need("sa_lsb_mv") * 1e-3;
        off_nom  = need("sa_offset_mv") * 1e-3;
        shift_nom = need("sa_shift_mv") * 1e-3;
        drop15   = need("sa_drop15_v");
        if (n_v < 2 || n_v > NV_MAX) $fatal(1, "macsum_model: n_v = %0d outside 2..%0d", n_v, NV_MAX);
        if (vdd <= 0 || t_wl <= 0 || v_step <= 0 || drop15 <= 0)
            $fatal(1, "macsum_model: vdd, t_wl_ns, v_step and sa_drop15_v must be positive");
        for (int k = 0; k < n_v; k++) begin
            i_one[k]  = need($sformatf("i_one_%0d", k)) * 1e-6;
            i_zero[k] = need($sformatf("i_zero_%0d", k)) * 1e-6;
        end
        // set w0 is c_ab, dv0_a_mv; sets 1..3 are c_wN_ab, dv0_wN_a_mv
        for (int w = 0; w < 4; w++) begin
            string tag;
            if (w == 0) tag = "";
            else tag = $sformatf("w%0d_", w);
            for (int a = 0; a < 4; a++)
                for (int b = 0; b < 4; b++)
                    cmat[w][a][b] = need($sformatf("c_%s%0d%0d", tag, a, b)) * 1e-15;
            for (int a = 0; a < 4; a++) dv0[w][a] = need($sformatf("dv0_%s%0d_mv", tag, a)) * 1e-3;
            invert4(w);
        end
    endtask

    // kmat[w] = inverse of cmat[w] (Gauss-Jordan with partial pivoting)
    task automatic invert4(input int w);
        real m[4][8];
        real f, t;
        int p;
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 8; b++)
                m[a][b] = b < 4 ? cmat[w][a][b] : (b - 4 == a ? 1.0 : 0.0);
        for (int c = 0; c < 4; c++) begin
            p = c;
            for (int a = c + 1; a < 4; a++) if (abs_r(m[a][c]) > abs_r(m[p][c])) p = a;
            if (abs_r(m[p][c]) < 1e-21) $fatal(1, "macsum_model: capacitance matrix is singular");
            for (int b = 0; b < 8; b++) begin t = m[c][b]; m[c][b] = m[p][b]; m[p][b] = t; end
            f = m[c][c];
            for (int b = 0; b < 8; b++) m[c][b] /= f;
            for (int a = 0; a < 4; a++) if (a != c) begin
                f = m[a][c];
                for (int b = 0; b < 8; b++) m[a][b] -= f * m[c][b];
            end
        end
        for (int a = 0; a < 4; a++) for (int b = 0; b < 4; b++) kmat[w][a][b] = m[a][b + 4];
    endtask

    function automatic real abs_r(real v);
        return v < 0 ? -v : v;
    endfunction

    // ------------------------------------------------------------ mismatch
    int unsigned rng;

    // xorshift32, then Box-Muller
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return (real'(rng) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    task automatic set_nominal();
        for (int i = 0; i < ROWS; i++) begin fc[i] = 1.0; fr[i] = 1.0; end
        off0  = off_fixed ? off_fixed_mv * 1e-3 : off_nom;
        shift = shift_nom;
    endtask

    // the offset at code 32 and count 0, for a bench that needs a known one; the shift stays
    task automatic set_offset_mv(input real mv);
        off0 = mv * 1e-3;
    endtask

    // the sigmas are read here, so a nominal run needs none
    task automatic draw_mismatch(input int unsigned seed);
        sig_cell  = need("sigma_cell");
        sig_off   = need("sigma_offset_mv") * 1e-3;
        sig_shift = need("sigma_shift_mv") * 1e-3;
        rng = seed * 32'd2654435761 + 32'd12345;
        if (rng == 0) rng = 32'd1;
        repeat (8) void'(uniform());
        for (int i = 0; i < ROWS; i++) fc[i] = 1.0 + sig_cell * gauss();
        for (int i = 0; i < ROWS; i++) fr[i] = 1.0 + sig_cell * gauss();
        off0  = off_nom + sig_off * gauss();
        shift = shift_nom + sig_shift * gauss();
        if (off_fixed) off0 = off_fixed_mv * 1e-3;
    endtask

    // ------------------------------------------------------------ cell currents
    // net current into a bitline at voltage v from `down` cells pulling it down and `up` cells feeding it; the
    // tables hold vdd - k * v_step at entry k, linear between entries, held at the ends
    function automatic real net_current(input real v, input real down, input real up);
        real x, f;
        int k;
        x = (vdd - v) / v_step;
        if (x <= 0) return -down * i_one[0] + up * i_zero[0];
        k = int'($floor(x));
        if (k >= n_v - 1) return -down * i_one[n_v - 1] + up * i_zero[n_v - 1];
        f = x - k;
        return -down * (i_one[k] + f * (i_one[k + 1] - i_one[k])) + up * (i_zero[k] + f * (i_zero[k + 1] - i_zero[k]));
    endfunction

    // ------------------------------------------------------------ bitlines at sense time
    // Node order: 0 BLB_C, 1 BL_C, 2 BLB_R, 3 BL_R, in v. For each node, the summed current factors of the
    // fired cells that pull it down (their node on this side is 0) and of those that feed it (node 1).
    real v[4];

    task automatic bitlines(input logic [15:0] x, input logic [15:0] r);
        real down[4], up[4], i_net[4], k1[4], k2[4], vm[4];
        real dt;
        for (int n = 0; n < 4; n++) begin down[n] = 0; up[n] = 0; v[n] = vdd + dv0[hist][n]; end
        for (int i = 0; i < ROWS; i++) begin
            if (x[i]) begin
                if (wc[i]) begin down[0] += fc[i]; up[1] += fc[i]; end
                else begin down[1] += fc[i]; up[0] += fc[i]; end
            end
            if (r[i]) begin
                if (wr_bits[i]) begin down[2] += fr[i]; up[3] += fr[i]; end
                else begin down[3] += fr[i]; up[2] += fr[i]; end
            end
        end
        if (x == 0 && r == 0) return;
        dt = t_wl / steps;
        // midpoint rule: dV/dt = K (-down i_one(V) + up i_zero(V))
        for (int s = 0; s < steps; s++) begin
            for (int n = 0; n < 4; n++) i_net[n] = net_current(v[n], down[n], up[n]);
            for (int a = 0; a < 4; a++) begin
                k1[a] = 0;
                for (int b = 0; b < 4; b++) k1[a] += kmat[hist][a][b] * i_net[b];
                vm[a] = v[a] + 0.5 * dt * k1[a];
            end
            for (int n = 0; n < 4; n++) i_net[n] = net_current(vm[n], down[n], up[n]);
            for (int a = 0; a < 4; a++) begin
                k2[a] = 0;
                for (int b = 0; b < 4; b++) k2[a] += kmat[hist][a][b] * i_net[b];
            end
            for (int a = 0; a < 4; a++) v[a] += dt * k2[a];
        end
    endtask

    // the sense amplifier's inputs and offset
    task automatic sense(input logic [15:0] x, input logic [15:0] r, input logic rd, input logic [5:0] code,
                         output real vp, output real vn, output real off);
        bitlines(x, r);
        vp  = v[0];
        vn  = rd ? v[1] : v[2];
        off = off0 + (real'(code) - 32.0) * lsb + shift * (vdd - 0.5 * (vp + vn)) / drop15;
    endtask

    task automatic decide_at(input logic [15:0] x, input logic [15:0] r, input logic rd, input logic [5:0] code,
                             output logic dec);
        real vp, vn, off;
        sense(x, r, rd, code, vp, vn, off);
        dec = (vp - vn) < off;
    endtask

    // ------------------------------------------------------------ the clocked column
    initial begin
        int unsigned seed;
        wc = '0;
        wr_bits = '0;
        hist = 0;
        DEC = 1'b0;
        read_params();
        load();
        if (!$value$plusargs("model_steps=%d", steps)) steps = 16;
        if (steps < 1) $fatal(1, "macsum_model: model_steps must be at least 1");
        off_fixed = $value$plusargs("model_sa_offset_mv=%f", off_fixed_mv);
        set_nominal();
        if ($value$plusargs("model_seed=%d", seed)) draw_mismatch(seed);
    end

    always @(posedge CLK) begin
        logic d;
        if (WR) begin
            for (int i = 0; i < ROWS; i++) begin
                if (X[i]) wc[i] = DC;
                if (R[i]) wr_bits[i] = DR;
            end
            hist = int'(DC) + 2 * int'(DR);
        end else begin
            decide_at(X, R, RD, T, d);
            hist = 0;
            DEC <= #(T_SENSE) d;
        end
    end
endmodule
