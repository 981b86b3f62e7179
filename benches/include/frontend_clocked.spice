* Front end clocked by its own clock generator, with the comparator as load,
* for the clkgen, cm_startup and ci_reset benches. A bench that times LCLK or
* CIRST adds the predictor's gates as their load (predictor_gates.spice).
*
* The bench drives clk_src, rst_src, vin_src and ovl_src with its own sources
* and sets the code that the kit buffers hold on the DAC switches:
*   .param dx_level, pol_level, mag0_level, magh_level   (0 or {vdd})
* where magh_level drives MAG1 to MAG4 together.

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}
Vspeed speed 0 {vdd}

* source resistances of the clock, reset and input pins
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rin vin_src vin 1k

* the code, held by kit buffers as the predictor's outputs would hold it
Vdx dx_src 0 {dx_level}
Xbdx dx_src 0 0 vdd vdd dx sky130_fd_sc_hd__buf_2
Xidx dx 0 0 vdd vdd dxb sky130_fd_sc_hd__inv_2
Vpol pol_src 0 {pol_level}
Xbpol pol_src 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
Xipol pol 0 0 vdd vdd polb sky130_fd_sc_hd__inv_2
Vmag0 mag0_src 0 {mag0_level}
Xbmag0 mag0_src 0 0 vdd vdd mag0 sky130_fd_sc_hd__buf_2
Vmagh magh_src 0 {magh_level}
Xbmagh magh_src 0 0 vdd vdd magh sky130_fd_sc_hd__buf_2
Xbovl ovl_src 0 0 vdd vdd ovl sky130_fd_sc_hd__buf_2

Xclk clk rst_n ovl p1 p1b p1e p1eb p2 p2b p2e p2eb latch lclk cirst cirstb rst rstb vdd 0 clkgen
Xfe vin vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb
+ pol polb dx dxb mag0 magh magh magh magh ibias speed vdd 0 frontend
Xcmp outn outp latch rstb dec decb vdd 0 comparator

* estimated wire loads of the macro outside the drawn array
Cwp2 p2 0 60f
Cwdec dec 0 10f
