rtl/byte_logic_pkg.sv
rtl/reset_sync.sv
rtl/sync_ff.sv
rtl/clock_gate.sv
rtl/prbs7_gen.sv
rtl/prbs7_check.sv
rtl/tx_gearbox.sv
rtl/rx_gearbox.sv
rtl/word_aligner.sv
rtl/dly_code.sv
rtl/train_seq.sv
rtl/regs.sv
rtl/byte_logic.sv
