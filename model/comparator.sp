* model parameters: comparator offset from a differential ramp, one decision every 20 ns

* The parameter is comparator_offset_v, the input INP - INN (OUTN - OUTP of
* the integrator) at which the decision turns to 1, within half a ramp step.

Vdd vdd 0 {vdd}

* LATCH through a kit buffer, rising at 10.3 ns and every 20 ns after
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
Xbuf clk_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_4
Vrstb rstb 0 PWL(0 0 5n 0 5.3n {vdd})

* The ramp crosses -60 to +60 mV in 80 decisions, 1.5 mV a decision, about
* the OTA's output common mode. It steps 15 ns after each LATCH rise, while
* LATCH is low.
.param vcm = {0.52*vdd}
.param ramp_start = -60m
.param ramp_step = 1.5m
.param decisions = 81
.param tstop = {10n + decisions*20n}
.csparam ramp_start = {ramp_start}
.csparam ramp_step = {ramp_step}
.csparam supply = {vdd}
Bdiff diff 0 V = {ramp_start} + {ramp_step}*floor((time - 5n)/20n)
Binp inp_src 0 V = {vcm} + v(diff)/2
Binn inn_src 0 V = {vcm} - v(diff)/2
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn latch rstb out outb vdd 0 comparator
Cout out 0 10f
Coutb outb 0 10f

.tran 1n {tstop}

.control
set num_threads=1
save latch out diff
run
let half = 0.5*supply
meas tran out_start find v(out) at=10n
if out_start gt half
  echo "the comparator output is high before the first decision"
  quit 1
end

* the first decision of 1, and the ramp level that LATCH saw
meas tran t_flip when v(out)=half rise=1 from=10n
let decision = floor((t_flip - 10n)/20n)
let t_latch = 10.3n + decision*20n
meas tran level find v(diff) at=$&t_latch
let offset = level - ramp_step/2
echo "comparator_offset_v = $&offset"
.endc
.end
