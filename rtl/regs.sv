// Register file of the controller.
module regs #(
  parameter int PINS = 9
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [7:0]          reg_addr,
  input  logic                reg_write,
  input  logic [31:0]         reg_wdata,
  output logic [31:0]         reg_rdata,

  // CONTROL
  output logic                start,
  output logic                restart,
  output logic [2:0]          skip,
  output logic                dbi_enable,
  output logic [1:0]          prbs_select,
  output logic                prbs_run,

  // TIMING
  output logic [7:0]          scan_first,
  output logic [7:0]          train_hold,
  output logic [7:0]          mission_hold,
  output logic [7:0]          read_gap,
  output logic [7:0]          settle,
  output logic [31:0]         vref_wait,
  output logic [31:0]         timeout_offset,
  output logic [31:0]         timeout_gate,
  output logic [31:0]         timeout_centre,

  // OVERRIDES
  output logic                gate_override,
  output logic [7:0]          gate_value,
  output logic                delay_override,
  output logic [5:0]          delay_value,
  output logic [2*PINS-1:0]   trim_override,    // R of pin p at p, F at PINS + p
  output logic [5*2*PINS-1:0] trim_value,       // two's complement, same order

  // STATUS AND FLAGS
  input  logic                clear,            // restart clears the flags
  input  logic [2:0]          step,
  input  logic                ready,
  input  logic                host_ready,
  input  logic                busy,
  input  logic [9:0]          set_errors,
  input  logic [2:0]          set_alarms,       // false window, isolated point, centre run at an end
  output logic                error,
  output logic                alarm,

  // RESULTS
  input  logic [2*PINS-1:0]   cal_failed,
  input  logic [5*2*PINS-1:0] trained_trims,    // two's complement
  input  logic [5*2*PINS-1:0] trim_codes,       // as driven, sign and magnitude
  input  logic [7:0]          gate_trained,
  input  logic                gate_taken,
  input  logic [7:0]          gate_run_first,
  input  logic [7:0]          gate_run_last,
  input  logic [5:0]          gate_runs,
  input  logic [5:0]          gate_low_openings,
  input  logic [7:0]          gate_position,    // as used
  input  logic [5:0]          centre_trained,
  input  logic [5:0]          centre_run_first,
  input  logic [5:0]          centre_run_last,
  input  logic                centre_at_end,
  input  logic [PINS-1:0]     pin_mask,
  input  logic [5:0]          delay_code,       // as driven
  output logic [4:0]          curve_index,
  input  logic [31:0]         curve_word,
  output logic [5:0]          table_index,
  input  logic [PINS-1:0]     table_word,

  // PRBS COUNTERS
  input  logic                prbs_begin,
  input  logic                prbs_count,
  input  logic [7*PINS-1:0]   prbs_errors       // errors of the last burst, pin p at 7p
);

  // ADDRESSES
  localparam logic [7:0] CONTROL        = 8'h00, STATUS         = 8'h01, ERRORS         = 8'h02,
                         ALARMS         = 8'h03, CAL_FAIL       = 8'h04, GATE_RESULT    = 8'h05,
                         GATE_COUNTS    = 8'h06, CENTRE_RESULT  = 8'h07, PIN_MASK       = 8'h08,
                         CODES          = 8'h09, TRIMS          = 8'h10, GATE_OVERRIDE  = 8'h20,
                         DELAY_OVERRIDE = 8'h21, TRIM_OVERRIDE  = 8'h22, SCAN_FIRST     = 8'h40,
                         HOLDS          = 8'h41, READ_GAP       = 8'h42, SETTLE         = 8'h43,
                         VREF_WAIT      = 8'h44, TIMEOUT_OFFSET = 8'h45, TIMEOUT_GATE   = 8'h46,
                         TIMEOUT_CENTRE = 8'h47, PRBS_BITS      = 8'h50, PRBS_ERRORS    = 8'h51,
                         CURVE          = 8'h60, TABLE          = 8'h80;

  logic [9:0]  errors;
  logic [3:0]  alarms;
  logic        prbs_clear;
  logic [31:0] prbs_bits;
  logic [31:0] prbs_error_count [PINS];
  logic        range_error;
  logic        trim_hit;
  logic        gate_in_range, delay_in_range, trim_in_range, scan_in_range;
  logic        written_in_range;
  logic [31:0] trim_word     [PINS];
  logic [31:0] override_word [2*PINS];
  logic [31:0] read_word;

  assign error       = |errors;
  assign alarm       = |alarms;
  assign curve_index = reg_addr[4:0];
  assign table_index = reg_addr[5:0] - TABLE[5:0];
  assign trim_hit    = reg_addr >= TRIM_OVERRIDE && reg_addr < TRIM_OVERRIDE + 8'(2*PINS);

  // RANGE OF CODE WRITES
  // A gate position must lie inside the scan, a delay code at most 48, a
  // trim within 15 of zero and the first scan position low enough for the
  // scan to end by 255. A write outside is refused and flagged.
  // Each register's write checks its own range only, so that the write enables of the others do not wait for
  // the comparisons.
  assign gate_in_range  = reg_wdata[7:0] >= scan_first && {1'b0, reg_wdata[7:0]} <= {1'b0, scan_first} + 9'd31;
  assign delay_in_range = reg_wdata[7:0] <= 8'd48;
  assign trim_in_range  = $signed(reg_wdata[7:0]) >= -8'sd15 && $signed(reg_wdata[7:0]) <= 8'sd15;
  assign scan_in_range  = reg_wdata[7:0] <= 8'd224;

  always_comb begin
    written_in_range = 1'b1;
    if (reg_addr == GATE_OVERRIDE)
      written_in_range = gate_in_range;
    else if (reg_addr == DELAY_OVERRIDE)
      written_in_range = delay_in_range;
    else if (trim_hit)
      written_in_range = trim_in_range;
    else if (reg_addr == SCAN_FIRST)
      written_in_range = scan_in_range;
  end

  assign range_error = reg_write && !written_in_range;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start          <= 1'b0;
      restart        <= 1'b0;
      prbs_clear     <= 1'b0;
      skip           <= 3'd0;
      dbi_enable     <= 1'b1;
      prbs_select    <= 2'd0;
      prbs_run       <= 1'b0;
      scan_first     <= 8'd24;
      train_hold     <= 8'd65;
      mission_hold   <= 8'd67;
      read_gap       <= 8'd5;
      settle         <= 8'd8;
      vref_wait      <= 32'd250;
      timeout_offset <= 32'd4096;
      timeout_gate   <= 32'd32768;
      timeout_centre <= 32'd8192;
      gate_override  <= 1'b0;
      gate_value     <= 8'd0;
      delay_override <= 1'b0;
      delay_value    <= 6'd0;
      trim_override  <= '0;
      trim_value     <= '0;
    end else begin
      start      <= 1'b0;
      restart    <= 1'b0;
      prbs_clear <= 1'b0;
      if (reg_write)
        case (reg_addr)
          CONTROL: begin
            start       <= reg_wdata[0];
            restart     <= reg_wdata[1];
            skip        <= reg_wdata[4:2];
            dbi_enable  <= reg_wdata[5];
            prbs_select <= reg_wdata[7:6];
            prbs_run    <= reg_wdata[8];
            prbs_clear  <= reg_wdata[9];
          end
          GATE_OVERRIDE:
            if (gate_in_range) begin
              gate_value    <= reg_wdata[7:0];
              gate_override <= reg_wdata[31];
            end
          DELAY_OVERRIDE:
            if (delay_in_range) begin
              delay_value    <= reg_wdata[5:0];
              delay_override <= reg_wdata[31];
            end
          SCAN_FIRST:     if (scan_in_range) scan_first <= reg_wdata[7:0];
          HOLDS:          {mission_hold, train_hold} <= reg_wdata[15:0];
          READ_GAP:       read_gap       <= reg_wdata[7:0];
          SETTLE:         settle         <= reg_wdata[7:0];
          VREF_WAIT:      vref_wait      <= reg_wdata;
          TIMEOUT_OFFSET: timeout_offset <= reg_wdata;
          TIMEOUT_GATE:   timeout_gate   <= reg_wdata;
          TIMEOUT_CENTRE: timeout_centre <= reg_wdata;
          default:
            for (int s = 0; s < 2*PINS; s++)
              if (reg_addr == TRIM_OVERRIDE + 8'(s) && trim_in_range) begin
                trim_value[5*s +: 5] <= reg_wdata[4:0];
                trim_override[s]     <= reg_wdata[31];
              end
        endcase
    end

  // FLAGS, WRITE ONE TO CLEAR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors <= '0;
      alarms <= '0;
    end else if (clear) begin
      errors <= '0;
      alarms <= '0;
    end else begin
      errors <= (errors & ~(reg_write && reg_addr == ERRORS ? reg_wdata[9:0] : 10'd0)) | set_errors;
      alarms <= (alarms & ~(reg_write && reg_addr == ALARMS ? reg_wdata[3:0] : 4'd0))
                | {range_error, set_alarms};
    end

  // PRBS COUNTERS, SATURATING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs_bits <= '0;
      for (int p = 0; p < PINS; p++) prbs_error_count[p] <= '0;
    end else if (prbs_clear || prbs_begin) begin
      prbs_bits <= '0;
      for (int p = 0; p < PINS; p++) prbs_error_count[p] <= '0;
    end else if (prbs_count) begin
      prbs_bits <= prbs_bits > 32'hffff_ffbf ? 32'hffff_ffff : prbs_bits + 32'd64;
      for (int p = 0; p < PINS; p++)
        prbs_error_count[p] <= prbs_error_count[p] > 32'hffff_ffff - 32'd64 ? 32'hffff_ffff
                               : prbs_error_count[p] + {25'd0, prbs_errors[7*p +: 7]};
    end

  // READS
  // No two addresses overlap, so every word is decoded on its own and the words are ORed, rather than chained by
  // priority behind the address comparisons.
  always_comb
    for (int p = 0; p < PINS; p++)
      trim_word[p] = {3'd0, trim_codes[5*(PINS + p) +: 5], 3'd0, trim_codes[5*p +: 5],
                      {3{trained_trims[5*(PINS + p) + 4]}}, trained_trims[5*(PINS + p) +: 5],
                      {3{trained_trims[5*p + 4]}}, trained_trims[5*p +: 5]};

  always_comb
    for (int s = 0; s < 2*PINS; s++)
      override_word[s] = {trim_override[s], 23'd0, {3{trim_value[5*s + 4]}}, trim_value[5*s +: 5]};

  always_comb begin
    read_word = 32'd0;
    case (reg_addr)
      CONTROL:        read_word = {22'd0, 1'b0, prbs_run, prbs_select, dbi_enable, skip, 2'b00};
      STATUS:         read_word = {21'd0, step, 3'd0, busy, host_ready, alarm, error, ready};
      ERRORS:         read_word = {22'd0, errors};
      ALARMS:         read_word = {28'd0, alarms};
      CAL_FAIL:       read_word = {{(32-2*PINS){1'b0}}, cal_failed};
      GATE_RESULT:    read_word = {7'd0, gate_taken, gate_run_last, gate_run_first, gate_trained};
      GATE_COUNTS:    read_word = {18'd0, gate_low_openings, 2'd0, gate_runs};
      CENTRE_RESULT:  read_word = {7'd0, centre_at_end, 2'd0, centre_run_last, 2'd0, centre_run_first,
                                   2'd0, centre_trained};
      PIN_MASK:       read_word = {{(32-PINS){1'b0}}, pin_mask};
      CODES:          read_word = {18'd0, delay_code, gate_position};
      GATE_OVERRIDE:  read_word = {gate_override, 23'd0, gate_value};
      DELAY_OVERRIDE: read_word = {delay_override, 25'd0, delay_value};
      SCAN_FIRST:     read_word = {24'd0, scan_first};
      HOLDS:          read_word = {16'd0, mission_hold, train_hold};
      READ_GAP:       read_word = {24'd0, read_gap};
      SETTLE:         read_word = {24'd0, settle};
      VREF_WAIT:      read_word = vref_wait;
      TIMEOUT_OFFSET: read_word = timeout_offset;
      TIMEOUT_GATE:   read_word = timeout_gate;
      TIMEOUT_CENTRE: read_word = timeout_centre;
      PRBS_BITS:      read_word = prbs_bits;
      default:        ;
    endcase
  end

  always_comb begin
    reg_rdata = read_word;
    for (int p = 0; p < PINS; p++) begin
      reg_rdata |= {32{reg_addr == TRIMS + 8'(p)}} & trim_word[p];
      reg_rdata |= {32{reg_addr == PRBS_ERRORS + 8'(p)}} & prbs_error_count[p];
    end
    for (int s = 0; s < 2*PINS; s++)
      reg_rdata |= {32{reg_addr == TRIM_OVERRIDE + 8'(s)}} & override_word[s];
    reg_rdata |= {32{reg_addr >= CURVE && reg_addr < TABLE}} & curve_word;
    reg_rdata |= {32{reg_addr >= TABLE && reg_addr < TABLE + 8'd49}} & {{(32-PINS){1'b0}}, table_word};
  end

endmodule
