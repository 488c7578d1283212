// pinclock_logic's sources, package first (read by the logic bench, Yosys, Verilator and Icarus)
rtl/pinclock_pkg.sv
rtl/pinclock_sync2.sv
rtl/pinclock_rst_sync.sv
rtl/pinclock_div8_count.sv
rtl/pinclock_count_sync.sv
rtl/pinclock_window.sv
rtl/pinclock_band_search.sv
rtl/pinclock_gain_trim.sv
rtl/pinclock_lock_detect.sv
rtl/pinclock_amp_watch.sv
rtl/pinclock_regs.sv
rtl/pinclock_sequencer.sv
rtl/pinclock_logic.sv
