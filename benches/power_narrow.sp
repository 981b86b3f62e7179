* rodvoiceadc power: narrowband, logic as synthesised kit gates, 30 cycles after reset

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/rodvoiceadc_analog.spice
.include $ROOT/benches/include/predictor_gates.spice

.param tclk = 1u
.param speed = 0
.include $ROOT/benches/include/power_run.spice

.end
