// -----------------------------------------------------------------------------
// baton_lock_detector.sv  Lock and loss-of-lock detection
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_lock_detector (
  input  logic        clk,
  input  logic        rst,
  input  logic        track,
  input  logic        may_lock,
  input  logic        watch,
  input  logic        clear,
  input  logic        bb,
  input  logic [11:0] edges,
  input  logic [9:0]  fine_code,
  output logic        locked,
  output logic        lost,
  output logic        loss_of_lock,
  output logic [7:0]  lol_count
);

  // ===========================================================================
  // Constants
  // ===========================================================================

  localparam logic [7:0]  LONGEST_RUN = 8'd8;
  localparam logic [7:0]  LOL_RUN     = 8'd128;
  localparam logic [6:0]  QUIET       = 7'd64;
  localparam logic [11:0] WINDOW      = 12'd128;
  localparam logic [11:0] LONG_WINDOW = 12'd512;

  logic             last_bb;
  logic [7:0]       run_length;
  logic             run_long;
  logic             run_full;
  logic [6:0]       quiet;
  logic [4:0]       phase;
  logic             mark;
  logic [1:0]       quarter;
  logic [3:0][11:0] snapshot;
  logic [2:0]       marks_tracked;
  logic [11:0]      count;
  logic             count_ok;
  logic [2:0][8:0]  window_counts;
  logic [2:0]       windows_locked;
  logic [11:0]      long_count;
  logic             long_bad;
  logic             rail;
  logic             rail_seen;
  logic             declare;
  logic             loss;

  // ===========================================================================
  // Runs of equal decisions
  // ===========================================================================

  assign run_long = track && bb == last_bb && run_length >= LONGEST_RUN;
  assign run_full = track && bb == last_bb && run_length == LOL_RUN - 8'd1;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      last_bb    <= 1'b0;
      run_length <= '0;
      quiet      <= '0;
    end else begin
      last_bb <= bb;

      if (!track) begin
        run_length <= '0;
      end else if (run_length == '0 || bb != last_bb) begin
        run_length <= 8'd1;
      end else if (run_length != LOL_RUN) begin
        run_length <= run_length + 8'd1;
      end

      if (!track || run_long) begin
        quiet <= '0;
      end else if (quiet != QUIET) begin
        quiet <= quiet + 7'd1;
      end
    end
  end

  // ===========================================================================
  // Edge counts
  // ===========================================================================

  // A snapshot every 32 cycles gives a 128-cycle count at each mark. Every
  // fourth mark also files that count, and three filed counts with the
  // current one make the 512-cycle count.
  assign mark       = phase == 5'd31;
  assign count      = edges - snapshot[3];
  assign count_ok   = count >= WINDOW - 12'd1 && count <= WINDOW + 12'd1;
  assign long_count = {3'd0, count[8:0]} + {3'd0, window_counts[0]}
                    + {3'd0, window_counts[1]} + {3'd0, window_counts[2]};
  assign long_bad   = long_count < LONG_WINDOW - 12'd1 || long_count > LONG_WINDOW + 12'd1
                   || count > 12'd511;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      phase         <= '0;
      quarter       <= '0;
      snapshot      <= '0;
      marks_tracked <= '0;
      window_counts <= '0;
    end else begin
      phase <= phase + 5'd1;

      if (mark) begin
        quarter  <= quarter + 2'd1;
        snapshot <= {snapshot[2:0], edges};

        if (!track) begin
          marks_tracked <= '0;
        end else if (marks_tracked != 3'd4) begin
          marks_tracked <= marks_tracked + 3'd1;
        end

        if (quarter == 2'd3) begin
          window_counts <= {window_counts[1:0], count > 12'd511 ? 9'd511 : count[8:0]};
        end
      end else if (!track) begin
        marks_tracked <= '0;
      end
    end
  end

  // ===========================================================================
  // Lock and loss of lock
  // ===========================================================================

  assign rail    = fine_code == 10'd0 || fine_code == 10'd1023;
  assign declare = track && may_lock && !locked && mark && quiet == QUIET
                && marks_tracked == 3'd4 && count_ok;

  // Locked, every check acts. Before lock, a run of 128 and a rail are
  // flagged only where watch is set (manual mode).
  assign loss = track && (locked ? run_full || rail
                                 || (mark && quarter == 2'd3 && windows_locked == 3'd4 && long_bad)
                                 : watch && (run_full || (rail && !rail_seen)));

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      locked         <= 1'b0;
      lost           <= 1'b0;
      windows_locked <= '0;
      rail_seen      <= 1'b0;
      loss_of_lock   <= 1'b0;
      lol_count      <= '0;
    end else begin
      lost      <= loss;
      rail_seen <= track && rail;

      if (!track || loss) begin
        locked <= 1'b0;
      end else if (declare) begin
        locked <= 1'b1;
      end

      // Filed counts taken since lock
      if (!locked || loss) begin
        windows_locked <= '0;
      end else if (mark && quarter == 2'd3 && windows_locked != 3'd4) begin
        windows_locked <= windows_locked + 3'd1;
      end

      if (clear) begin
        loss_of_lock <= 1'b0;
        lol_count    <= '0;
      end else if (loss) begin
        loss_of_lock <= 1'b1;
        if (lol_count != '1) begin
          lol_count <= lol_count + 8'd1;
        end
      end
    end
  end

endmodule
