`timescale 1s / 1fs

// parameter file of the model: one item a line, SI units, '#' starts a comment

// ints index the fixed-size tables, so their upper bits go unused
/* verilator lint_off UNUSEDSIGNAL */
package model_params;

  localparam int BANDS = 16;
  localparam int MAX_TEMPERATURES = 8;
  localparam int MAX_POINTS = 64;

  // scalars
  real vdd;
  real corner_temperature;
  real vmid;
  real window_bottom;
  real window_top;
  real resistor;
  real c1;
  real c2;
  real pfd_pulse;
  real pfd_reset_delay;
  real divider_delay;
  real tuning_delay;              // lag of the ring's frequency behind vctrl through its tuning path
  real lane_select_delay;
  real lane_interlock_delay;
  bit  lane_delays_given;         // a step-only file leaves the lane out
  real pump_switch_charge;        // a comparison's charge beyond the dc currents, 0 when not given

  // pump current against vctrl, sorted by vctrl
  int  pump_points;
  real pump_vctrl[MAX_POINTS];
  real pump_up[MAX_POINTS];
  real pump_down[MAX_POINTS];

  // tuning, sorted by temperature and by vctrl within each band
  int  temperatures;
  real tuning_temperature[MAX_TEMPERATURES];
  int  tuning_points[MAX_TEMPERATURES][BANDS];
  real tuning_vctrl[MAX_TEMPERATURES][BANDS][MAX_POINTS];
  real tuning_frequency[MAX_TEMPERATURES][BANDS][MAX_POINTS];

  int  order[MAX_TEMPERATURES];     // slots by rising temperature

  string source;

  function automatic void refuse(string message);
    $fatal(1, "%s: %s", source, message);
  endfunction

  // number syntax: [sign] digits [. digits] [e [sign] digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      int exponent_digits = 0;
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic real number(string text, int line);
    if (!is_number(text)) refuse($sformatf("line %0d: '%s' is not a number", line, text));
    return text.atoreal();
  endfunction

  // split a line into fields at spaces and tabs, dropping the comment
  function automatic void split(string text, ref string fields[$]);
    string field = "";
    fields.delete();
    for (int k = 0; k < text.len(); k++) begin
      byte character = text[k];
      if (character == "#") break;
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (field.len() > 0) fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(character)};
      end
    end
    if (field.len() > 0) fields.push_back(field);
  endfunction

  function automatic int temperature_slot(real value);
    for (int k = 0; k < temperatures; k++)
      if (tuning_temperature[k] == value) return k;
    if (temperatures == MAX_TEMPERATURES) refuse("more tuning temperatures than the model holds");
    tuning_temperature[temperatures] = value;
    for (int band = 0; band < BANDS; band++) tuning_points[temperatures][band] = 0;
    temperatures++;
    return temperatures - 1;
  endfunction

  // pump points by vctrl
  function automatic void sort_pump();
    for (int k = 1; k < pump_points; k++)
      for (int m = k; m > 0 && pump_vctrl[m - 1] > pump_vctrl[m]; m--) begin
        real swap;
        swap = pump_vctrl[m]; pump_vctrl[m] = pump_vctrl[m - 1]; pump_vctrl[m - 1] = swap;
        swap = pump_up[m]; pump_up[m] = pump_up[m - 1]; pump_up[m - 1] = swap;
        swap = pump_down[m]; pump_down[m] = pump_down[m - 1]; pump_down[m - 1] = swap;
      end
    for (int k = 1; k < pump_points; k++)
      if (pump_vctrl[k] == pump_vctrl[k - 1]) refuse($sformatf("two pump points at %g V", pump_vctrl[k]));
  endfunction

  // tuning points of one band at one temperature by vctrl
  function automatic void sort_band(int slot, int band);
    for (int k = 1; k < tuning_points[slot][band]; k++)
      for (int m = k; m > 0 && tuning_vctrl[slot][band][m - 1] > tuning_vctrl[slot][band][m]; m--) begin
        real swap;
        swap = tuning_vctrl[slot][band][m];
        tuning_vctrl[slot][band][m] = tuning_vctrl[slot][band][m - 1];
        tuning_vctrl[slot][band][m - 1] = swap;
        swap = tuning_frequency[slot][band][m];
        tuning_frequency[slot][band][m] = tuning_frequency[slot][band][m - 1];
        tuning_frequency[slot][band][m - 1] = swap;
      end
    for (int k = 1; k < tuning_points[slot][band]; k++)
      if (tuning_vctrl[slot][band][k] == tuning_vctrl[slot][band][k - 1])
        refuse($sformatf("two points at %g V in band %0d at %g C", tuning_vctrl[slot][band][k], band,
                         tuning_temperature[slot]));
  endfunction

  function automatic void read_file(string path);
    int file;
    int line = 0;
    string text;
    string fields[$];
    string seen[string];
    string required[$] = '{"vdd", "temperature", "vmid", "window", "resistor", "c1", "c2", "pfd_pulse",
                            "pfd_reset_delay", "pump", "tuning", "divider_delay", "tuning_delay"};
    source = path;
    pump_points = 0;
    temperatures = 0;
    pump_switch_charge = 0.0;
    file = $fopen(path, "r");
    if (file == 0) refuse("can't open the parameter file");

    while ($fgets(text, file) != 0) begin
      int count;
      string key;
      line++;
      split(text, fields);
      if (fields.size() == 0) continue;
      key = fields[0];
      count = fields.size() - 1;

      if (key == "pump") begin
        if (count != 3) refuse($sformatf("line %0d: pump takes VCTRL UP DOWN", line));
        if (pump_points == MAX_POINTS) refuse("too many pump points");
        pump_vctrl[pump_points] = number(fields[1], line);
        pump_up[pump_points] = number(fields[2], line);
        pump_down[pump_points] = number(fields[3], line);
        if (pump_up[pump_points] < 0 || pump_down[pump_points] < 0)
          refuse($sformatf("line %0d: pump currents are given positive", line));
        pump_points++;
      end else if (key == "tuning") begin
        int slot, band, point;
        real band_value;
        if (count != 4) refuse($sformatf("line %0d: tuning takes TEMPERATURE BAND VCTRL FREQUENCY", line));
        slot = temperature_slot(number(fields[1], line));
        band_value = number(fields[2], line);
        band = int'(band_value);
        if (real'(band) != band_value || band < 0 || band >= BANDS)
          refuse($sformatf("line %0d: band '%s' is not 0 to %0d", line, fields[2], BANDS - 1));
        point = tuning_points[slot][band];
        if (point == MAX_POINTS) refuse($sformatf("line %0d: too many points in band %0d", line, band));
        tuning_vctrl[slot][band][point] = number(fields[3], line);
        tuning_frequency[slot][band][point] = number(fields[4], line);
        tuning_points[slot][band]++;
      end else begin
        if (seen.exists(key)) refuse($sformatf("line %0d: %s given twice", line, key));
        if (key == "window") begin
          if (count != 2) refuse($sformatf("line %0d: window takes BOTTOM TOP", line));
          window_bottom = number(fields[1], line);
          window_top = number(fields[2], line);
        end else begin
          real value;
          if (count != 1) refuse($sformatf("line %0d: %s takes one value", line, key));
          value = number(fields[1], line);
          case (key)
            "vdd": vdd = value;
            "temperature": corner_temperature = value;
            "vmid": vmid = value;
            "resistor": resistor = value;
            "c1": c1 = value;
            "c2": c2 = value;
            "pfd_pulse": pfd_pulse = value;
            "pfd_reset_delay": pfd_reset_delay = value;
            "divider_delay": divider_delay = value;
            "tuning_delay": tuning_delay = value;
            "lane_select_delay": lane_select_delay = value;
            "lane_interlock_delay": lane_interlock_delay = value;
            "pump_switch_charge": pump_switch_charge = value;
            default: refuse($sformatf("line %0d: unknown key '%s'", line, key));
          endcase
        end
      end
      seen[key] = key;
    end
    $fclose(file);

    foreach (required[k])
      if (!seen.exists(required[k])) refuse($sformatf("no %s given", required[k]));

    // the lane's delays come as a pair or not at all
    if (seen.exists("lane_select_delay") != seen.exists("lane_interlock_delay"))
      refuse("lane_select_delay and lane_interlock_delay must be given together");
    lane_delays_given = seen.exists("lane_select_delay");
    check();
  endfunction

  // sort every table, then check it
  function automatic void check();
    sort_pump();
    for (int k = 0; k < temperatures; k++) begin
      order[k] = k;
      for (int band = 0; band < BANDS; band++) sort_band(k, band);
    end
    for (int k = 1; k < temperatures; k++)
      for (int m = k; m > 0 && tuning_temperature[order[m - 1]] > tuning_temperature[order[m]]; m--) begin
        int swap = order[m];
        order[m] = order[m - 1];
        order[m - 1] = swap;
      end

    for (int k = 0; k < temperatures; k++)
      for (int band = 0; band < BANDS; band++) begin
        if (tuning_points[k][band] != 0 && tuning_points[k][band] < 3)
          refuse($sformatf("band %0d has %0d tuning points at %g C, at least 3 needed",
                           band, tuning_points[k][band], tuning_temperature[k]));
        for (int p = 0; p < tuning_points[k][band]; p++)
          if (tuning_frequency[k][band][p] < 0)
            refuse($sformatf("negative frequency in band %0d at %g C", band, tuning_temperature[k]));
      end
    if (pump_points < 2) refuse("the pump table needs at least 2 points");

    if (!(vdd > 0 && resistor > 0 && c1 > 0 && c2 > 0)) refuse("vdd, resistor, c1 and c2 must be positive");
    if (!(window_bottom < vmid && vmid < window_top && window_top < vdd)) refuse("vmid must lie inside the window, and the window below vdd");
    if (!(pfd_reset_delay > 0 && pfd_pulse > pfd_reset_delay))
      refuse("the pfd's shortest pulse must exceed its reset delay, both positive");
    if (!(divider_delay >= 0)) refuse("the divider delay must not be negative");
    if (!(tuning_delay >= 0 && tuning_delay < 1e-6)) refuse("the tuning delay must lie from 0 to 1 us");
    if (lane_delays_given && !(lane_select_delay > 0 && lane_interlock_delay > 0))
      refuse("lane delays must be positive");
  endfunction

  // a lane run needs the lane's delays, which a step-only file leaves out
  function automatic void lane_delays(output real select, output real interlock);
    if (!lane_delays_given) refuse("a lane is run, but the file gives no lane_select_delay or lane_interlock_delay");
    select = lane_select_delay;
    interlock = lane_interlock_delay;
  endfunction

  // linear interpolation in one band at one temperature, with its slope
  // beyond its end points a band holds its end frequency, because the ring is measured only across the control
  // window, so a loop that needs more runs out of range there rather than on an extrapolated gain
  function automatic void band_frequency(int slot, int band, real vctrl, output real frequency, output real gain);
    int count = tuning_points[slot][band];
    int k = 0;
    if (count == 0)
      refuse($sformatf("band %0d queried at %g C, where the table has no point of it", band,
                       tuning_temperature[slot]));
    if (vctrl <= tuning_vctrl[slot][band][0] || vctrl >= tuning_vctrl[slot][band][count - 1]) begin
      frequency = tuning_frequency[slot][band][vctrl <= tuning_vctrl[slot][band][0] ? 0 : count - 1];
      gain = 0.0;
      return;
    end
    while (k < count - 2 && vctrl > tuning_vctrl[slot][band][k + 1]) k++;
    gain = (tuning_frequency[slot][band][k + 1] - tuning_frequency[slot][band][k]) /
           (tuning_vctrl[slot][band][k + 1] - tuning_vctrl[slot][band][k]);
    frequency = tuning_frequency[slot][band][k] + gain * (vctrl - tuning_vctrl[slot][band][k]);
  endfunction

  // temperature of the k-th slot in rising order
  function automatic real sorted_temperature(int k);
    return tuning_temperature[order[k]];
  endfunction

  // ring frequency and its gain df/dvctrl at (band, vctrl, temperature)
  function automatic void tuning(int band, real vctrl, real at_temperature, output real frequency, output real gain);
    if (temperatures == 1) begin
      if (at_temperature != tuning_temperature[0])
        refuse($sformatf("tuning queried at %g C, but the table holds %g C only", at_temperature,
                         tuning_temperature[0]));
      band_frequency(0, band, vctrl, frequency, gain);
    end else begin
      int below = 0;
      int low, high;
      real f_low, k_low, f_high, k_high, weight;
      real step_below = sorted_temperature(1) - sorted_temperature(0);
      real step_above = sorted_temperature(temperatures - 1) - sorted_temperature(temperatures - 2);
      if (at_temperature < sorted_temperature(0) - step_below ||
          at_temperature > sorted_temperature(temperatures - 1) + step_above)
        refuse($sformatf("tuning queried at %g C, more than one step outside the table", at_temperature));
      while (below < temperatures - 2 && at_temperature > sorted_temperature(below + 1)) below++;
      low = order[below];
      high = order[below + 1];
      weight = (at_temperature - tuning_temperature[low]) / (tuning_temperature[high] - tuning_temperature[low]);

      // a band need not be tabulated at every temperature, so a slot that takes no weight is not read
      if (weight == 0.0) begin
        band_frequency(low, band, vctrl, frequency, gain);
      end else if (weight == 1.0) begin
        band_frequency(high, band, vctrl, frequency, gain);
      end else begin
        band_frequency(low, band, vctrl, f_low, k_low);
        band_frequency(high, band, vctrl, f_high, k_high);
        frequency = f_low + weight * (f_high - f_low);
        gain = k_low + weight * (k_high - k_low);
      end
    end
    if (frequency < 0) begin
      frequency = 0;
      gain = 0;
    end
  endfunction

  // pump up and down currents at vctrl, held at the table's end values beyond it
  function automatic void pump(real vctrl, output real up, output real down);
    int k = 0;
    real weight;
    real at = vctrl < pump_vctrl[0] ? pump_vctrl[0] : vctrl > pump_vctrl[pump_points - 1] ?
              pump_vctrl[pump_points - 1] : vctrl;
    while (k < pump_points - 2 && at > pump_vctrl[k + 1]) k++;
    weight = (at - pump_vctrl[k]) / (pump_vctrl[k + 1] - pump_vctrl[k]);
    up = pump_up[k] + weight * (pump_up[k + 1] - pump_up[k]);
    down = pump_down[k] + weight * (pump_down[k + 1] - pump_down[k]);
    if (up < 0.0) up = 0.0;
    if (down < 0.0) down = 0.0;
  endfunction

endpackage
/* verilator lint_on UNUSEDSIGNAL */
