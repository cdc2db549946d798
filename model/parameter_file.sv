`timescale 1s / 1fs

module parameter_file #(
  parameter PATH = ""
) ();

  localparam int GENERAL         = 13;
  localparam int SLICES          = 4;
  localparam int UNITS           = 64;
  localparam int DUMMY           = 63;
  localparam int FIRST_OFFSET    = GENERAL;
  localparam int FIRST_UNIT      = FIRST_OFFSET + SLICES;
  localparam int FIRST_PARASITIC = FIRST_UNIT + SLICES * 2 * UNITS;
  localparam int SLOTS           = FIRST_PARASITIC + SLICES * 2;

  real   values [SLOTS];
  bit    given [SLOTS];
  bit    loaded = 1'b0;
  string source;

  // names
  function automatic string general_name(int slot);
    case (slot)
      0:  return "vref_span";
      1:  return "sample_tau";
      2:  return "sample_noise";
      3:  return "comparator_noise";
      4:  return "delay_t0";
      5:  return "delay_v0";
      6:  return "delay_tau";
      7:  return "droop";
      8:  return "droop_tau";
      9:  return "selector_delay";
      10: return "loop_delay";
      11: return "start_delay";
      default: return "settle_delay";
    endcase
  endfunction

  function automatic string side_name(int side);
    return side == 0 ? "p" : "n";
  endfunction

  // bit b holds units 2**b - 1 to 2**(b + 1) - 2 of a side, and unit 63 is the dummy
  function automatic string unit_name(int slice, int side, int unit);
    int weight = 1;
    if (unit == DUMMY) return $sformatf("unit%0d%sd", slice, side_name(side));
    while (unit + 1 >= 2 * weight) weight *= 2;
    return $sformatf("unit%0d%s%0d_%0d", slice, side_name(side), $clog2(weight), unit + 1 - weight);
  endfunction

  function automatic string slot_name(int slot);
    int place;
    if (slot < FIRST_OFFSET) return general_name(slot);
    if (slot < FIRST_UNIT) return $sformatf("offset%0d", slot - FIRST_OFFSET + 1);
    if (slot < FIRST_PARASITIC) begin
      place = slot - FIRST_UNIT;
      return unit_name(place / (2 * UNITS) + 1, (place / UNITS) % 2, place % UNITS);
    end
    place = slot - FIRST_PARASITIC;
    return $sformatf("parasitic%0d%s", place / 2 + 1, side_name(place % 2));
  endfunction

  function automatic int unit_slot(int slice, int side, int unit);
    return FIRST_UNIT + ((slice - 1) * 2 + side) * UNITS + unit;
  endfunction

  // A name is parsed loosely into a candidate slot, which counts only if that slot's own
  // name is exactly the same string.
  function automatic int slot(string name);
    int    slice = 0;
    int    side;
    int    bit_number;
    int    index;
    int    candidate = -1;
    int    split;
    string tail;
    string place;
    string head;

    for (int k = 0; k < GENERAL; k++)
      if (name == general_name(k)) return k;

    if ($sscanf(name, "offset%d", slice) == 1 && slice >= 1 && slice <= SLICES)
      candidate = FIRST_OFFSET + slice - 1;
    else if ($sscanf(name, "parasitic%d%s", slice, tail) == 2 && slice >= 1 && slice <= SLICES)
      candidate = FIRST_PARASITIC + (slice - 1) * 2 + (tail == "n");
    else if ($sscanf(name, "unit%d%s", slice, tail) == 2 && slice >= 1 && slice <= SLICES
             && tail.len() >= 2) begin
      side = tail.substr(0, 0) == "n";
      place = tail.substr(1, tail.len() - 1);
      if (place == "d")
        candidate = unit_slot(slice, side, DUMMY);
      else begin
        split = -1;
        for (int k = 0; k < place.len(); k++)
          if (place.substr(k, k) == "_") split = k;
        if (split > 0 && split < place.len() - 1) begin
          head = place.substr(0, split - 1);
          tail = place.substr(split + 1, place.len() - 1);
          bit_number = head.atoi();
          index = tail.atoi();
          if (bit_number >= 0 && bit_number <= 5 && index >= 0 && index < 2 ** bit_number)
            candidate = unit_slot(slice, side, 2 ** bit_number - 1 + index);
        end
      end
    end

    if (candidate >= 0 && slot_name(candidate) == name) return candidate;
    return -1;
  endfunction

  // file
  function automatic void load();
    int    file;
    int    line_number = 0;
    int    index;
    string line;
    string name;
    string extra;
    real   number;

    source = PATH;
    void'($value$plusargs("parameters=%s", source));
    if (source == "") $fatal(1, "lasar_model: no parameter file, set PARAMETERS or +parameters=");

    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", source);

    while ($fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%s %f %s", name, number, extra) != 2)
        $fatal(1, "%s:%0d: unreadable line: %s", source, line_number, line);
      index = slot(name);
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", source, line_number, name);
      if (given[index])
        $fatal(1, "%s:%0d: %s is given twice", source, line_number, name);
      values[index] = number;
      given[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < SLOTS; k++)
      if (!given[k]) $fatal(1, "%s: parameter %s is missing", source, slot_name(k));
    loaded = 1'b1;
  endfunction

  // look-up
  function automatic real value(string name);
    int index;
    if (!loaded) load();
    index = slot(name);
    if (index < 0) $fatal(1, "lasar_model: no parameter is called %s", name);
    return values[index];
  endfunction

  function automatic real unit(int slice, int side, int index);
    if (!loaded) load();
    return values[unit_slot(slice, side, index)];
  endfunction

  function automatic real parasitic(int slice, int side);
    if (!loaded) load();
    return values[FIRST_PARASITIC + (slice - 1) * 2 + side];
  endfunction

endmodule
