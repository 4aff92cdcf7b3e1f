`timescale 1ps/1fs

package lane_pkg;

  // BOUNDARY AND BURST
  localparam real UI_PS = 500.0;
  localparam real LAUNCH_PS = 1600.0;       // clk2x edge that takes a word to the ck1g edge of its bit 0
  localparam real QUARTER_PS = 250.0;       // ck1gq after ck1g
  localparam int  PINS = 9;
  localparam int  BURST = 64;
  localparam int  CODES = 49;
  localparam int  TRIMS = 32;
  localparam int  MAX_POINTS = 4096;

  // MODEL CONSTANTS
  localparam real WORD_SETUP_PS = 150.0;    // word outputs settle ahead of wclk
  localparam real WCLK_HIGH_PS = 500.0;
  localparam real APERTURE_ALLOWANCE_PS = 40.0;   // sampler setup plus hold, taken off the window estimate
  localparam real NOISE_POINT_PS = 250.0;   // idle noise points, about 2 GHz once interpolated
  localparam real IDLE_STEP_PS = 62.5;
  localparam real SCAN_STEP_PS = 2.0;
  localparam real NOISE_PEAK_SIGMAS = 3.0;  // idle noise rms is the peak over this, clipped at the peak

  // PARAMETER TABLE
  // Every name of the parameter file and of the die file, with the physical range a value must lie in. A
  // count of 1 is a plain name; a family of count n takes names family_0 .. family_(n-1), and count 0 means
  // step_points names.
  localparam int FAMILIES = 37;
  localparam int FIRST_DIE_FAMILY = 35;

  task automatic table_entry(input int i, output string family, output int count, output real low, output real high);
    /*verilator no_inline_task*/
    case (i)
      0:  begin family = "vdd_v";           count = 1;  low = 1.0;     high = 2.5;     end
      1:  begin family = "vddq_v";          count = 1;  low = 0.1;     high = 1.0;     end
      2:  begin family = "temp_c";          count = 1;  low = -60.0;   high = 175.0;   end
      3:  begin family = "write_ps";        count = 1;  low = 0.0;     high = 5000.0;  end
      4:  begin family = "enable_ps";       count = 1;  low = 0.0;     high = 3000.0;  end
      5:  begin family = "dqs_pad_rise_ps"; count = 1;  low = 0.0;     high = 3000.0;  end
      6:  begin family = "dqs_pad_fall_ps"; count = 1;  low = 0.0;     high = 3000.0;  end
      7:  begin family = "dqs_swing_mv";    count = 1;  low = 50.0;    high = 2000.0;  end
      8:  begin family = "idle_mv";         count = 1;  low = 1.0;     high = 1000.0;  end
      9:  begin family = "idle_tau_ps";     count = 1;  low = 10.0;    high = 1.0e5;   end
      10: begin family = "strx_rise_ps";    count = 1;  low = 1.0;     high = 2000.0;  end
      11: begin family = "strx_fall_ps";    count = 1;  low = 1.0;     high = 2000.0;  end
      12: begin family = "gate_rise_ps";    count = 1;  low = 1.0;     high = 2000.0;  end
      13: begin family = "gate_fall_ps";    count = 1;  low = 1.0;     high = 2000.0;  end
      14: begin family = "gate_setup_ps";   count = 1;  low = -500.0;  high = 500.0;   end
      15: begin family = "lvl_setup_ps";    count = 1;  low = -500.0;  high = 500.0;   end
      16: begin family = "dline_rise_ps";   count = 49; low = 1.0;     high = 5000.0;  end
      17: begin family = "dline_fall_ps";   count = 49; low = 1.0;     high = 5000.0;  end
      18: begin family = "aperture_r_ps";   count = 1;  low = -500.0;  high = 500.0;   end
      19: begin family = "aperture_f_ps";   count = 1;  low = -500.0;  high = 500.0;   end
      20: begin family = "trim_r_mv";       count = 32; low = -500.0;  high = 500.0;   end
      21: begin family = "trim_f_mv";       count = 32; low = -500.0;  high = 500.0;   end
      22: begin family = "word_ps";         count = 1;  low = 200.0;   high = 10000.0; end
      23: begin family = "dq_rest_mv";      count = 1;  low = -1000.0; high = 1000.0;  end
      24: begin family = "step_dt_ps";      count = 1;  low = 0.1;     high = 100.0;   end
      25: begin family = "step_points";     count = 1;  low = 2.0;     high = 4096.0;  end
      26: begin family = "dq_rise_mv";      count = 0;  low = -2000.0; high = 2000.0;  end
      27: begin family = "dq_fall_mv";      count = 0;  low = -2000.0; high = 2000.0;  end
      28: begin family = "xt_rise_mv";      count = 0;  low = -500.0;  high = 500.0;   end
      29: begin family = "xt_fall_mv";      count = 0;  low = -500.0;  high = 500.0;   end
      30: begin family = "oe_dq_on_ps";     count = 1;  low = -10000.0; high = 10000.0; end
      31: begin family = "oe_dq_off_ps";    count = 1;  low = -10000.0; high = 10000.0; end
      32: begin family = "oe_dqs_on_ps";    count = 1;  low = -10000.0; high = 10000.0; end
      33: begin family = "oe_dqs_off_ps";   count = 1;  low = -10000.0; high = 10000.0; end
      34: begin family = "gate_low_ps";     count = 1;  low = 0.0;     high = 2000.0;  end
      35: begin family = "offset_r_mv";     count = 9;  low = -200.0;  high = 200.0;   end
      36: begin family = "offset_f_mv";     count = 9;  low = -200.0;  high = 200.0;   end
      default: begin family = ""; count = 0; low = 0.0; high = 0.0; end
    endcase
  endtask

  // RANDOM NUMBERS
  // xorshift64* seeded through splitmix64, and Box-Muller, in plain 64-bit arithmetic so that Verilator and
  // Icarus draw the same sequence.
  function automatic longint unsigned splitmix(longint unsigned x);
    longint unsigned z;
    z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 64'd0) ? 64'h2545F4914F6CDD1D : z;
  endfunction

  function automatic longint unsigned xorshift(longint unsigned x);
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  function automatic real uniform(longint unsigned x);
    longint unsigned scrambled;
    scrambled = x * 64'd2685821657736338717;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real box_muller(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // TEXT
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A decimal number: sign, digits with at most one point, and an optional exponent.
  function automatic bit is_number(string text);
    /*verilator no_inline_task*/
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // The first two words of a line with its comment removed, and how many words it holds.
  task automatic split_line(input string line, output string name, output string value, output int words);
    /*verilator no_inline_task*/
    int i, start;
    string word;
    name = "";
    value = "";
    words = 0;
    i = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) begin
        i++;
      end else begin
        start = i;
        while (i < line.len() && line[i] != "#" && !is_space(line[i])) i++;
        word = line.substr(start, i - 1);
        if (words == 0) name = word;
        if (words == 1) value = word;
        words++;
      end
    end
  endtask

  // family_12 is element 12 of family; a name without a numeric suffix has index -1.
  task automatic split_name(input string name, output string family, output int index);
    /*verilator no_inline_task*/
    int cut;
    string digits;
    cut = -1;
    for (int i = 0; i < name.len(); i++) if (name[i] == "_") cut = i;
    family = name;
    index = -1;
    if (cut <= 0 || cut == name.len() - 1) return;
    for (int i = cut + 1; i < name.len(); i++) if (!is_digit(name[i])) return;
    family = name.substr(0, cut - 1);
    digits = name.substr(cut + 1, name.len() - 1);
    index = digits.atoi();
  endtask

endpackage
