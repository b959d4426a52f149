// Real-number model of rufsar's analog part: sampler, the two arrays, drivers and comparator.
//
// Each top plate keeps its charge while it floats, so its voltage follows from the bottom-plate
// levels and that charge. The configuration (format in rufsar/model_run.py) is read at time 0 from
// the file named by +model_config. The comparator decides at the strobe's rising edge, dec = 1 when
// top_p - top_n + offset + noise > 0, and holds until the next strobe.
`timescale 1ns / 1ps

module rufsar_analog (
    input  logic       sample,
    input  logic       top_vcm,
    input  logic       strobe,
    input  logic [9:0] hi_p,
    input  logic [9:0] lo_p,
    input  logic [9:0] hi_n,
    input  logic [9:0] lo_n,
    input  real        vip,
    input  real        vin,
    output logic       dec
);

  localparam int BITS = 10;
  localparam int NETS = 2 * BITS;     // bottom nets: bot_p0..bot_p9, then bot_n0..bot_n9
  localparam int TABLE = 1024;
  localparam real BOLTZMANN = 1.380649e-23;

  // Configuration
  real vref, vcm;
  real coupling [0:NETS-1][0:1];      // bottom net to top_p (0) and top_n (1)
  real ground [0:1];                  // linear load of each top plate to fixed nodes
  real sampler_a2, sampler_a3;
  real offset, noise, temperature;
  logic ktc;
  logic [63:0] state;
  int charge_points;
  real charge_first, charge_step;
  real charge [0:TABLE-1][0:1];       // extra charge of each top plate against its voltage

  // Plate state
  real bottom [0:NETS-1];
  real top_p, top_n;
  real held [0:1];                    // charge of each top plate while it floats
  real plate [0:1];
  logic floating;

  // Configuration file
  task automatic read_config();
    string path, word;
    int file, count, side, bit_number;
    real first, second;
    bit have_vref, have_vcm, have_ground, done;

    if (!$value$plusargs("model_config=%s", path)) $fatal(1, "rufsar_analog: no +model_config=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rufsar_analog: can't open %s", path);

    vref = 0.0;
    vcm = 0.0;
    foreach (coupling[net, top]) coupling[net][top] = 0.0;
    ground[0] = 0.0;
    ground[1] = 0.0;
    sampler_a2 = 0.0;
    sampler_a3 = 0.0;
    offset = 0.0;
    noise = 0.0;
    temperature = 27.0;
    ktc = 1'b0;
    state = 64'd1;
    charge_points = 0;
    have_vref = 0;
    have_vcm = 0;
    have_ground = 0;
    done = 0;

    while (!done && $fscanf(file, "%s", word) == 1) begin
      count = 1;
      if (word == "vref") begin
        count = $fscanf(file, "%f", vref);
        have_vref = 1;
      end else if (word == "vcm") begin
        count = $fscanf(file, "%f", vcm);
        have_vcm = 1;
      end else if (word == "cap") begin
        count = $fscanf(file, "%s", word);
        count += $fscanf(file, "%d %f %f", bit_number, first, second);
        if (count != 4 || !(word == "p" || word == "n") || bit_number < 0 || bit_number >= BITS)
          $fatal(1, "rufsar_analog: %s: bad cap line", path);
        side = (word == "n") ? BITS : 0;
        coupling[side + bit_number][0] = first;
        coupling[side + bit_number][1] = second;
      end else if (word == "ground") begin
        count = $fscanf(file, "%f %f", first, second);
        ground[0] = first;
        ground[1] = second;
        have_ground = (count == 2);
      end else if (word == "sampler") begin
        count = $fscanf(file, "%f %f", sampler_a2, sampler_a3);
      end else if (word == "comparator") begin
        count = $fscanf(file, "%f %f", offset, noise);
      end else if (word == "seed") begin
        count = $fscanf(file, "%d", bit_number);
        state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(bit_number);
      end else if (word == "ktc") begin
        count = $fscanf(file, "%d %f", side, temperature);
        ktc = (side != 0);
      end else if (word == "charge") begin
        count = $fscanf(file, "%d %f %f", charge_points, charge_first, charge_step);
        if (count != 3 || charge_points < 2 || charge_points > TABLE || charge_step <= 0.0)
          $fatal(1, "rufsar_analog: %s: bad charge header", path);
        for (int point = 0; point < charge_points; point++) begin
          if ($fscanf(file, "%f %f", first, second) != 2)
            $fatal(1, "rufsar_analog: %s: charge table ends at point %0d", path, point);
          charge[point][0] = first;
          charge[point][1] = second;
        end
      end else if (word == "end") begin
        done = 1;
      end else begin
        $fatal(1, "rufsar_analog: %s: unknown item %s", path, word);
      end
      if (count < 1) $fatal(1, "rufsar_analog: %s: item %s has no value", path, word);
    end
    $fclose(file);
    if (!done || !have_vref || !have_vcm || !have_ground)
      $fatal(1, "rufsar_analog: %s needs vref, vcm, ground and a closing end line", path);
  endtask

  // Seeded draws: xorshift64* and Box-Muller
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Extra charge of a top plate at voltage v, linear between points and past the ends
  function automatic real extra_charge(input int top, input real v);
    real position;
    int index;
    if (charge_points == 0) return 0.0;
    position = (v - charge_first) / charge_step;
    index = $rtoi($floor(position));
    if (index < 0) index = 0;
    if (index > charge_points - 2) index = charge_points - 2;
    return charge[index][top] + (position - index) * (charge[index+1][top] - charge[index][top]);
  endfunction

  function automatic real extra_capacitance(input int top, input real v);
    int index;
    if (charge_points == 0) return 0.0;
    index = $rtoi($floor((v - charge_first) / charge_step));
    if (index < 0) index = 0;
    if (index > charge_points - 2) index = charge_points - 2;
    return (charge[index+1][top] - charge[index][top]) / charge_step;
  endfunction

  function automatic real plate_capacitance(input int top);
    real total;
    total = ground[top];
    for (int net = 0; net < NETS; net++) total += coupling[net][top];
    return total;
  endfunction

  // Charge of a top plate at voltage v with the present bottom levels
  function automatic real plate_charge(input int top, input real v);
    real total;
    total = ground[top] * v + extra_charge(top, v);
    for (int net = 0; net < NETS; net++) total += coupling[net][top] * (v - bottom[net]);
    return total;
  endfunction

  // Voltage of a floating top plate that holds its charge. Newton's method finds it in one step
  // without a charge table. The table is piecewise linear, so Newton can step back and forth across
  // a corner, and we bisect when it has not settled.
  function automatic real settle(input int top, input real guess);
    real v, change, low, high, middle;
    v = guess;
    for (int iteration = 0; iteration < 20; iteration++) begin
      change = (plate_charge(top, v) - held[top]) / (plate_capacitance(top) + extra_capacitance(top, v));
      v -= change;
      if (change < 1e-12 && change > -1e-12) return v;
    end
    low = guess - 4.0 * vref;
    high = guess + 4.0 * vref;
    if (plate_charge(top, low) > held[top] || plate_charge(top, high) < held[top])
      $fatal(1, "rufsar_analog: no top-plate voltage holds the charge of plate %0d", top);
    for (int iteration = 0; iteration < 80; iteration++) begin
      middle = (low + high) / 2.0;
      if (plate_charge(top, middle) > held[top]) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // Bottom-plate levels from the drivers: hi = vref, lo = ground, neither = vcm
  function automatic real level(input logic hi, input logic lo);
    if (hi === 1'b1 && lo === 1'b1) return vcm;
    if (hi === 1'b1) return vref;
    if (lo === 1'b1) return 0.0;
    return vcm;
  endfunction

  task automatic read_bottoms();
    for (int bit_number = 0; bit_number < BITS; bit_number++) begin
      bottom[bit_number] = level(hi_p[bit_number], lo_p[bit_number]);
      bottom[BITS + bit_number] = level(hi_n[bit_number], lo_n[bit_number]);
    end
  endtask

  // Sampling and release
  task automatic hold_charge(input real v_p, input real v_n);
    real sigma;
    plate[0] = v_p;
    plate[1] = v_n;
    if (ktc)
      for (int top = 0; top < 2; top++) begin
        sigma = $sqrt(BOLTZMANN * (temperature + 273.15) / (plate_capacitance(top) + extra_capacitance(top, plate[top])));
        plate[top] += sigma * gaussian();
      end
    held[0] = plate_charge(0, plate[0]);
    held[1] = plate_charge(1, plate[1]);
    floating = 1'b1;
  endtask

  task automatic update();
    read_bottoms();
    if (sample === 1'b1 && top_vcm === 1'b1) begin
      $error("rufsar_analog: sample and top_vcm are both high at %0t", $realtime);
    end
    if (sample === 1'b1) begin
      plate[0] = vip;
      plate[1] = vin;
      floating = 1'b0;
    end else if (top_vcm === 1'b1) begin
      plate[0] = vcm;
      plate[1] = vcm;
      floating = 1'b0;
    end else if (floating) begin
      plate[0] = settle(0, plate[0]);
      plate[1] = settle(1, plate[1]);
    end
    top_p = plate[0];
    top_n = plate[1];
  endtask

  initial begin
    read_config();
    floating = 1'b0;
    dec = 1'b0;
    plate[0] = vcm;
    plate[1] = vcm;
    read_bottoms();
    top_p = vcm;
    top_n = vcm;
  end

  // Tracking and the plates' charge
  always @(negedge sample) begin
    if (top_vcm !== 1'b1) begin
      read_bottoms();
      hold_charge(
          vip + (sampler_a2 * (vip - vin) ** 2 + sampler_a3 * (vip - vin) ** 3) / 2.0,
          vin - (sampler_a2 * (vip - vin) ** 2 + sampler_a3 * (vip - vin) ** 3) / 2.0);
    end
  end

  always @(negedge top_vcm) begin
    if (sample !== 1'b1) begin
      read_bottoms();
      hold_charge(vcm, vcm);
    end
  end

  always @(posedge sample, posedge top_vcm, hi_p, lo_p, hi_n, lo_n, vip, vin) update();

  // Both levels at once would short vref to ground. The controller moves hi and lo in one
  // edge, so we look 1 ps later, once every bit of that edge has landed.
  always @(hi_p, lo_p, hi_n, lo_n) begin
    #0.001;
    if (|(hi_p & lo_p) === 1'b1 || |(hi_n & lo_n) === 1'b1)
      $error("rufsar_analog: a bottom plate is driven to vref and ground at once at %0t", $realtime);
  end

  // Comparator
  always @(posedge strobe) begin
    update();
    dec <= (top_p - top_n + offset + (noise > 0.0 ? noise * gaussian() : 0.0) > 0.0);
  end

endmodule
