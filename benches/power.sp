* rodvoiceadc power: wideband, logic as synthesised kit gates, 30 cycles after reset

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/rodvoiceadc_analog.spice
.include $ROOT/benches/include/predictor_gates.spice

.param tclk = 500n
.param speed = 1
.include $ROOT/benches/include/power_run.spice

.end
