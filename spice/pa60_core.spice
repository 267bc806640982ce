* pa60_core: driver, output pair, adaptive bias and bias DAC with their wiring

.subckt pa60_core drv_in_p drv_in_n vb_driver drv_out_p drv_out_n pa_in_p pa_in_n vb_out
+ pa_out_p pa_out_n code0 code1 code2 code3 code4 adaptive_en vcc vss

* rf stages
xdriver drv_in_p drv_in_n drv_out_p drv_out_n vb_driver ib_driver vcc vss pa60_driver
xoutput pa_in_p pa_in_n pa_out_p pa_out_n vss pa60_output

* bias
xadaptive pa_out_p pa_out_n ib_output vb_out adaptive_en vcc vss pa60_adaptive_bias
xdac code0 code1 code2 code3 code4 ib_output ib_driver vcc vss pa60_bias_dac

.ends pa60_core
