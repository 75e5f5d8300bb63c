// Control and status registers on the word clock, read data registered
module regs
  import byte_logic_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  reg_write,
  input  logic [5:0]            reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]           reg_wdata,  // bits 31:24 are reserved
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]           reg_rdata,

  // control
  output logic                  start,
  output logic                  prbs_check,
  output logic                  user_data,
  output logic                  vddr_on,
  output logic                  offset_set,
  output logic                  delay_set,
  output logic                  cal_on,
  output logic                  tx_on,
  output logic [6:0]            delay_set_code,
  output logic [6*Pins-1:0]     offset_set_code,

  // status
  input  phase_e                phase,
  input  cause_e                cause,
  input  logic [Pins-1:0]       trained,
  input  logic [15:0]           train_cycles,
  input  logic [6:0]            delay_code,
  input  logic [6*Pins-1:0]     os_code,
  input  logic [Pins-1:0][3:0]  rotation,
  input  logic [6:0]            eye_centre,
  input  logic [6:0]            eye_start,
  input  logic [7:0]            eye_length,
  input  logic [Pins-1:0][15:0] errors
);

  logic [7:1]          ctrl_q;
  logic [6:0]          delay_set_q;
  logic [6*Pins-1:0]   offset_set_q;
  logic [31:0]         rdata_q, rdata_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_q       <= '0;
      delay_set_q  <= '0;
      offset_set_q <= {Pins{OffsetMidCode}};
    end else if (reg_write) begin
      unique case (reg_addr)
        AddrCtrl:        ctrl_q             <= reg_wdata[7:1];
        AddrDelaySet:    delay_set_q        <= reg_wdata[6:0];
        AddrOffsetSetLo: offset_set_q[23:0]  <= reg_wdata[23:0];
        AddrOffsetSetHi: offset_set_q[47:24] <= reg_wdata[23:0];
        default: ;
      endcase
    end
  end

  assign start           = reg_write && reg_addr == AddrCtrl && reg_wdata[0];
  assign prbs_check      = ctrl_q[1];
  assign user_data       = ctrl_q[2];
  assign vddr_on         = ctrl_q[3];
  assign offset_set      = ctrl_q[4];
  assign delay_set       = ctrl_q[5];
  assign cal_on          = ctrl_q[6];
  assign tx_on           = ctrl_q[7];
  assign delay_set_code  = delay_set_q;
  assign offset_set_code = offset_set_q;

  // read
  always_comb begin
    rdata_d = '0;
    unique case (reg_addr)
      AddrCtrl:        rdata_d[7:1]  = ctrl_q;
      AddrStatus:      rdata_d       = {train_cycles, trained, cause, phase};
      AddrDelay:       rdata_d[6:0]  = delay_code;
      AddrOffsetLo:    rdata_d[23:0] = os_code[23:0];
      AddrOffsetHi:    rdata_d[23:0] = os_code[47:24];
      AddrAlign:       rdata_d       = rotation;
      AddrDelaySet:    rdata_d[6:0]  = delay_set_q;
      AddrEye:         rdata_d       = {8'd0, eye_length, 1'b0, eye_start, 1'b0, eye_centre};
      AddrOffsetSetLo: rdata_d[23:0] = offset_set_q[23:0];
      AddrOffsetSetHi: rdata_d[23:0] = offset_set_q[47:24];
      default: begin
        if (reg_addr[5:3] == AddrErrors[5:3]) rdata_d[15:0] = errors[reg_addr[2:0]];
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata_q <= '0;
    else        rdata_q <= rdata_d;
  end

  assign reg_rdata = rdata_q;

endmodule
