// Shared constants of the byte logic
package byte_logic_pkg;

  localparam int unsigned Pins = 8;
  localparam int unsigned WordBits = 16;
  localparam int unsigned DelayCodes = 128;

  // Sequencer phases, as read back in STATUS
  typedef enum logic [3:0] {
    PhaseIdle   = 4'd0,
    PhaseWait   = 4'd1,
    PhaseOffset = 4'd2,
    PhaseStrobe = 4'd3,
    PhaseCentre = 4'd4,
    PhaseAlign  = 4'd5,
    PhaseDone   = 4'd6,
    PhaseFail   = 4'd7
  } phase_e;

  typedef enum logic [3:0] {
    CauseNone       = 4'd0,
    CauseNoEye      = 4'd1,
    CauseOffsetRail = 4'd2,
    CauseTimeout    = 4'd3
  } cause_e;

  // Phase bounds in word clocks
  localparam int unsigned WaitCycles     = 256;
  localparam int unsigned OffsetBound    = 64;
  localparam int unsigned StrobeBound    = 2048;
  localparam int unsigned CentreBound    = 128;
  localparam int unsigned AlignBound     = 32;
  localparam int unsigned TrainingBound  = 3584;

  // Dwell of one search or sweep step
  localparam int unsigned FlushWords       = 8;
  localparam int unsigned OffsetCountWords = 2;
  localparam int unsigned StrobeCountWords = 8;

  // Known word for the word aligner. Its 16 rotations differ from it in at least 8 bits, and
  // its runs are at most 3 bits long. Odd pins send its complement, so neighbours switch in
  // opposite phase as they do under PRBS training.
  localparam logic [15:0] AlignWord = 16'hED14;
  localparam int unsigned AlignMatches = 4;

  localparam logic [5:0] OffsetMidCode = 6'b100000;

  // Register addresses
  localparam logic [5:0] AddrCtrl          = 6'h00;
  localparam logic [5:0] AddrStatus        = 6'h01;
  localparam logic [5:0] AddrDelay         = 6'h02;
  localparam logic [5:0] AddrOffsetLo      = 6'h03;
  localparam logic [5:0] AddrOffsetHi      = 6'h04;
  localparam logic [5:0] AddrAlign         = 6'h05;
  localparam logic [5:0] AddrDelaySet      = 6'h06;
  localparam logic [5:0] AddrEye           = 6'h07;
  localparam logic [5:0] AddrErrors        = 6'h08;
  localparam logic [5:0] AddrOffsetSetLo   = 6'h10;
  localparam logic [5:0] AddrOffsetSetHi   = 6'h11;

  function automatic logic [4:0] popcount16(input logic [15:0] word);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(word[i]);
    return count;
  endfunction

endpackage
