module hebilock_registers
  import hebilock_registers_pkg::*;
(
  input  logic          clock,
  input  logic          reset_n,

  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [5:0]    paddr,
  input  logic [15:0]   pwdata,
  output logic [15:0]   prdata,
  output logic          pready,
  output logic          pslverr,

  output logic          start,
  output logic [2:0]    ratio_request,
  output logic [15:0]   fraction_request,
  output logic          fraction_write,
  output logic [1:0]    mode_request,
  output logic          hold_trims,
  output logic [41:0]   trims_start,
  output logic          trims_write,
  output logic [15:0]   trim_constant,
  output logic [7:0]    gain_curvature,
  output logic          band_manual,
  output logic [4:0]    band_override,
  output logic          icp_manual,
  output logic [3:0]    icp_override,
  output logic [255:0]  pump_table,

  input  status_state_t state,
  input  logic          busy,
  input  logic          locked,
  input  logic          lock_lost,
  input  logic          calibration_failed,
  input  logic          gain_implausible,
  input  logic          out_of_reach,
  input  logic          value_out_of_range,
  input  logic          fraction_kept,
  input  logic          fraction_recalibrated,
  input  logic [41:0]   trims,
  input  logic [4:0]    band,
  input  logic [3:0]    icp,
  input  logic [14:0]   band_count,
  input  logic [14:0]   gain_low_count,
  input  logic [14:0]   gain_high_count,
  input  logic [14:0]   lock_count
);

  localparam logic [6:0] PUMP_TABLE_END = 7'(PUMP_TABLE_ADDRESS) + 7'(PUMP_TABLE_COUNT * PUMP_TABLE_STRIDE);
  localparam logic [6:0] PHASE_TRIM_END = 7'(PHASE_TRIM_ADDRESS) + 7'(PHASE_TRIM_COUNT * PHASE_TRIM_STRIDE);

  logic        access;
  logic        writing;
  logic        in_table;
  logic [3:0]  table_index;
  logic        in_trims;
  logic [1:0]  pair_index;
  logic [15:0] ratio_value;
  logic [15:0] override_value;
  logic [15:0] read_value;
  logic        known;
  logic        writable;

  assign access      = psel && penable;
  assign writing     = access && pwrite;
  assign in_table    = (paddr >= PUMP_TABLE_ADDRESS) && (7'(paddr) < PUMP_TABLE_END);
  assign table_index = 4'((paddr - PUMP_TABLE_ADDRESS) >> 1);
  assign in_trims    = (paddr >= PHASE_TRIM_ADDRESS) && (7'(paddr) < PHASE_TRIM_END);
  assign pair_index  = 2'((paddr - PHASE_TRIM_ADDRESS) >> 1);

  assign ratio_value = 16'(ratio_request) << RATIO_CODE_LSB |
                       16'(mode_request) << RATIO_MODE_LSB |
                       16'(hold_trims) << RATIO_HOLD_TRIMS_LSB;

  assign override_value = 16'(band_manual) << OVERRIDE_BAND_MANUAL_LSB |
                          16'(icp_manual) << OVERRIDE_ICP_MANUAL_LSB |
                          16'(band_override) << OVERRIDE_BAND_LSB |
                          16'(icp_override) << OVERRIDE_ICP_LSB;

  // read multiplexer
  always_comb begin
    read_value = '0;
    known      = 1'b1;
    writable   = 1'b1;
    if (paddr[0]) begin
      known = 1'b0;
    end else if (in_table) begin
      read_value = pump_table[table_index*16 +: 16];
    end else if (in_trims) begin
      read_value = 16'(trims[pair_index*14 +: 7]) << PHASE_TRIM_EVEN_LSB |
                   16'(trims[pair_index*14 + 7 +: 7]) << PHASE_TRIM_ODD_LSB;
    end else begin
      case (paddr)
        CONTROL_ADDRESS:       read_value = '0;
        RATIO_ADDRESS:         read_value = ratio_value;
        STATUS_ADDRESS: begin
          read_value = 16'(locked) << STATUS_LOCKED_LSB |
                       16'(lock_lost) << STATUS_LOCK_LOST_LSB |
                       16'(calibration_failed) << STATUS_CALIBRATION_FAILED_LSB |
                       16'(busy) << STATUS_BUSY_LSB |
                       16'(gain_implausible) << STATUS_GAIN_IMPLAUSIBLE_LSB |
                       16'(out_of_reach) << STATUS_OUT_OF_REACH_LSB |
                       16'(value_out_of_range) << STATUS_VALUE_OUT_OF_RANGE_LSB |
                       16'(fraction_kept) << STATUS_FRACTION_KEPT_LSB |
                       16'(fraction_recalibrated) << STATUS_FRACTION_RECALIBRATED_LSB |
                       16'(state) << STATUS_STATE_LSB;
          writable = 1'b0;
        end
        CODES_ADDRESS: begin
          read_value = 16'(band) << CODES_BAND_LSB | 16'(icp) << CODES_ICP_LSB;
          writable   = 1'b0;
        end
        BAND_COUNT_ADDRESS: begin
          read_value = 16'(band_count);
          writable   = 1'b0;
        end
        GAIN_LOW_COUNT_ADDRESS: begin
          read_value = 16'(gain_low_count);
          writable   = 1'b0;
        end
        GAIN_HIGH_COUNT_ADDRESS: begin
          read_value = 16'(gain_high_count);
          writable   = 1'b0;
        end
        LOCK_COUNT_ADDRESS: begin
          read_value = 16'(lock_count);
          writable   = 1'b0;
        end
        TRIM_CONSTANT_ADDRESS:  read_value = trim_constant;
        GAIN_CURVATURE_ADDRESS: read_value = 16'(gain_curvature);
        OVERRIDE_ADDRESS:       read_value = override_value;
        FRACTION_ADDRESS:       read_value = fraction_request;
        default:                known = 1'b0;
      endcase
    end
  end

  // An unknown address, a write to a read-only register, a ratio code above 4 or a mode above 1 is
  // refused.
  assign pready  = 1'b1;
  assign prdata  = (access && !pwrite && known) ? read_value : '0;
  assign pslverr = access && (!known || (pwrite && !writable) ||
                              (pwrite && paddr == RATIO_ADDRESS &&
                               (pwdata[RATIO_CODE_LSB +: RATIO_CODE_WIDTH] > 3'd4 ||
                                pwdata[RATIO_MODE_LSB +: RATIO_MODE_WIDTH] > 2'd1)));

  // register writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      start          <= 1'b0;
      ratio_request  <= RATIO_RESET[RATIO_CODE_LSB +: RATIO_CODE_WIDTH];
      trim_constant  <= TRIM_CONSTANT_RESET;
      gain_curvature <= GAIN_CURVATURE_RESET[GAIN_CURVATURE_VALUE_LSB +: GAIN_CURVATURE_VALUE_WIDTH];
      band_manual    <= OVERRIDE_RESET[OVERRIDE_BAND_MANUAL_LSB];
      icp_manual     <= OVERRIDE_RESET[OVERRIDE_ICP_MANUAL_LSB];
      band_override  <= OVERRIDE_RESET[OVERRIDE_BAND_LSB +: OVERRIDE_BAND_WIDTH];
      icp_override   <= OVERRIDE_RESET[OVERRIDE_ICP_LSB +: OVERRIDE_ICP_WIDTH];
      pump_table     <= PUMP_TABLE_RESET;
      fraction_request  <= FRACTION_RESET;
      fraction_write    <= 1'b0;
      mode_request      <= RATIO_RESET[RATIO_MODE_LSB +: RATIO_MODE_WIDTH];
      hold_trims        <= RATIO_RESET[RATIO_HOLD_TRIMS_LSB];
      trims_write       <= 1'b0;
      for (int k = 0; k < PHASE_TRIM_COUNT; k++) begin
        trims_start[k*14 +: 7]     <= PHASE_TRIM_RESET[k*16 + PHASE_TRIM_EVEN_LSB +: PHASE_TRIM_EVEN_WIDTH];
        trims_start[k*14 + 7 +: 7] <= PHASE_TRIM_RESET[k*16 + PHASE_TRIM_ODD_LSB +: PHASE_TRIM_ODD_WIDTH];
      end
    end else begin
      start          <= 1'b0;
      fraction_write <= 1'b0;
      trims_write    <= 1'b0;
      if (writing && !pslverr) begin
        if (in_table) begin
          pump_table[table_index*16 +: 16] <= pwdata;
        end else if (in_trims) begin
          trims_start[pair_index*14 +: 7]     <= pwdata[PHASE_TRIM_EVEN_LSB +: PHASE_TRIM_EVEN_WIDTH];
          trims_start[pair_index*14 + 7 +: 7] <= pwdata[PHASE_TRIM_ODD_LSB +: PHASE_TRIM_ODD_WIDTH];
          trims_write                         <= 1'b1;
        end else begin
          case (paddr)
            CONTROL_ADDRESS:        start <= pwdata[CONTROL_START_LSB];
            RATIO_ADDRESS: begin
              ratio_request <= pwdata[RATIO_CODE_LSB +: RATIO_CODE_WIDTH];
              mode_request  <= pwdata[RATIO_MODE_LSB +: RATIO_MODE_WIDTH];
              hold_trims    <= pwdata[RATIO_HOLD_TRIMS_LSB];
            end
            TRIM_CONSTANT_ADDRESS:  trim_constant <= pwdata;
            GAIN_CURVATURE_ADDRESS: gain_curvature <= pwdata[GAIN_CURVATURE_VALUE_LSB +: GAIN_CURVATURE_VALUE_WIDTH];
            FRACTION_ADDRESS: begin
              fraction_request <= pwdata;
              fraction_write   <= 1'b1;
            end
            OVERRIDE_ADDRESS: begin
              band_manual   <= pwdata[OVERRIDE_BAND_MANUAL_LSB];
              icp_manual    <= pwdata[OVERRIDE_ICP_MANUAL_LSB];
              band_override <= pwdata[OVERRIDE_BAND_LSB +: OVERRIDE_BAND_WIDTH];
              icp_override  <= pwdata[OVERRIDE_ICP_LSB +: OVERRIDE_ICP_WIDTH];
            end
            default: ;
          endcase
        end
      end
    end

endmodule
