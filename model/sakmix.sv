`timescale 1ps / 1fs

module sakmix_model (
  input  logic       lo,
  input  logic [3:0] phase,
  input  real        rf,
  output real        out_p,
  output real        out_n,
  output logic       strobe,
  output logic [1:0] read_index,
  output int         read_cycles
);

  localparam real SECOND_PER_UNIT = 1.0e-12;
  localparam int MAX_ORDER = 7;

  // transconductor fit, i = sum c[j][k] (vin / in_scale)^j (vx / x_scale)^k
  real coefficient [0:MAX_ORDER][0:MAX_ORDER];
  int  order_in = 1;
  int  order_x = 0;
  real in_scale = 1.0;
  real x_scale = 1.0;
  real vin_span [0:1] = '{-1.0, 1.0};
  real vx_span [0:1] = '{-1.0, 1.0};

  // sampler, path 0 is the + path (lo high), path 1 the - path
  real rp_conductance = 1.0 / 3.0e3;
  real cp = 175.0e-15;
  real ron = 100.0;
  real cr_ohm = 0.0;
  real sample_delay = 0.0;
  real ch [0:1] = '{11.2e-12, 11.2e-12};
  real cr [0:1][0:3];
  real read_gain [0:1][0:3];
  real read_memory [0:1][0:3];
  real sf_gain = 0.85;

  // state, voltages as deviations from the quiescent point
  real vy [0:1] = '{0.0, 0.0};
  real vc [0:1] = '{0.0, 0.0};
  real vp = 0.0;
  real vbus [0:1] = '{0.0, 0.0};
  int  connected = -1;
  int  active = -1;
  logic [3:0] active_phase = 4'b0000;
  logic lo_seen = 1'bx;
  int  cycles = 0;
  logic read_pending = 1'b0;
  real node [0:1] = '{11.2e-12, 11.2e-12};
  real held_rf = 0.0;
  real last_time = 0.0;
  real last_current = 0.0;
  real rise_time = -1.0;
  real lo_period = 0.0;
  logic rotation_pending = 1'b0;
  logic [3:0] pending_phase = 4'b0000;
  real rotation_time = 0.0;
  real rotation_wait = 0.0;
  event rotation_due;

  // diagnostics the testbenches read
  int outside_fit = 0;
  int phase_errors = 0;
  int substeps = 0;

  initial begin
    for (int j = 0; j <= MAX_ORDER; j++)
      for (int k = 0; k <= MAX_ORDER; k++)
        coefficient[j][k] = 0.0;
    coefficient[1][0] = 50.0e-3;
    for (int k = 0; k < 4; k++) begin
      cr[0][k] = 8.0e-12;
      cr[1][k] = 8.0e-12;
      read_gain[0][k] = 2.0;
      read_gain[1][k] = 2.0;
      read_memory[0][k] = 0.0;
      read_memory[1][k] = 0.0;
    end
    out_p = 0.0;
    out_n = 0.0;
    strobe = 1'b0;
    read_index = 2'd0;
    read_cycles = 0;
  end

  // Reads "key values" lines; every key must be given, and an unknown key or
  // a short line stops the run, since a default would hide a missing parameter.
  task automatic configure(input string path);
    // a string key fails as a case expression in Icarus 13, so the key is a vector
    reg [8*32:1] key;
    int fd, got, j, k, seen;
    real first, second;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sakmix_model: cannot open %0s", path);
    for (j = 0; j <= MAX_ORDER; j++)
      for (k = 0; k <= MAX_ORDER; k++)
        coefficient[j][k] = 0.0;
    order_in = 0;
    order_x = 0;
    seen = 0;
    while ($fscanf(fd, "%s", key) == 1) begin
      case (key)
        "in_scale": begin got = $fscanf(fd, "%g", in_scale); seen |= 1 << 0; end
        "x_scale": begin got = $fscanf(fd, "%g", x_scale); seen |= 1 << 1; end
        "c": begin
          got = $fscanf(fd, "%d %d %g", j, k, first) - 2;
          if (j < 0 || j > MAX_ORDER || k < 0 || k > MAX_ORDER)
            $fatal(1, "sakmix_model: coefficient c %0d %0d beyond order %0d", j, k, MAX_ORDER);
          coefficient[j][k] = first;
          if (j > order_in) order_in = j;
          if (k > order_x) order_x = k;
          seen |= 1 << 2;
        end
        "vin_span": begin got = $fscanf(fd, "%g %g", first, second) - 1; vin_span[0] = first; vin_span[1] = second; seen |= 1 << 3; end
        "vx_span": begin got = $fscanf(fd, "%g %g", first, second) - 1; vx_span[0] = first; vx_span[1] = second; seen |= 1 << 4; end
        "rp_conductance": begin got = $fscanf(fd, "%g", rp_conductance); seen |= 1 << 5; end
        "cp": begin got = $fscanf(fd, "%g", cp); seen |= 1 << 6; end
        "ron": begin got = $fscanf(fd, "%g", ron); seen |= 1 << 7; end
        "ch": begin got = $fscanf(fd, "%g %g", first, second) - 1; ch[0] = first; ch[1] = second; seen |= 1 << 8; end
        "cr": begin
          got = 1;
          for (j = 0; j < 8; j++) begin
            if ($fscanf(fd, "%g", first) != 1) got = 0;
            cr[j / 4][j % 4] = first;
          end
          seen |= 1 << 9;
        end
        "read_gain": begin
          got = 1;
          for (j = 0; j < 8; j++) begin
            if ($fscanf(fd, "%g", first) != 1) got = 0;
            read_gain[j / 4][j % 4] = first;
          end
          seen |= 1 << 10;
        end
        "sf_gain": begin got = $fscanf(fd, "%g", sf_gain); seen |= 1 << 11; end
        "cr_ohm": begin got = $fscanf(fd, "%g", cr_ohm); seen |= 1 << 13; end
        "sample_delay": begin got = $fscanf(fd, "%g", sample_delay); seen |= 1 << 14; end
        "read_memory": begin
          got = 1;
          for (j = 0; j < 8; j++) begin
            if ($fscanf(fd, "%g", first) != 1) got = 0;
            read_memory[j / 4][j % 4] = first;
          end
          seen |= 1 << 12;
        end
        default: $fatal(1, "sakmix_model: unknown key %0s in %0s", key, path);
      endcase
      if (got != 1) $fatal(1, "sakmix_model: short or unreadable line for %0s in %0s", key, path);
    end
    $fclose(fd);
    node[0] = ch[0];
    node[1] = ch[1];
    if (seen != 15'h7fff) $fatal(1, "sakmix_model: %0s lacks a key (seen mask %h)", path, seen);
    if (in_scale == 0.0 || x_scale == 0.0) $fatal(1, "sakmix_model: zero fit scale in %0s", path);
    if (cr_ohm < 0.0 || sample_delay < 0.0) $fatal(1, "sakmix_model: negative cr_ohm or sample_delay in %0s", path);
  endtask

  // fit polynomial in vx for the present vin, one entry per power of vx
  real in_terms [0:MAX_ORDER];

  // The fit's own linear vx term is left out and -vx/Rp takes its place,
  // because rp_conductance already holds the whole conductance at X'.
  task automatic expand_in(input real vin);
    real u, power_in;
    u = vin / in_scale;
    for (int k = 0; k <= order_x; k++) in_terms[k] = coefficient[order_in][k];
    for (int j = order_in - 1; j >= 0; j--)
      for (int k = 0; k <= order_x; k++)
        in_terms[k] = in_terms[k] * u + coefficient[j][k];
    if (order_x >= 1) in_terms[1] -= coefficient[0][1];
  endtask

  function automatic real transconductor(input real vx);
    real w, current;
    w = vx / x_scale;
    current = in_terms[order_x];
    for (int k = order_x - 1; k >= 0; k--) current = current * w + in_terms[k];
    return current - vx * rp_conductance;
  endfunction

  // X' is a node of its own: Cp at X', ron from X' to Y of the connected path.
  // Over a substep the transconductor current is held, and the difference
  // d = V(X') - V(Y) relaxes with tau = ron Cp C/(Cp + C), so the charge that
  // reaches Y is exact for the held current; a second pass takes the current
  // at the mean V(X') of the first.
  real vx_y = 0.0;

  task automatic relax(input real current, input real step, input real total, output real charge, output real d_end);
    real tau, settled, decay;
    tau = ron * cp * total / (cp + total);
    settled = current * tau / cp;
    decay = $exp(-step / tau);
    charge = (settled * step + (vx_y - settled) * tau * (1.0 - decay)) / ron;
    d_end = settled + (vx_y - settled) * decay;
  endtask

  // With cr_ohm set, the active Cr hangs from Y (Ch) through its INT and BPV
  // switches, and the sample is the voltage of Cr, which lags Y. The
  // differences d1 = V(X') - V(Y) and d2 = V(Y) - V(Cr) then follow
  // dd/dt = A d + (I/Cp, 0), solved exactly over the substep. Without a node
  // at X' only d2 is left, with I into Y.
  task automatic relax_pair(input int path, input real current, input real step,
                            output real rise_y, output real rise_r, output real d_end);
    real a11, a12, a21, a22, mean, root, first, second, e1, e2, det;
    real u1, s1, s2, r1, r2, f11, f12, f21, f22, g11, g12, g21, g22, i1, i2, y_f, tau, charge_r;
    if (ron == 0.0 || cp == 0.0) begin
      y_f = ch[path] + (ron == 0.0 ? cp : 0.0);
      tau = cr_ohm * y_f * cr[path][active] / (y_f + cr[path][active]);
      s2 = current * tau / y_f;
      e2 = $exp(-step / tau);
      charge_r = (s2 * step + (vy[path] - vc[path] - s2) * tau * (1.0 - e2)) / cr_ohm;
      rise_y = (current * step - charge_r) / y_f;
      rise_r = charge_r / cr[path][active];
      d_end = 0.0;
      return;
    end
    a11 = -(1.0 / cp + 1.0 / ch[path]) / ron;
    a12 = 1.0 / (cr_ohm * ch[path]);
    a21 = 1.0 / (ron * ch[path]);
    a22 = -(1.0 / ch[path] + 1.0 / cr[path][active]) / cr_ohm;
    det = a11 * a22 - a12 * a21;
    u1 = current / cp;
    s1 = -a22 * u1 / det;
    s2 = a21 * u1 / det;
    r1 = vx_y - s1;
    r2 = vy[path] - vc[path] - s2;
    mean = 0.5 * (a11 + a22);
    root = $sqrt(mean * mean - det);
    first = mean + root;
    second = mean - root;
    e1 = $exp(first * step);
    e2 = $exp(second * step);
    // F = exp(A step) and G = A^-1 (F - 1) from the two real eigenvalues of the RC pair
    f11 = (e1 * (a11 - second) - e2 * (a11 - first)) / (first - second);
    f12 = (e1 - e2) * a12 / (first - second);
    f21 = (e1 - e2) * a21 / (first - second);
    f22 = (e1 * (a22 - second) - e2 * (a22 - first)) / (first - second);
    g11 = (a22 * (f11 - 1.0) - a12 * f21) / det;
    g12 = (a22 * f12 - a12 * (f22 - 1.0)) / det;
    g21 = (a11 * f21 - a21 * (f11 - 1.0)) / det;
    g22 = (a11 * (f22 - 1.0) - a21 * f12) / det;
    i1 = s1 * step + g11 * r1 + g12 * r2;
    i2 = s2 * step + g21 * r1 + g22 * r2;
    rise_y = (i1 / ron - i2 / cr_ohm) / ch[path];
    rise_r = i2 / (cr_ohm * cr[path][active]);
    d_end = s1 + f11 * r1 + f12 * r2;
  endtask

  // the path off the LO still shares charge between its Ch and Cr
  task automatic settle_idle(input int path, input real step);
    real tau, moved;
    tau = cr_ohm * ch[path] * cr[path][active] / (ch[path] + cr[path][active]);
    moved = (vy[path] - vc[path]) * tau * (1.0 - $exp(-step / tau)) / cr_ohm;
    vy[path] -= moved / ch[path];
    vc[path] += moved / cr[path][active];
  endtask

  // integrate the current held since the last event onto the connected path
  task automatic advance();
    real now, step, current, vx, charge, d_end, total, rise_y, rise_r;
    now = $realtime * SECOND_PER_UNIT;
    step = now - last_time;
    if (step > 0.0 && connected >= 0) begin
      expand_in(held_rf);
      total = node[connected];
      if (cr_ohm > 0.0 && active >= 0) begin
        if (ron == 0.0 || cp == 0.0) vx = vy[connected] + last_current * ron;
        else vx = vy[connected] + vx_y;
        current = transconductor(vx);
        relax_pair(connected, current, step, rise_y, rise_r, d_end);
        if (ron == 0.0 || cp == 0.0) vx = vy[connected] + 0.5 * rise_y + current * ron;
        else vx = vy[connected] + 0.5 * rise_y + 0.5 * (vx_y + d_end);
        current = transconductor(vx);
        relax_pair(connected, current, step, rise_y, rise_r, d_end);
        settle_idle(1 - connected, step);
        vc[connected] += rise_r;
        charge = rise_y * total;
      end else if (ron == 0.0 || cp == 0.0) begin
        // no node at X': vx and the current depend on each other through ron, and
        // two passes from the last current leave an error of (ron/Rp)^2 of the change
        vx = vy[connected] + last_current * ron;
        current = transconductor(vx);
        vx = vy[connected] + current * ron;
        current = transconductor(vx);
        charge = current * step * total / (total + cp);
        d_end = 0.0;
      end else begin
        vx = vy[connected] + vx_y;
        current = transconductor(vx);
        relax(current, step, total, charge, d_end);
        vx = vy[connected] + 0.5 * charge / total + 0.5 * (vx_y + d_end);
        current = transconductor(vx);
        relax(current, step, total, charge, d_end);
      end
      if (held_rf < vin_span[0] || held_rf > vin_span[1] || vx < vx_span[0] || vx > vx_span[1])
        outside_fit++;
      vy[connected] += charge / total;
      if (cr_ohm == 0.0 || active < 0) vc[connected] = vy[connected];
      vx_y = d_end;
      vp = vy[connected] + vx_y;
      last_current = current;
      substeps++;
    end
    last_time = now;
    held_rf = rf;
  endtask

  function automatic int phase_index(input logic [3:0] value);
    case (value)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // rotation: the integrating Cr leaves with its charge and is read stacked onto
  // a bus that keeps part of the last read, then the next one joins reset to zero,
  // at once onto Ch or, with cr_ohm set, through its switches
  task automatic rotate(input logic [3:0] value);
    int next;
    rotation_pending = 1'b0;
    next = phase_index(value);
    if (next < 0 && value !== 4'b0000 && ^value !== 1'bx) phase_errors++;

    if (active >= 0) begin
      for (int path = 0; path < 2; path++)
        vbus[path] = read_gain[path][active] * vc[path] + read_memory[path][active] * vbus[path];
      out_p = sf_gain * vbus[0];
      out_n = sf_gain * vbus[1];
      read_index = active[1:0];
      read_cycles = cycles;
      read_pending = 1'b1;
    end

    active = next;
    active_phase = value;
    cycles = 0;
    for (int path = 0; path < 2; path++) begin
      node[path] = ch[path];
      vc[path] = 0.0;
      if (active >= 0 && cr_ohm == 0.0) begin
        vy[path] = ch[path] * vy[path] / (ch[path] + cr[path][active]);
        node[path] += cr[path][active];
        vc[path] = vy[path];
      end
    end
    if (connected >= 0) vp = vy[connected] + vx_y;
  endtask

  // Cp leaves the path just left holding its voltage and shares it with the path now connected
  task automatic exchange(input int path);
    vy[path] = (cp * vp + node[path] * vy[path]) / (cp + node[path]);
    if (cr_ohm == 0.0 || active < 0) vc[path] = vy[path];
    vp = vy[path];
    vx_y = 0.0;
    connected = path;
  endtask

  // The sampling instant lies sample_delay after a rising LO edge (the + path's
  // switch turning on). A phase change is taken at the first such instant after
  // the LO edge that sees it, so every Cr still holds N LO cycles. An instant on
  // an edge is taken ahead of that edge's Cp exchange.
  always @(rotation_due) begin
    #(rotation_wait / SECOND_PER_UNIT);
    if (rotation_pending) begin
      advance();
      rotate(pending_phase);
    end
  end

  // An instant within EDGE_TOLERANCE of an LO edge is left to that edge's own
  // process, so that it never races the edge's exchange and cycle count.
  localparam real EDGE_TOLERANCE = 0.1e-12;

  task automatic schedule_rotation();
    real now, target, offset;
    now = $realtime * SECOND_PER_UNIT;
    if (lo_period <= 0.0) begin
      rotate(phase);
      return;
    end
    target = rise_time + sample_delay;
    while (target < now - EDGE_TOLERANCE) target += lo_period;
    if (target <= now + EDGE_TOLERANCE) begin
      rotate(phase);
      return;
    end
    rotation_pending = 1'b1;
    pending_phase = phase;
    rotation_time = target;
    offset = sample_delay - 0.5 * lo_period * $floor(2.0 * sample_delay / lo_period);
    if (offset > EDGE_TOLERANCE && offset < 0.5 * lo_period - EDGE_TOLERANCE) begin
      rotation_wait = target - now;
      -> rotation_due;
    end
  endtask

  always @(lo or rf) begin
    advance();
    if (lo !== lo_seen) begin
      if (strobe) strobe = 1'b0;
      else if (read_pending) begin
        strobe = 1'b1;
        read_pending = 1'b0;
      end

      if (lo === 1'b1 && lo_seen === 1'b0) begin
        if (rise_time >= 0.0) lo_period = $realtime * SECOND_PER_UNIT - rise_time;
        rise_time = $realtime * SECOND_PER_UNIT;
      end

      // an instant that falls on this edge is taken here, whichever process wakes first
      if (rotation_pending && rotation_time <= $realtime * SECOND_PER_UNIT + EDGE_TOLERANCE) rotate(pending_phase);
      if (phase !== active_phase && !rotation_pending) schedule_rotation();

      if (lo === 1'b1) begin
        exchange(0);
        if (active >= 0) cycles++;
      end else if (lo === 1'b0) begin
        exchange(1);
      end else begin
        connected = -1;
      end
      lo_seen = lo;
    end
  end

endmodule
