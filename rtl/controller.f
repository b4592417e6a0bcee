rtl/sync2.sv
rtl/reset_sync.sv
rtl/fbc_counter.sv
rtl/count_window.sv
rtl/band_search.sv
rtl/lock_detect.sv
rtl/register_block.sv
rtl/sequencer.sv
rtl/controller.sv
