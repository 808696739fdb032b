# Inputs from the chip's controller on the left, switch drives to the core on the right
set_io_pin_constraint -pin_names {CLK RST_N EN TEST_EN SEL} -region left:*
set_io_pin_constraint -pin_names {DET_EN REP_EN SW_DET SW_REP} -region right:*
