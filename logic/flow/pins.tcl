# enables and bias_en face the core, clock and pd the chip's logic
set_io_pin_constraint -direction output -region top:*
set_io_pin_constraint -pin_names {clk pd} -region bottom:*
